// Cold start, calibration failure, ratio changes, loss of reference and the alias start.
module sequence_tb;

  `include "harness.svh"

  localparam integer SETTLED_CYCLES = 16;   // narrow-gear cycles with lock that end a run

  string  case_path, line, name, kind, expect_text, note;
  integer case_file, fields, ratio, second;
  real    top2, top1, top0, span;
  integer misses = 0, unexpected = 0;

  // PEAK FREQUENCY WATCH
  logic watching = 1'b0;
  real  peak_frequency = 0.0;

  initial begin
    forever begin
      #0.5;
      if (watching && ring.running && ring.frequency > peak_frequency) peak_frequency = ring.frequency;
    end
  end

  // RING
  task automatic set_ring();
    ring.restart();
    ring.banded = 1'b1;
    ring.top[2] = top2;
    ring.top[1] = top1;
    ring.top[0] = top0;
    ring.slope[2] = top2 * span / 255.0;
    ring.slope[1] = top1 * span / 255.0;
    ring.slope[0] = top0 * span / 255.0;
  endtask

  function automatic real bottom(input integer band);
    return ring.top[band] * (1.0 - span);
  endfunction

  // The fastest band whose code 255 counts at most 0.9 N, else band 0.
  function automatic integer expected_band(input integer n);
    for (integer b = 2; b >= 0; b--) if (bottom(b) <= 0.9 * real'(n)) return b;
    return 0;
  endfunction

  // A band within 1 % of the 0.9 N line may go either way on the count's quantization.
  function automatic logic borderline(input integer n);
    integer b;
    b = expected_band(n);
    return bottom(b) > 0.89 * real'(n);
  endfunction

  function automatic real frequency_error_at(input integer k, input integer n);
    return (phase_at[k] - phase_at[k - 16]) / (16.0 * real'(n)) - 1.0;
  endfunction

  // HOST
  task automatic wait_for_id(output integer edges);
    logic [7:0] value;
    edges = 0;
    value = 8'h00;
    while (value != aclk_pkg::VERSION && edges < 20) begin
      read_reg(aclk_pkg::ADDR_ID, value);
      edges = edges + 1;
    end
  endtask

  task automatic start_cold(input integer n);
    integer edges;
    set_ring();
    reset_logic();
    wait_for_id(edges);
    write_reg(aclk_pkg::ADDR_RATIO, 8'(n));
  endtask

  // Runs until the narrow gear has held lock for SETTLED_CYCLES, or until limit edges pass.
  task automatic run_to_lock(input integer limit, output integer settled_edge);
    integer held, first;
    held = 0;
    first = edge_count;
    settled_edge = -1;
    while (settled_edge < 0 && edge_count - first < limit) begin
      wait_edges(1);
      if (dut.state == aclk_pkg::S_LOCKED && lock) held = held + 1;
      else held = 0;
      if (held == SETTLED_CYCLES) settled_edge = edge_count;
    end
  endtask

  function automatic integer lock_edge_before(input integer k);
    lock_edge_before = k;
    while (lock_edge_before > 1 && lock_at[lock_edge_before - 1]) lock_edge_before = lock_edge_before - 1;
  endfunction

  function automatic real largest_count(input integer from, input integer to);
    largest_count = 0.0;
    for (integer k = from + 1; k <= to; k++)
      if (phase_at[k] - phase_at[k - 1] > largest_count) largest_count = phase_at[k] - phase_at[k - 1];
  endfunction

  // CASES
  task automatic run_cold(output logic met);
    integer settled, release_edge, lock_start, gain_true, band_used;
    real    error, gain_error, fastest;
    logic [7:0] value;
    start_cold(ratio);
    release_edge = reset_edge + 4;
    run_to_lock(1500, settled);
    met = settled > 0;
    if (!met) begin
      $display("      no lock in the narrow gear within 1500 cycles (state %0d, band %0d, code %0d)", dut.state,
               dut.band, code);
      return;
    end
    lock_start = lock_edge_before(settled);
    // The code dithers by one LSB in lock, so the error is taken over 64 cycles.
    wait_edges(64);
    error = (phase_at[edge_count] - phase_at[edge_count - 64]) / (64.0 * real'(ratio)) - 1.0;
    band_used = dut.band;
    read_reg(aclk_pkg::ADDR_GAIN, value);
    gain_true = $rtoi(ring.slope[band_used] * 1024.0 + 0.5);
    gain_error = (real'(value) - real'(gain_true)) / real'(gain_true);
    fastest = largest_count(release_edge, lock_start);
    $display("      band %0d, code %0d, floor %0d, GAIN %0d against %0d, lock %0.2f us after reset release",
             band_used, code, dut.floor, value, gain_true, real'(lock_start - release_edge) * 0.02);
    $display("      narrow gear held %0d cycles at cycle %0d, error over the next 64 %0.3f %%, largest count before lock %0.1f",
             SETTLED_CYCLES, settled - release_edge, error * 100.0, fastest);
    if (band_used != expected_band(ratio) && !(borderline(ratio) && band_used == expected_band(ratio) - 1)) begin
      $display("      expected band %0d", expected_band(ratio));
      met = 1'b0;
    end
    if (gain_error > 0.05 || gain_error < -0.05) begin
      $display("      GAIN off by more than 5 %%");
      met = 1'b0;
    end
    if (error > 0.005 || error < -0.005) met = 1'b0;
    read_reg(aclk_pkg::ADDR_STATUS, value);
    if (value[3] || value[6]) begin
      $display("      STATUS %b: cal_fail or range set", value);
      met = 1'b0;
    end
  endtask

  task automatic run_unreachable(output logic met);
    integer     mark;
    logic [7:0] status, expected_code;
    start_cold(ratio);
    mark = edge_count;
    while (dut.state != aclk_pkg::S_FAIL && edge_count - mark < 1000) wait_edges(1);
    wait_edges(20);
    read_reg(aclk_pkg::ADDR_STATUS, status);
    // Too slow everywhere ends at code 0 of band 2, too fast at code 255 of band 0.
    expected_code = (top2 < real'(ratio)) ? 8'd0 : 8'd255;
    $display("      state %0d, band %0d, code %0d, STATUS %b", dut.state, dut.band, code, status);
    met = (dut.state == aclk_pkg::S_FAIL) && status[3] && (code == expected_code) && !lock
          && (dut.band == ((expected_code == 8'd0) ? 2'd2 : 2'd0));
  endtask

  task automatic run_early(output logic met);
    integer     edges;
    logic [7:0] value;
    logic       lost, taken;
    set_ring();
    rst_n = 1'b0;
    wait_edges(3);
    @(negedge ref_clk);
    rst_n = 1'b1;
    // A write on the first edge after rst_n rises, while the synchronizer holds the registers.
    write_reg(aclk_pkg::ADDR_RATIO, 8'(ratio));
    read_reg(aclk_pkg::ADDR_RATIO, value);
    lost = (value == 8'd16);
    wait_for_id(edges);
    write_reg(aclk_pkg::ADDR_RATIO, 8'(ratio));
    read_reg(aclk_pkg::ADDR_RATIO, value);
    taken = (value == 8'(ratio));
    $display("      write on the first edge %s, ID read the version after %0d reads, later write %s",
             lost ? "lost" : "taken", edges, taken ? "taken" : "lost");
    met = lost && taken && edges <= 3;
  endtask

  task automatic run_ratio(input logic flat, output logic met);
    integer settled, write_edge, relocked, settled_again, stop_pulses, start_pulses, lock_start, bound;
    real    error;
    integer band_before;
    start_cold(ratio);
    // Band 2 flattens below code 190 to a third of its slope, so a feed-forward past the
    // search's points lands about 40 codes short and the loop collects phase as it walks.
    if (flat) begin
      ring.kink       = 190.0;
      ring.kink_slope = -0.031;
    end
    run_to_lock(1500, settled);
    if (settled < 0) begin
      $display("      no lock before the ratio change");
      met = 1'b0;
      return;
    end
    band_before = dut.band;
    write_edge = edge_count + 1;
    write_reg(aclk_pkg::ADDR_RATIO, 8'(second));
    run_to_lock(1500, settled_again);
    wait_edges(20);
    // Relocked when the 16-cycle error stays within 0.5 % to the end.
    relocked = -1;
    for (integer k = edge_count; k > write_edge + 16; k--) begin
      error = frequency_error_at(k, second);
      if (error > 0.005 || error < -0.005) break;
      relocked = k;
    end
    start_pulses = 0;
    stop_pulses = 0;
    for (integer k = write_edge; k < edge_count; k++) begin
      if (start_at[k]) start_pulses = start_pulses + 1;
      if (sel_at[k] == 3'b000) stop_pulses = stop_pulses + 1;
    end
    lock_start = settled_again < 0 ? -1 : lock_edge_before(settled_again);
    $display("      N %0d to %0d: band %0d to %0d, %0s, within 0.5 %% after %0.2f us, lock flag after %0.2f us, narrow gear held from cycle %0d",
             ratio, second, band_before, dut.band, state_at[write_edge] == aclk_pkg::S_FEED ? "through FEED"
             : "not through FEED", relocked < 0 ? -1.0 : real'(relocked - write_edge) * 0.02,
             lock_start < 0 ? -1.0 : real'(lock_start - write_edge) * 0.02, settled_again < 0 ? -1 : settled_again - write_edge);
    // The update on the write's own edge still runs at the old N. No count is used on the
    // next three edges, so every count used after the write is of a window that opened after it.
    met = settled_again > 0 && relocked > 0 && state_at[write_edge] == aclk_pkg::S_FEED
          && !update_at[write_edge + 1] && !update_at[write_edge + 2] && !update_at[write_edge + 3];
    // The relock row's 1.5 us in a band, and the cold-lock row's 10 us across bands.
    bound = (band_before == dut.band) ? 75 : 500;
    met = met && relocked - write_edge <= bound && lock_start - write_edge <= bound;
    if (band_before != dut.band) begin
      // A band change passes through stopped with one start pulse a band trial.
      met = met && stop_pulses >= 1 && start_pulses >= 1 && ring.band_changes_running == 0;
      $display("      band change: %0d cycles stopped, %0d start pulses, %0d changes while running", stop_pulses,
               start_pulses, ring.band_changes_running);
    end
  endtask

  task automatic run_bad(output logic met);
    integer     settled;
    logic [7:0] value, status;
    logic       refused;
    start_cold(ratio);
    run_to_lock(1500, settled);
    refused = 1'b1;
    for (integer i = 0; i < 4; i++) begin
      write_reg(aclk_pkg::ADDR_RATIO, (i == 0) ? 8'd7 : (i == 1) ? 8'd17 : (i == 2) ? 8'd0 : 8'd31);
      read_reg(aclk_pkg::ADDR_STATUS, status);
      read_reg(aclk_pkg::ADDR_RATIO, value);
      if (!status[5] || value != 8'(ratio) || dut.state != aclk_pkg::S_LOCKED) refused = 1'b0;
      write_reg(aclk_pkg::ADDR_CTRL, 8'h08);
    end
    $display("      RATIO 7, 17, 0 and 31 %s", refused ? "refused with bad_ratio set, lock kept" : "not all refused");
    met = settled > 0 && refused;
  endtask

  task automatic run_refloss(output logic met);
    integer     settled, held_code, stop_time, back_edge, settled_again, lost_seen, discards;
    logic [7:0] status;
    real        fast_pct;
    start_cold(ratio);
    run_to_lock(1500, settled);
    if (settled < 0) begin
      $display("      no lock before the loss of reference");
      met = 1'b0;
      return;
    end
    wait_edges(4);
    held_code = code;
    @(negedge ref_clk);
    ref_running = 1'b0;
    stop_time = $time;
    #(second * 20);
    ref_running = 1'b1;
    back_edge = edge_count + 1;
    peak_frequency = 0.0;
    watching = 1'b1;
    run_to_lock(1500, settled_again);
    watching = 1'b0;
    read_reg(aclk_pkg::ADDR_STATUS, status);
    lost_seen = 0;
    discards = 0;
    for (integer k = back_edge; k < edge_count; k++) begin
      if (state_at[k] == aclk_pkg::S_LOST) lost_seen = lost_seen + 1;
      if (state_at[k] == aclk_pkg::S_DISCARD) discards = discards + 1;
    end
    fast_pct = (peak_frequency / real'(ratio) - 1.0) * 100.0;
    $display("      gap %0d cycles: code %0d before, %0d at return, lor %0d, %0d cycles LOST, %0d DISCARD",
             second, held_code, code_at[back_edge], status[2], lost_seen, discards);
    $display("      fastest after return %0.2f %%, narrow gear held again %0d cycles after return", fast_pct,
             settled_again < 0 ? -1 : settled_again - back_edge);
    met = settled_again > 0 && fast_pct <= 1.0 && code_at[back_edge] == held_code;
    // A gap of 64 ring edges or more sets lor.
    if (second * ratio >= 64) met = met && status[2] && lost_seen > 0;
    write_reg(aclk_pkg::ADDR_CTRL, 8'h08);
  endtask

  // Locked for second cycles with the reference running: lor must never be set.
  // Locked with 0.3 % of random frequency error a cycle on top of the code's own dither. Neither
  // lor nor a freeze may come.
  task automatic run_quiet(output logic met);
    integer     settled, mark, lost_cycles, freezes, unlocked;
    logic [7:0] status;
    start_cold(ratio);
    run_to_lock(1500, settled);
    write_reg(aclk_pkg::ADDR_CTRL, 8'h08);
    ring.noise = 0.003;
    mark = edge_count;
    lost_cycles = 0;
    freezes = 0;
    unlocked = 0;
    while (edge_count - mark < second) begin
      wait_edges(1);
      if (dut.lor) lost_cycles = lost_cycles + 1;
      if (freeze_start_at[edge_count]) freezes = freezes + 1;
      if (!lock) unlocked = unlocked + 1;
    end
    ring.noise = 0.0;
    read_reg(aclk_pkg::ADDR_STATUS, status);
    $display("      %0d locked cycles: lor high on %0d, %0d freezes, lock low on %0d, STATUS %b", second,
             lost_cycles, freezes, unlocked, status);
    met = settled > 0 && lost_cycles == 0 && freezes == 0 && unlocked == 0 && !status[2] && !status[4]
          && !status[1] && status[0];
  endtask

  // The reference stops right after a rising edge, with every g bit moved by second ring edges.
  // refmon must set its ring-side flag within 8 reference periods of that edge, and lor must
  // reach STATUS when the reference returns 40 periods later.
  task automatic run_refstop(output logic met);
    integer     settled, settled_again;
    real        last_edge, lost_time, delay;
    logic [7:0] status;
    set_ring();
    ring.count_offset = second;
    reset_logic();
    write_reg(aclk_pkg::ADDR_RATIO, 8'(ratio));
    run_to_lock(1500, settled);
    @(posedge ref_clk);
    last_edge = $realtime;
    #1 ref_running = 1'b0;
    lost_time = -1.0;
    while (lost_time < 0.0 && $realtime - last_edge < 800.0) begin
      #0.5;
      if (dut.u_refmon.lost) lost_time = $realtime;
    end
    delay = lost_time < 0.0 ? -1.0 : (lost_time - last_edge) / 20.0;
    #(800.0 - ($realtime - last_edge));
    ref_running = 1'b1;
    run_to_lock(1500, settled_again);
    read_reg(aclk_pkg::ADDR_STATUS, status);
    $display("      g moved by %0d edges: ring-side loss flag %0.2f reference periods after the last edge, lor %0d, relocked %0d",
             second, delay, status[2], settled_again > 0);
    $display("%s_lor_periods = %0.2f", name, delay);
    met = settled > 0 && delay > 0.0 && delay <= 8.0 && status[2] && settled_again > 0;
    write_reg(aclk_pkg::ADDR_CTRL, 8'h08);
  endtask

  // Locked 1000 cycles with every g bit moved by second ring edges against the reference, and
  // 0.3 % of random frequency error a cycle. lor must never be set.
  task automatic run_phase(output logic met);
    integer     settled, mark, lost_cycles;
    logic [7:0] status;
    set_ring();
    ring.count_offset = second;
    reset_logic();
    write_reg(aclk_pkg::ADDR_RATIO, 8'(ratio));
    run_to_lock(1500, settled);
    write_reg(aclk_pkg::ADDR_CTRL, 8'h08);
    ring.noise = 0.003;
    mark = edge_count;
    lost_cycles = 0;
    while (edge_count - mark < 1000) begin
      wait_edges(1);
      if (dut.lor || dut.u_refmon.lost) lost_cycles = lost_cycles + 1;
    end
    ring.noise = 0.0;
    read_reg(aclk_pkg::ADDR_STATUS, status);
    $display("      g moved by %0d edges, 1000 locked cycles: loss flag high on %0d, STATUS %b", second,
             lost_cycles, status);
    met = settled > 0 && lost_cycles == 0 && !status[2] && status[0];
  endtask

  task automatic run_freeze_wide(output logic met);
    integer mark, fired, state_then;
    start_cold(ratio);
    mark = edge_count;
    while (!lock && edge_count - mark < 1500) wait_edges(1);
    wait_edges(2);
    mark = edge_count;
    #8 ring.droop = -0.05;
    fired = -1;
    while (fired < 0 && edge_count - mark < 20) begin
      wait_edges(1);
      if (freeze_start_at[edge_count]) fired = edge_count;
    end
    state_then = fired > 0 ? state_at[fired - 1] : -1;
    wait_edges(20);
    #8 ring.droop = 0.0;
    wait_edges(100);
    $display("      5 %% droop %0d cycles after the lock flag: freeze %0d cycles later in state %0d", 2,
             fired < 0 ? -1 : fired - mark, state_then);
    met = fired > 0 && state_then == aclk_pkg::S_ACQUIRE && lock;
  endtask

  // Band 2 counts 14.0 at code 255 and 14.5 at 223, then climbs by second / 1000 counts an LSB
  // more below code 218. At 0.925 the coarse trial at 191 counts 40 and reads 8, less than at
  // 223, so the walk must take it as too fast and keep a floor above it. At 1.2 it counts 47 and
  // reads 15, which the search cannot tell from a slow count.
  task automatic run_alias_search(output logic met);
    integer settled, lowest, release_edge;
    real    error;
    set_ring();
    ring.kink = 218.0;
    ring.kink_slope = real'(second) / 1000.0;
    reset_logic();
    release_edge = edge_count;
    write_reg(aclk_pkg::ADDR_RATIO, 8'(ratio));
    run_to_lock(1500, settled);
    lowest = 255;
    for (integer k = release_edge; k < edge_count; k++)
      if (state_at[k] == aclk_pkg::S_ACQUIRE || state_at[k] == aclk_pkg::S_LOCKED)
        if (code_at[k] < lowest) lowest = code_at[k];
    wait_edges(64);
    error = (phase_at[edge_count] - phase_at[edge_count - 64]) / (64.0 * real'(ratio)) - 1.0;
    $display("      band %0d, code %0d, floor %0d, lowest code in the loop %0d, error over 64 cycles %0.3f %%",
             dut.band, code, dut.floor, lowest, error * 100.0);
    met = settled > 0 && dut.band == 2'd2 && dut.floor > 8'd191 && dut.floor <= code && lowest >= dut.floor
          && error <= 0.005 && error >= -0.005;
  endtask

  task automatic run_alias(output logic met);
    integer     settled, mark, searches, lost_high;
    real        error;
    logic [7:0] status;
    set_ring();
    reset_logic();
    // Band 2 at code 0 counts 44 a cycle, which the counter reads as 12.
    warm_start(ratio, 2, 0, $rtoi(ring.slope[2] * 1024.0 + 0.5));
    mark = edge_count;
    lost_high = 0;
    settled = -1;
    fork
      run_to_lock(2000, settled);
      while (settled < 0 && edge_count - mark < 2000) begin
        #1;
        if (dut.u_refmon.lost) lost_high = lost_high + 1;
      end
    join
    searches = 0;
    for (integer k = mark; k < edge_count; k++)
      if (state_at[k] == aclk_pkg::S_BAND && state_at[k - 1] != aclk_pkg::S_BAND) searches = searches + 1;
    error = settled > 0 ? frequency_error_at(settled, ratio) : 1.0;
    read_reg(aclk_pkg::ADDR_STATUS, status);
    $display("      %0d searches, band %0d, code %0d, floor %0d, error %0.3f %%, narrow gear held at cycle %0d, range flag %0d",
             searches, dut.band, code, dut.floor, error * 100.0, settled < 0 ? -1 : settled - mark, status[6]);
    $display("      loss-of-reference flag high for %0d ns at up to 44 counts a cycle", lost_high);
    // The loop ran at code 0 before the restart, which the range flag must show.
    met = settled > 0 && error <= 0.005 && error >= -0.005 && searches >= 1 && status[6] && lost_high == 0;
  endtask

  initial begin
    logic met;
    if (!$value$plusargs("cases=%s", case_path)) case_path = "tests/cases/sequence_cases.txt";
    case_file = $fopen(case_path, "r");
    if (case_file == 0) begin
      $display("sequence: cannot open %s", case_path);
      $fatal(1);
    end
    while (!$feof(case_file)) begin
      line = "";
      fields = $fgets(line, case_file);
      if (fields <= 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %s %d %d %f %f %f %f %s", name, kind, ratio, second, top2, top1, top0, span,
                       expect_text);
      if (fields != 9 || ratio < 8 || ratio > 16 || (expect_text != "pass" && expect_text != "miss")) begin
        $display("sequence: unreadable case line: %s", line);
        $fatal(1);
      end
      $display("  %s (%s, N = %0d)", name, kind, ratio);
      if (kind == "cold")             run_cold(met);
      else if (kind == "unreachable") run_unreachable(met);
      else if (kind == "early")       run_early(met);
      else if (kind == "ratio")       run_ratio(1'b0, met);
      else if (kind == "ratio_flat")  run_ratio(1'b1, met);
      else if (kind == "bad")         run_bad(met);
      else if (kind == "refloss")     run_refloss(met);
      else if (kind == "freeze_wide") run_freeze_wide(met);
      else if (kind == "quiet")       run_quiet(met);
      else if (kind == "refstop")     run_refstop(met);
      else if (kind == "phase")       run_phase(met);
      else if (kind == "alias")       run_alias(met);
      else if (kind == "alias_search") run_alias_search(met);
      else begin
        $display("sequence: unknown kind %s", kind);
        $fatal(1);
      end
      if (!met) misses = misses + 1;
      if (met != (expect_text == "pass")) unexpected = unexpected + 1;
      note = "";
      if (met && expect_text == "miss") note = " (listed as a miss, now passes)";
      if (!met && expect_text == "pass") note = " (not listed as a miss)";
      $display("    %s%s", met ? "pass" : "miss", note);
    end
    $fclose(case_file);
    $display("sequence: %0d misses, %0d not as listed", misses, unexpected);
    if (unexpected != 0) $fatal(1);
    $finish;
  end

endmodule
