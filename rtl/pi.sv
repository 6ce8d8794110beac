// Two-gear PI filter on the accumulated count error, with its gains divided by the measured K.
module pi (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [7:0]        gain,          // K times 1024
  input  logic [4:0]        ratio,
  input  logic [4:0]        count,
  input  logic              update,
  input  logic              narrow,
  input  logic              lock,
  input  logic              settled,       // 16-cycle count at 16 N +/- 1 and |e'| <= 1
  input  logic              load,
  input  logic [7:0]        preset,
  input  logic              set_code,      // search trial code, loop state left alone
  input  logic [7:0]        set_value,
  input  logic [7:0]        floor,         // lowest code the filter may reach
  input  logic              clear,
  input  logic              phase_drop,    // move e into the integrator and clear it
  input  logic              pause_quiet,   // first count of e' at the narrow Kp after a reference loss
  input  logic              freeze_start,
  input  logic              refire,        // restore the state saved by the droop's first freeze
  input  logic              freeze_hold,
  input  logic              surge_restore,
  input  logic              snapshot,      // keep the integrator in snapshot_slot
  input  logic [2:0]        snapshot_slot,
  input  logic [2:0]        restore_slot,  // kept integrator that a freeze restores
  output logic signed [7:0] e_next,
  output logic [7:0]        code,
  output logic              narrow_last,   // gear of the last filter step
  output logic [15:0]       integrator_high, // code in 8.8
  output logic [20:0]       reciprocal,    // 2^24 / GAIN
  output logic              gains_ready
);

  logic signed [7:0] e;
  logic [23:0]       integrator;               // code in 8.16 fixed point

  // LOOP GAINS
  // K Kp and K Ki for each gear in units of 2^-20. The wide gear gives about 2.1 MHz with
  // 65 degrees of margin and the narrow gear 0.50 MHz with 60 degrees, both with three
  // cycles of latency.
  localparam logic [17:0] KP_WIDE   = 18'd146801;   // 0.140
  localparam logic [17:0] KI_WIDE   = 18'd1101;     // 0.00105
  localparam logic [17:0] KP_NARROW = 18'd40685;    // 0.0388
  localparam logic [17:0] KI_NARROW = 18'd776;      // 0.00074

  localparam logic [7:0] GAIN_MIN = 8'd16;

  // RECIPROCAL OF K
  // 2^24 / GAIN by restoring division, five quotient bits a cycle. It restarts
  // whenever GAIN changes, so it is done well before a warm start that follows the write.
  logic        divide_busy;
  logic        divide_valid;
  logic [7:0]  gain_used;
  logic [7:0]  divisor;
  logic [2:0]  step;                     // five quotient bits a step
  logic [8:0]  remainder;
  logic [24:0] quotient;
  logic        products_due;
  logic [20:0] reciprocal_used;          // quotient taken with the last products
  logic        shared_clk;

  logic [8:0]  step_remainder;
  logic [24:0] step_quotient;

  function automatic logic [33:0] divide_step(input logic [8:0] remainder_in, input logic [24:0] quotient_in,
                                              input logic first, input logic [7:0] divisor_in);
    logic [8:0]  remainder_out;
    logic [24:0] quotient_out;
    remainder_out = remainder_in;
    quotient_out  = quotient_in;
    for (int b = 0; b < 5; b++) begin
      remainder_out = {remainder_out[7:0], first && b == 0};
      if (remainder_out >= {1'b0, divisor_in}) begin
        remainder_out = remainder_out - {1'b0, divisor_in};
        quotient_out  = {quotient_out[23:0], 1'b1};
      end else begin
        quotient_out  = {quotient_out[23:0], 1'b0};
      end
    end
    return {remainder_out, quotient_out};
  endfunction

  assign divisor = (gain_used < GAIN_MIN) ? GAIN_MIN : gain_used;
  assign {step_remainder, step_quotient} = divide_step(remainder, quotient, step == 3'd0, divisor);

  logic divide_start, divide_active;

  assign divide_start  = !divide_busy && (!divide_valid || gain != gain_used);
  assign divide_active = divide_start || divide_busy || products_due;

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      divide_busy     <= 1'b0;
      divide_valid    <= 1'b0;
      gain_used       <= '0;
      step            <= '0;
      remainder       <= '0;
      quotient        <= '0;
      products_due    <= 1'b0;
      reciprocal_used <= '0;
      gains_ready     <= 1'b0;
    end else if (divide_start) begin
      divide_busy  <= 1'b1;
      divide_valid <= 1'b1;
      gain_used    <= gain;
      step         <= 3'd0;
      remainder    <= '0;
      quotient     <= '0;
      products_due <= 1'b0;
      gains_ready  <= 1'b0;
    end else if (divide_busy) begin
      remainder <= step_remainder;
      quotient  <= step_quotient;
      step      <= step + 3'd1;
      if (step == 3'd4) begin
        divide_busy  <= 1'b0;
        products_due <= 1'b1;
      end
    end else if (products_due) begin
      reciprocal_used <= quotient[20:0];
      products_due    <= 1'b0;
      gains_ready     <= 1'b1;
    end
  end

  // GAIN PRODUCTS
  // Formed from a held copy of the quotient, because the quotient changes while a new
  // GAIN is divided and the filter keeps the old gains until the products step.
  function automatic logic [20:0] scaled(input logic [17:0] constant, input logic [20:0] value);
    return 21'((39'(constant) * 39'(value)) >> 18);
  endfunction

  logic [20:0] kp_wide, ki_wide, kp_narrow, ki_narrow;

  assign kp_wide   = scaled(KP_WIDE, reciprocal_used);
  assign ki_wide   = scaled(KI_WIDE, reciprocal_used);
  assign kp_narrow = scaled(KP_NARROW, reciprocal_used);
  assign ki_narrow = scaled(KI_NARROW, reciprocal_used);

  // ERROR
  logic signed [9:0] e_sum;

  assign e_sum  = 10'(e) + $signed({5'b0, ratio}) - $signed({5'b0, count});
  assign e_next = (e_sum > 10'sd127) ? 8'sd127 : (e_sum < -10'sd127) ? -8'sd127 : e_sum[7:0];

  // FILTER
  // Once the lock flag is set and the count has settled (the gear rule's 16-cycle test), the
  // wide gear takes the narrow Kp and keeps its own Ki. The wide Kp turned a one-count wobble
  // of e into 0.14 / N of the frequency, 1.75 % at N = 8. The change waits for e' = 0, so it
  // moves nothing. When Kp changes (gear, this step or GAIN), the integrator takes the step in
  // Kp e on that update instead of its Ki e term, so the code stays put.
  logic [20:0]        kp_active, ki_active;
  logic [20:0]        kp_last;             // Kp of the last filter step
  logic               quiet, quiet_last;   // narrow Kp in the wide gear, this update and the last
  logic signed [21:0] integral_gain;
  logic signed [29:0] product_p, product_i;
  logic signed [31:0] integrator_sum, code_sum;
  logic [23:0]        integrator_next, code_integrator;
  logic [7:0]         code_next;

  assign quiet         = !narrow && lock && (quiet_last || (settled && e_next == 8'sd0));

  // PAUSE RELIEF
  // After a reference loss in lock the first count of e' either way gets the narrow Kp and the
  // rest the wide one. The ring's phase against the returning reference carries no meaning, and
  // the wide Kp turned one count of it into 1.3 % of frequency at N = 12.
  logic [20:0]        kp_step;
  logic signed [29:0] pause_relief, held_relief;
  logic               relief, relief_last;  // first count at the narrow Kp, this update and the last
  logic signed [7:0]  e_beyond, e_integral;

  assign kp_step      = kp_wide - kp_narrow;
  assign relief       = pause_quiet && !narrow && !quiet;
  assign pause_relief = (!relief || e_next == 8'sd0) ? 30'sd0
                      : (e_next > 8'sd0) ? $signed({9'b0, kp_step}) : -$signed({9'b0, kp_step});
  // The first count already had the narrow Kp, so a change of Kp after it moves the integrator
  // only by the step in Kp times the rest of e'.
  assign e_beyond     = (e_next > 8'sd0) ? e_next - 8'sd1 : (e_next < 8'sd0) ? e_next + 8'sd1 : 8'sd0;
  assign kp_active     = (narrow || quiet) ? kp_narrow : kp_wide;
  assign ki_active     = narrow ? ki_narrow : ki_wide;
  assign integral_gain = (kp_active != kp_last) ? $signed({1'b0, kp_last}) - $signed({1'b0, kp_active})
                                                : $signed({1'b0, ki_active});
  assign held_relief   = (!relief_last || e == 8'sd0) ? 30'sd0
                      : (e > 8'sd0) ? $signed({9'b0, kp_step}) : -$signed({9'b0, kp_step});
  assign product_p     = clear ? $signed({1'b0, kp_last}) * e - held_relief
                               : $signed({1'b0, kp_active}) * e_next - pause_relief;
  assign e_integral    = (relief_last && kp_active != kp_last) ? e_beyond : e_next;
  assign product_i     = integral_gain * e_integral;

  function automatic logic [23:0] integrator_limit(input logic signed [31:0] value, input logic [7:0] lowest);
    if (value < $signed({8'b0, lowest, 16'h0000})) return {lowest, 16'h0000};
    else if (value > 32'sh00ff_ffff)              return 24'hff_ffff;
    else                                          return value[23:0];
  endfunction

  function automatic logic [7:0] code_limit(input logic signed [31:0] value, input logic [7:0] lowest);
    logic signed [31:0] rounded;
    rounded = (value + 32'sd32768) >>> 16;
    if (rounded < $signed({24'b0, lowest})) return lowest;
    else if (rounded > 32'sd255)            return 8'd255;
    else                                    return rounded[7:0];
  endfunction

  assign integrator_sum  = $signed({8'b0, integrator}) - 32'(product_i);
  assign integrator_next = integrator_limit(integrator_sum, floor);
  assign code_sum        = $signed({8'b0, clear ? integrator : integrator_next}) - 32'(product_p);
  assign code_next       = code_limit(code_sum, floor);
  assign code_integrator = integrator_limit(code_sum, floor);

  // DROOP WINDOW HISTORY
  // Five slots of the integrator in 8.4, finer than the code needs for a restore. lockdet
  // picks the slot written on an update and the one restored. Each slot has its own clock
  // gate, open only on the update that writes it, about once in W / 4 updates.
  logic [11:0] history [5];
  logic [11:0] history_value;
  logic [11:0] restored;
  logic [11:0] saved;
  logic [11:0] restore_value;
  logic [8:0]  restore_rounded;

  assign restored        = history[restore_slot];
  assign restore_value   = (surge_restore || refire) ? saved : restored;
  assign restore_rounded = {1'b0, restore_value[11:4]} + {8'b0, restore_value[3]};
  assign history_value   = load                            ? {preset, 4'h0}
                         : phase_drop                      ? code_integrator[23:12]
                         : (freeze_start || surge_restore) ? restore_value
                         : freeze_hold                     ? integrator[23:12]
                         :                                   integrator_next[23:12];

  for (genvar j = 0; j < 5; j++) begin : g_slot
    logic        slot_clk;
    logic [11:0] slot;

    clock_gate u_slot_gate (
      .clk       (clk),
      .rst_n     (rst_n),
      .enable    (snapshot && snapshot_slot == 3'(j)),
      .gated_clk (slot_clk)
    );

    always_ff @(posedge slot_clk or negedge rst_n)
      if (!rst_n) slot <= 12'hff0;
      else        slot <= history_value;

    assign history[j] = slot;
  end

  // FILTER STATE
  // The new state is formed first, and each group takes the clock only when its value changes.
  // In lock most updates see e' = 0 and leave the filter where it was. Kp is kept only when it
  // changes, and the state saved for a refire only on a droop's first freeze.
  logic signed [7:0] e_new;
  logic [23:0]       integrator_new;
  logic [7:0]        code_new;
  logic              narrow_new, quiet_new, relief_new;

  always_comb begin
    e_new          = e;
    integrator_new = integrator;
    code_new       = code;
    narrow_new     = narrow_last;
    quiet_new      = quiet_last;
    relief_new     = relief_last;
    if (load) begin
      e_new          = '0;
      integrator_new = {preset, 16'h0000};
      code_new       = preset;
      narrow_new     = narrow;
      quiet_new      = quiet;
      relief_new     = 1'b0;
    end else if (set_code) begin
      integrator_new = {set_value, 16'h0000};
      code_new       = set_value;
    end else if (clear) begin
      // A clear of e moves Kp e into the integrator, so the loop resumes at the code it held
      // over the pause. Dropping Kp e instead stepped the code by up to two codes, most of them slow.
      e_new          = '0;
      integrator_new = code_integrator;
      narrow_new     = narrow;
      quiet_new      = quiet;
      relief_new     = pause_quiet;
    end else if (update) begin
      if (freeze_start || surge_restore) begin
        e_new          = '0;
        integrator_new = {restore_value, 12'h000};
        code_new       = restore_rounded[8] ? 8'd255 : restore_rounded[7:0];
      end else if (freeze_hold) begin
        e_new = '0;
      end else if (phase_drop) begin
        e_new          = '0;
        integrator_new = code_integrator;
        code_new       = code_next;
        narrow_new     = narrow;
        quiet_new      = quiet;
        relief_new     = relief;
      end else begin
        e_new          = e_next;
        integrator_new = integrator_next;
        code_new       = code_next;
        narrow_new     = narrow;
        quiet_new      = quiet;
        relief_new     = relief;
      end
    end
  end

  logic filter_clk, code_clk;
  logic filter_change, code_change;
  logic filter_step;                       // update that takes a new gear and Kp
  logic kp_write, kp_change, save;

  assign filter_change = (e_new != e) || (integrator_new != integrator);
  assign code_change   = (code_new != code) || (narrow_new != narrow_last) || (quiet_new != quiet_last)
                      || (relief_new != relief_last);
  assign filter_step   = update && !freeze_start && !surge_restore && !freeze_hold;
  assign kp_write      = load || (!set_code && (clear || filter_step));
  assign kp_change     = kp_write && kp_active != kp_last;
  assign save          = !load && !set_code && !clear && update && freeze_start && !refire;

  clock_gate u_filter_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (filter_change),
    .gated_clk (filter_clk)
  );

  clock_gate u_code_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (code_change),
    .gated_clk (code_clk)
  );

  always_ff @(posedge filter_clk or negedge rst_n) begin
    if (!rst_n) begin
      e          <= '0;
      integrator <= 24'hff_0000;
    end else begin
      e          <= e_new;
      integrator <= integrator_new;
    end
  end

  always_ff @(posedge code_clk or negedge rst_n) begin
    if (!rst_n) begin
      code        <= 8'd255;
      narrow_last <= 1'b0;
      quiet_last  <= 1'b0;
      relief_last <= 1'b0;
    end else begin
      code        <= code_new;
      narrow_last <= narrow_new;
      quiet_last  <= quiet_new;
      relief_last <= relief_new;
    end
  end

  always_ff @(posedge shared_clk or negedge rst_n)
    if (!rst_n)         kp_last <= '0;
    else if (kp_change) kp_last <= kp_active;

  always_ff @(posedge shared_clk or negedge rst_n)
    if (!rst_n)    saved <= '0;
    else if (save) saved <= restored;

  assign reciprocal      = quotient[20:0];
  assign integrator_high = integrator[23:8];

  // SHARED CLOCK GATE
  // The registers that sit idle in lock share one gate, open whenever any group of them can
  // change. Each group holds its value on an edge that is not its own.
  clock_gate u_shared_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (divide_active
                || kp_change
                || save),
    .gated_clk (shared_clk)
  );

endmodule
