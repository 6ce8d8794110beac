// Warm start into each band, the gear rule, the modes and the register port.
module warm_start_tb;

  `include "harness.svh"

  localparam integer RATIO = 16;
  localparam integer GAIN = 61;

  function automatic integer ring_count(input integer k);
    return $rtoi($floor(phase_at[k])) - $rtoi($floor(phase_at[k - 1]));
  endfunction

  function automatic integer find_edge(input integer from, input integer to, input logic [3:0] state);
    find_edge = -1;
    for (integer k = to; k >= from; k--) if (state_at[k] == state) find_edge = k;
  endfunction

  task automatic warm_start_band(input integer band);
    integer pulse, starts, discard_cycles, first_update, lock_edge, narrow_edge, sum, stopped_before;
    logic   qualified;
    $display("  warm start into band %0d", band);
    ring.restart();
    ring.gain = real'(GAIN) / 1024.0;
    ring.code_zero = 128.0;
    ring.offset = -ring.gain * 0.3 / real'(RATIO);
    reset_logic();
    warm_start(RATIO, band, 128, GAIN);
    wait_edges(150);

    stopped_before = 1;
    for (integer k = reset_edge; k < warm_edge; k++) if (sel_at[k] != 3'b000 || start_at[k]) stopped_before = 0;
    check(stopped_before == 1, "ring held stopped from reset to the warm start");

    pulse = -1;
    starts = 0;
    for (integer k = warm_edge; k < edge_count; k++) begin
      if (start_at[k]) begin
        starts = starts + 1;
        if (pulse < 0) pulse = k;
      end
    end
    check(pulse > warm_edge && starts == 1, "exactly one start pulse, one reference cycle long");
    check(pulse > 0 && sel_at[pulse - 1] == 3'b000, "select request 000 on the cycle before the start pulse");
    check(pulse > 0 && sel_at[pulse] == 3'(1 << band), "select request one-hot for the band during the pulse");
    check(ring.band_changes_running == 0, "no band change while the ring runs");

    discard_cycles = 0;
    for (integer k = warm_edge; k < edge_count; k++) if (state_at[k] == aclk_pkg::S_DISCARD) discard_cycles = discard_cycles + 1;
    first_update = -1;
    for (integer k = edge_count - 1; k > warm_edge; k--) if (update_at[k]) first_update = k;
    check(discard_cycles == 2, "two retimed counts discarded");
    check(first_update == pulse + 4, "first count used is from the first window after the start pulse");
    check(first_update > 0 && e_at[first_update - 1] == 0 && e_at[first_update] == RATIO - ring_count(first_update - 2),
          "e cleared before ACQUIRE and the first count taken as the ring counted it");
    check(find_edge(warm_edge, edge_count - 1, aclk_pkg::S_ACQUIRE) > 0, "ACQUIRE reached");

    lock_edge = -1;
    for (integer k = edge_count - 1; k > warm_edge; k--) begin
      if (!lock_at[k]) break;
      lock_edge = k;
    end
    narrow_edge = find_edge(warm_edge, edge_count - 1, aclk_pkg::S_LOCKED);
    check(lock_edge > 0 && narrow_edge > 0, "lock flag and narrow gear reached");
    if (lock_edge > 0 && narrow_edge > 0) begin
      $display("        lock at cycle %0d, narrow gear at cycle %0d", lock_edge - warm_edge, narrow_edge - warm_edge);
      qualified = 1'b1;
      for (integer k = lock_edge - 7; k <= lock_edge; k++)
        if (e_at[k] > 2 || e_at[k] < -2 || ring_count(k - 2) > RATIO + 1 || ring_count(k - 2) < RATIO - 1) qualified = 1'b0;
      check(qualified, "lock after 8 cycles of |e| <= 2 and |count - N| <= 1");
      sum = 0;
      for (integer j = 0; j < 16; j++) sum = sum + ring_count(narrow_edge - 2 - j);
      check(narrow_edge - lock_edge >= 24, "narrow gear no sooner than 24 cycles after the lock flag");
      check(sum >= 16 * RATIO - 1 && sum <= 16 * RATIO + 1 && e_at[narrow_edge] <= 1 && e_at[narrow_edge] >= -1,
            "narrow gear with the 16-cycle count at 16 N +/- 1 and |e| <= 1");
      check(code_at[narrow_edge] == code_at[narrow_edge - 1] || code_at[narrow_edge] == code_at[narrow_edge - 1] + 1
            || code_at[narrow_edge] + 1 == code_at[narrow_edge - 1], "no code step at the gear change");
    end
  endtask

  task automatic modes_and_registers();
    logic [7:0] value;
    integer     mark, held_code, moved;
    $display("  modes and registers");
    read_reg(aclk_pkg::ADDR_ID, value);
    check(value == aclk_pkg::VERSION, "ID reads the version");
    read_reg(aclk_pkg::ADDR_STATE, value);
    check(value[3:0] == aclk_pkg::S_LOCKED && value[4], "STATE reads LOCKED in the narrow gear");
    read_reg(aclk_pkg::ADDR_STATUS, value);
    check(value[0] && !value[1] && !value[5], "STATUS shows lock, no loss of lock, no bad ratio");
    read_reg(aclk_pkg::ADDR_BAND, value);
    check(value == 8'd2, "BAND reads the band in use");
    read_reg(aclk_pkg::ADDR_CODE, value);
    check(value == code, "CODE reads the code at the DAC");

    // HOLD
    write_reg(aclk_pkg::ADDR_CTRL, 8'h01);
    wait_edges(2);
    held_code = code;
    mark = edge_count;
    wait_edges(12);
    moved = 0;
    for (integer k = mark; k <= edge_count; k++) if (code_at[k] != held_code || lock_at[k]) moved = 1;
    check(dut.state == aclk_pkg::S_HOLD && moved == 0, "hold keeps the code with the lock flag low");
    write_reg(aclk_pkg::ADDR_CTRL, 8'h00);
    mark = edge_count;
    wait_edges(6);
    check(state_at[mark + 1] == aclk_pkg::S_DISCARD && state_at[mark + 2] == aclk_pkg::S_DISCARD
          && state_at[mark + 3] == aclk_pkg::S_ACQUIRE && e_at[mark + 3] == 0,
          "leaving hold discards two counts and enters ACQUIRE with e cleared");

    // STOPPED
    write_reg(aclk_pkg::ADDR_CTRL, 8'h02);
    wait_edges(4);
    check(dut.state == aclk_pkg::S_STOPPED && sel_req == 3'b000 && !ring.running, "stopped clears the select request");
    write_reg(aclk_pkg::ADDR_CTRL, 8'h00);
    mark = edge_count;
    wait_edges(40);
    check(start_at[mark + 1] && sel_at[mark + 1] == 3'b100 && !start_at[mark + 2]
          && state_at[mark + 2] == aclk_pkg::S_DISCARD && state_at[mark + 4] == aclk_pkg::S_ACQUIRE && ring.running,
          "leaving stopped restarts the band with one start pulse, then discards two counts");
    check(lock, "lock again after leaving stopped");

    // RATIO
    write_reg(aclk_pkg::ADDR_RATIO, 8'd7);
    read_reg(aclk_pkg::ADDR_STATUS, value);
    check(value[5], "RATIO 7 sets bad_ratio");
    write_reg(aclk_pkg::ADDR_RATIO, 8'd17);
    read_reg(aclk_pkg::ADDR_RATIO, value);
    check(value == 8'd16, "RATIO 7 and 17 refused, the old ratio kept");
    check(dut.state != aclk_pkg::S_DISCARD && lock, "a refused ratio leaves the loop alone");
    write_reg(aclk_pkg::ADDR_CTRL, 8'h08);
    read_reg(aclk_pkg::ADDR_STATUS, value);
    check(!value[5], "clear flags clears bad_ratio");
    mark = edge_count + 1;
    write_reg(aclk_pkg::ADDR_RATIO, 8'd15);
    wait_edges(4);
    check(state_at[mark] == aclk_pkg::S_FEED && state_at[mark + 1] == aclk_pkg::S_DISCARD
          && state_at[mark + 2] == aclk_pkg::S_DISCARD && !lock_at[mark + 1],
          "an accepted ratio feeds the code forward, drops the lock flag and discards two counts");
    read_reg(aclk_pkg::ADDR_RATIO, value);
    check(value == 8'd15, "RATIO reads the new ratio");

    // MODE 3 AND BAND 3
    write_reg(aclk_pkg::ADDR_CTRL, 8'h03);
    read_reg(aclk_pkg::ADDR_CTRL, value);
    check(value[1:0] == 2'd0, "mode 3 refused");
    write_reg(aclk_pkg::ADDR_BAND, 8'd3);
    check(dut.band_preset == 2'd2, "band 3 refused");

    // FREEZE_MAX AND GAIN
    write_reg(aclk_pkg::ADDR_FREEZE_MAX, 8'd100);
    read_reg(aclk_pkg::ADDR_FREEZE_MAX, value);
    check(value == 8'd100, "FREEZE_MAX reads back");
    write_reg(aclk_pkg::ADDR_GAIN, 8'd5);
    wait_edges(10);
    check(dut.u_pi.divisor == 8'd16 && dut.gains_ready, "GAIN below 16 is taken as 16");
    read_reg(aclk_pkg::ADDR_GAIN, value);
    check(value == 8'd5, "GAIN reads back as written");
  endtask

  initial begin
    $display("warm start: N = %0d, GAIN = %0d", RATIO, GAIN);
    warm_start_band(0);
    warm_start_band(1);
    warm_start_band(2);
    modes_and_registers();
    $display("warm start: %0d failures", failures);
    if (failures != 0) $fatal(1);
    $finish;
  end

endmodule
