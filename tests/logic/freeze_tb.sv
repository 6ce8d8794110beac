// Droop freeze cases on the behavioural ring.
module freeze_tb;

  `include "harness.svh"

  // Set by each case, GAIN keeping 0.37 % a code at every N.
  integer RATIO = 16;
  integer GAIN = 61;
  localparam integer RECOVERY_BOUND = 400;

  string  case_path, line, name, kind, expect_text, note;
  integer case_file, fields, length, freeze_max;
  real    drop_pct, noise_pct;
  integer misses = 0, unexpected = 0;
  // Worst over the droops held at the reset FREEZE_MAX, and over the step sags
  real    release_worst = -1.0, sag_worst = -1.0;

  // PEAK FREQUENCY WATCH
  logic watching = 1'b0;
  real  peak_frequency = 0.0;

  initial begin
    forever begin
      #0.5;
      if (watching && ring.frequency > peak_frequency) peak_frequency = ring.frequency;
    end
  end

  task automatic lock_in_narrow_gear(output logic ok);
    ring.restart();
    ring.gain = real'(GAIN) / 1024.0;
    ring.code_zero = 128.0;
    // A fractional target code, so the lock dithers between two codes.
    ring.ratio = real'(RATIO);
    ring.offset = -ring.gain * 0.4 / real'(RATIO);
    reset_logic();
    // A FREEZE_MAX of -1 in the case file keeps the reset value.
    if (freeze_max >= 0) write_reg(aclk_pkg::ADDR_FREEZE_MAX, 8'(freeze_max));
    warm_start(RATIO, 0, 128, GAIN);
    ok = 1'b0;
    repeat (300) begin
      if (!ok && dut.state == aclk_pkg::S_LOCKED) ok = 1'b1;
      if (!ok) wait_edges(1);
    end
    wait_edges(40);
  endtask

  // A first freeze restores the integrator of W to W + S - 1 updates back, S being W / 4 rounded
  // up, and a later freeze of the same droop the state that the first one restored.
  function automatic logic restores_right(input integer from, input integer to);
    logic [11:0] saved, episode_saved, candidate;
    logic [8:0]  rounded;
    integer      window, spacing;
    restores_right = 1'b1;
    episode_saved = 12'h000;
    window  = integer'(dut.u_lockdet.window);
    spacing = (window + 3) / 4;
    for (integer k = from; k <= to; k++) begin
      if (freeze_start_at[k]) begin
        // The slots keep the integrator in 8.4.
        saved = refire_at[k] ? episode_saved : integrator_at[k - window][23:12];
        if (!refire_at[k])
          for (integer back = window + spacing - 1; back >= window; back--) begin
            candidate = integrator_at[k - back][23:12];
            if (integrator_at[k] == {candidate, 12'h000}) saved = candidate;
          end
        if (!refire_at[k]) episode_saved = saved;
        rounded = {1'b0, saved[11:4]} + {8'b0, saved[3]};
        if (integrator_at[k] != {saved, 12'h000} || code_at[k] != (rounded[8] ? 8'd255 : rounded[7:0])
            || e_at[k] != 0) begin
          $display("        restore at edge %0d: integrator %h code %0d, expected %h code %0d", k,
                   integrator_at[k], code_at[k], {saved, 12'h000}, rounded);
          restores_right = 1'b0;
        end
      end
    end
  endfunction

  function automatic integer first_freeze(input integer from, input integer to);
    first_freeze = -1;
    for (integer k = to; k >= from; k--) if (freeze_start_at[k]) first_freeze = k;
  endfunction

  function automatic integer freeze_starts(input integer from, input integer to);
    freeze_starts = 0;
    for (integer k = from; k <= to; k++) if (freeze_start_at[k]) freeze_starts = freeze_starts + 1;
  endfunction

  // Updates from a freeze to the first timeout after it, which sets disarmed, or 0. Freezes
  // that follow within the droop belong to it.
  function automatic integer droop_length(input integer trigger, input integer to);
    droop_length = 0;
    for (integer k = to; k > trigger; k--) if (disarmed_at[k] && !disarmed_at[k - 1]) droop_length = k - trigger;
  endfunction

  function automatic integer surge_count(input integer from, input integer to);
    surge_count = 0;
    for (integer k = from; k <= to; k++) if (surge_at[k]) surge_count = surge_count + 1;
  endfunction

  function automatic integer freeze_limit();
    freeze_limit = integer'(dut.freeze_max);
  endfunction

  function automatic logic lock_held(input integer from, input integer to);
    lock_held = 1'b1;
    for (integer k = from; k <= to; k++) if (!lock_at[k]) lock_held = 1'b0;
  endfunction

  task automatic run_droop(output logic met);
    logic   ok;
    integer begin_edge, end_edge, trigger;
    real    fast_pct;
    lock_in_narrow_gear(ok);
    begin_edge = edge_count;
    #8 ring.droop = -drop_pct / 100.0;
    wait_edges(length);
    end_edge = edge_count;
    #8 ring.droop = 0.0;
    peak_frequency = 0.0;
    watching = 1'b1;
    wait_edges(150);
    watching = 1'b0;
    trigger = first_freeze(begin_edge, end_edge);
    fast_pct = (peak_frequency / real'(RATIO) - 1.0) * 100.0;
    $display("      freeze %0d cycles after the droop began, %0d freezes, fastest after release %0.2f %%",
             trigger < 0 ? -1 : trigger - begin_edge, freeze_starts(begin_edge, edge_count), fast_pct);
    $display("%s_fast_pct = %0.4f", name, fast_pct);
    if (freeze_max < 0 && fast_pct > release_worst) release_worst = fast_pct;
    met = ok;
    if (!ok) $display("      never reached the narrow gear");
    if (trigger < 0 || trigger - begin_edge > integer'(dut.u_lockdet.window) + 2) begin
      $display("      the freeze did not fire within %0d cycles", dut.u_lockdet.window + 2);
      met = 1'b0;
    end
    if (!restores_right(begin_edge, edge_count)) met = 1'b0;
    if (!lock_held(begin_edge, edge_count)) begin
      $display("      the lock flag dropped");
      met = 1'b0;
    end
    if (fast_pct > 1.0) begin
      $display("      the ring ran more than 1 %% fast after the release");
      met = 1'b0;
    end
  endtask

  // A droop that outlasts FREEZE_MAX, released. The pre-droop state kept at the timeout must
  // come back when the count turns into a surplus.
  task automatic run_surge(output logic met);
    logic        ok;
    integer      begin_edge, end_edge, trigger, held, restore_edge, restores, fast_cycles;
    logic [11:0] saved;
    real         fast_pct;
    lock_in_narrow_gear(ok);
    begin_edge = edge_count;
    #8 ring.droop = -drop_pct / 100.0;
    wait_edges(length);
    end_edge = edge_count;
    #8 ring.droop = 0.0;
    peak_frequency = 0.0;
    watching = 1'b1;
    wait_edges(150);
    watching = 1'b0;
    // A short freeze may come and go before the one that starts the droop that times out.
    trigger = -1;
    held = 0;
    for (integer k = begin_edge; k <= end_edge; k++) begin
      if (freeze_start_at[k] && trigger < 0) begin
        trigger = k;
        held = droop_length(k, edge_count);
      end
    end
    saved = trigger > 0 ? integrator_at[trigger][23:12] : 12'h0;
    restore_edge = -1;
    restores = 0;
    for (integer k = end_edge; k <= edge_count; k++) begin
      if (surge_at[k]) begin
        restores = restores + 1;
        if (restore_edge < 0) restore_edge = k;
      end
    end
    fast_pct = (peak_frequency / real'(RATIO) - 1.0) * 100.0;
    fast_cycles = 0;
    for (integer k = end_edge; k < edge_count; k++)
      if (phase_at[k + 1] - phase_at[k] > 1.01 * real'(RATIO)) fast_cycles = fast_cycles + 1;
    $display("      %0d reference cycles more than 1 %% fast after the release", fast_cycles);
    $display("      droop held %0d cycles, restore %0d cycles after the release to integrator %h (saved %h), %0d restores",
             held, restore_edge < 0 ? -1 : restore_edge - end_edge,
             restore_edge < 0 ? 12'h0 : integrator_at[restore_edge][23:12], saved, restores);
    $display("      fastest after release %0.2f %%, lock at the end %0d", fast_pct, lock);
    met = ok && trigger > 0 && held == freeze_limit() && restore_edge > 0 && restore_edge - end_edge <= integer'(dut.u_lockdet.window) + 4
          && integrator_at[restore_edge][23:12] == saved && restores == 1 && lock;
  endtask

  // A sag steps (or ramps over ramp_cycles) to a deficit of drop_pct, holds until length
  // cycles have passed and is released at once. Whether or not it froze, no cycle may then be
  // more than 1 % fast.
  task automatic run_sag(input integer ramp_cycles, output logic met);
    logic   ok;
    integer begin_edge;
    real    fast_pct;
    lock_in_narrow_gear(ok);
    begin_edge = edge_count;
    for (integer k = 1; k <= length; k++) begin
      ring.droop = -drop_pct / 100.0 * (k < ramp_cycles ? real'(k) / real'(ramp_cycles) : 1.0);
      wait_edges(1);
    end
    #8 ring.droop = 0.0;
    peak_frequency = 0.0;
    watching = 1'b1;
    wait_edges(150);
    watching = 1'b0;
    fast_pct = (peak_frequency / real'(RATIO) - 1.0) * 100.0;
    $display("      %0d freezes, %0d surge restores, fastest after release %0.2f %%, lock at the end %0d",
             freeze_starts(begin_edge, edge_count), surge_count(begin_edge, edge_count), fast_pct, lock);
    $display("%s_fast_pct = %0.4f", name, fast_pct);
    if (ramp_cycles == 1 && fast_pct > sag_worst) sag_worst = fast_pct;
    met = ok && fast_pct <= 1.0 && lock;
    if (!ok) $display("      never reached the narrow gear");
  endtask

  task automatic run_dither(output logic met);
    logic   ok;
    integer begin_edge, off_count;
    lock_in_narrow_gear(ok);
    ring.noise = noise_pct / 100.0;
    begin_edge = edge_count;
    wait_edges(length);
    off_count = 0;
    for (integer k = begin_edge; k <= edge_count; k++) if (count_at[k] != 5'(RATIO)) off_count = off_count + 1;
    $display("      %0d of %0d counts off N, %0d freezes", off_count, length, freeze_starts(begin_edge, edge_count));
    met = ok && freeze_starts(begin_edge, edge_count) == 0 && lock_held(begin_edge, edge_count)
          && off_count * 20 >= length;
    if (!ok) $display("      never reached the narrow gear");
    if (off_count * 20 < length) $display("      too little dither to test");
  endtask

  task automatic run_step(output logic met);
    logic   ok;
    integer begin_edge, trigger, held, timeout_edge, back_edge, late_freezes, lol_count;
    real    final_error;
    lock_in_narrow_gear(ok);
    begin_edge = edge_count;
    #8 ring.droop = -drop_pct / 100.0;
    wait_edges(length);
    trigger = first_freeze(begin_edge, edge_count);
    held = trigger > 0 ? droop_length(trigger, edge_count) : 0;
    timeout_edge = trigger + held;
    late_freezes = 0;
    for (integer k = timeout_edge + 1; k <= edge_count; k++)
      if (freeze_start_at[k] && disarmed_at[k - 1]) late_freezes = late_freezes + 1;
    lol_count = 0;
    for (integer k = begin_edge + 1; k <= edge_count; k++) if (lock_at[k - 1] && !lock_at[k]) lol_count = lol_count + 1;
    // The count is back at N once 16 counts sum to 16 N +/- 1 and lock stays set from there on.
    back_edge = -1;
    for (integer k = edge_count; k > timeout_edge + 16; k--) begin
      integer sum;
      sum = 0;
      for (integer j = 0; j < 16; j++) sum = sum + count_at[k - j];
      if (lock_at[k] && sum >= 16 * RATIO - 1 && sum <= 16 * RATIO + 1 && (back_edge < 0 || back_edge == k + 1))
        back_edge = k;
    end
    final_error = (phase_at[edge_count - 1] - phase_at[edge_count - 65]) / (64.0 * real'(RATIO)) - 1.0;
    $display("      freeze after %0d cycles, droop held %0d, %0d losses of lock, back at N and locked %0d cycles after the timeout",
             trigger < 0 ? -1 : trigger - begin_edge, held, lol_count, back_edge < 0 ? -1 : back_edge - timeout_edge);
    $display("      last 64 cycles: frequency error %0.3f %%, lock %0d, freeze disarmed %0d, %0d surge restores",
             final_error * 100.0, lock, dut.disarmed, surge_count(begin_edge, edge_count));
    // Figures for the bench that keeps this case as a row
    $display("%s_error_pct = %0.4f", name, (final_error < 0.0 ? -final_error : final_error) * 100.0);
    if (back_edge > 0) $display("%s_recovery_cycles = %0d", name, back_edge - timeout_edge);
    met = ok && trigger > 0 && held == freeze_limit() && disarmed_at[timeout_edge] && late_freezes == 0 && back_edge > 0
          && back_edge - timeout_edge <= RECOVERY_BOUND && lock && !dut.disarmed
          && final_error < 0.001 && final_error > -0.001;
    if (held != freeze_limit()) $display("      the droop was not held FREEZE_MAX cycles");
    if (late_freezes != 0) $display("      the freeze fired again while disarmed");
    if (trigger > 0 && !disarmed_at[timeout_edge]) $display("      the timeout did not disarm the freeze");
    if (back_edge < 0 || back_edge - timeout_edge > RECOVERY_BOUND)
      $display("      not back at N with lock within %0d cycles", RECOVERY_BOUND);
  endtask

  initial begin
    logic met;
    if (!$value$plusargs("cases=%s", case_path)) case_path = "tests/cases/freeze_cases.txt";
    case_file = $fopen(case_path, "r");
    if (case_file == 0) begin
      $display("freeze: cannot open %s", case_path);
      $fatal(1);
    end
    while (!$feof(case_file)) begin
      line = "";
      fields = $fgets(line, case_file);
      if (fields <= 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %s %d %f %d %f %d %s", name, kind, RATIO, drop_pct, length, noise_pct,
                       freeze_max, expect_text);
      GAIN = (61 * RATIO + 8) / 16;
      if (fields != 8 || RATIO < 8 || RATIO > 16 || freeze_max < -1 || freeze_max == 0 || freeze_max > 255 || (expect_text != "pass" && expect_text != "miss")) begin
        $display("freeze: unreadable case line: %s", line);
        $fatal(1);
      end
      if (freeze_max < 0) $display("  %s (%s, N = %0d, GAIN %0d, FREEZE_MAX at reset)", name, kind, RATIO, GAIN);
      else                $display("  %s (%s, N = %0d, GAIN %0d, FREEZE_MAX %0d)", name, kind, RATIO, GAIN, freeze_max);
      if (kind == "droop")       run_droop(met);
      else if (kind == "dither") run_dither(met);
      else if (kind == "step")   run_step(met);
      else if (kind == "surge")  run_surge(met);
      else if (kind == "sag")    run_sag(1, met);
      else if (kind == "ramp")   run_sag(64, met);
      else begin
        $display("freeze: unknown kind %s", kind);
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
    if (release_worst >= 0.0) $display("release_fast_pct = %0.4f", release_worst);
    if (sag_worst >= 0.0) $display("sag_fast_pct = %0.4f", sag_worst);
    $display("freeze: %0d misses, %0d not as listed", misses, unexpected);
    if (unexpected != 0) $fatal(1);
    $finish;
  end

endmodule
