// Loop run from a preset code 1 % slow with a 3-count phase step, on the behavioural ring.
module loop_run_tb;

  `include "harness.svh"

  localparam integer RATIO = 16;
  localparam integer LAST_CYCLE = 90;

  string  case_path;
  integer case_file;
  integer fields;
  string  name, expect_text;
  real    k_factor, start_ns;
  integer gain_value, step_cycle;
  integer misses = 0;
  integer unexpected = 0;
  real    worst_ferr = 0.0;
  integer latest_lock = 0;
  integer latest_narrow = 0;
  string  line, note;

  task automatic run_case(output integer lock_cycle, output integer narrow_cycle, output real ferr);
    ring.restart();
    ring.gain = k_factor * real'(gain_value) / 1024.0;
    ring.code_zero = 128.0;
    ring.offset = -0.01;
    ring.start_delay_ns = start_ns;
    reset_logic();
    warm_start(RATIO, 0, 128, gain_value);
    while (edge_count < cycle_edge(step_cycle)) wait_edges(1);
    #8 ring.phase = ring.phase - 3.0;
    while (edge_count < cycle_edge(LAST_CYCLE)) wait_edges(1);

    lock_cycle = -1;
    for (integer c = LAST_CYCLE; c >= 0; c--) begin
      if (!lock_at[cycle_edge(c)]) break;
      lock_cycle = c;
    end
    // The narrow gear from here on, with lock held
    narrow_cycle = -1;
    for (integer c = LAST_CYCLE; c >= 0; c--) begin
      if (!narrow_at[cycle_edge(c)] || !lock_at[cycle_edge(c)]) break;
      narrow_cycle = c;
    end
    ferr = frequency_error(25, 40, real'(RATIO));
  endtask

  initial begin
    integer lock_cycle, narrow_cycle;
    real    ferr;
    logic   met;
    if (!$value$plusargs("cases=%s", case_path)) case_path = "tests/cases/loop_run_cases.txt";
    case_file = $fopen(case_path, "r");
    if (case_file == 0) begin
      $display("loop_run: cannot open %s", case_path);
      $fatal(1);
    end
    $display("loop run: N = %0d, preset 1 %% slow, 3 counts behind, %0d cycles", RATIO, LAST_CYCLE);
    $display("  %-20s %6s %6s %6s %6s %6s %6s %6s  %s", "case", "GAIN", "factor", "lock", "narrow", "+16", "ferr%",
             "<0.3%", "result");
    while (!$feof(case_file)) begin
      line = "";
      fields = $fgets(line, case_file);
      if (fields <= 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %d %f %f %d %s", name, gain_value, k_factor, start_ns, step_cycle, expect_text);
      if (fields != 6 || gain_value < 1 || gain_value > 255 || (expect_text != "pass" && expect_text != "miss")) begin
        $display("loop_run: unreadable case line: %s", line);
        $fatal(1);
      end
      run_case(lock_cycle, narrow_cycle, ferr);
      met = (lock_cycle >= 0) && (lock_cycle <= 40) && (ferr <= 0.005) && (ferr >= -0.005)
            && (narrow_cycle >= 0) && (narrow_cycle + 16 <= LAST_CYCLE);
      if (!met) misses = misses + 1;
      if (met != (expect_text == "pass")) unexpected = unexpected + 1;
      if ((ferr < 0.0 ? -ferr : ferr) > worst_ferr) worst_ferr = ferr < 0.0 ? -ferr : ferr;
      if (lock_cycle < 0 || lock_cycle > latest_lock) latest_lock = lock_cycle < 0 ? 999 : lock_cycle;
      if (narrow_cycle < 0 || narrow_cycle > latest_narrow) latest_narrow = narrow_cycle < 0 ? 999 : narrow_cycle;
      note = "";
      if (met && expect_text == "miss") note = " (listed as a miss, now passes)";
      if (!met && expect_text == "pass") note = " (not listed as a miss)";
      $display("  %-20s %6d %6.2f %6d %6d %6d %6.3f %6s  %s%s", name, gain_value, k_factor, lock_cycle, narrow_cycle,
               narrow_cycle < 0 ? -1 : narrow_cycle + 16, ferr * 100.0,
               ((ferr < 0.0 ? -ferr : ferr) <= 0.003) ? "yes" : "no", met ? "pass" : "miss", note);
    end
    $fclose(case_file);
    $display("loop run: worst |ferr16| = %0.3f %%, latest lock cycle %0d, latest narrow gear %0d, %0d misses, %0d not as listed",
             worst_ferr * 100.0, latest_lock, latest_narrow, misses, unexpected);
    if (unexpected != 0) $fatal(1);
    $finish;
  end

endmodule
