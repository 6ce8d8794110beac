// Lock and loss-of-lock detection, gear rule and droop freeze.
module lockdet (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              update,
  input  logic              restart,
  input  logic              narrow,
  input  logic [4:0]        ratio,
  input  logic [4:0]        count,
  input  logic signed [7:0] e_next,
  input  logic [7:0]        freeze_max,
  output logic              lock,
  output logic              lol_event,
  output logic              go_narrow,
  output logic              freeze_start,
  output logic              freeze_hold,
  output logic              surge_restore,
  output logic              freeze,
  output logic              disarmed,     // set by a freeze timeout until lock requalifies
  output logic              saved_kept,   // pre-droop state kept since a freeze timeout
  output logic [4:0]        window
);

  // DROOP WINDOW
  // Eight cycles at N = 16, scaled by 16 / N, so 3 counts is about 2.3 % at every ratio.
  always_comb begin
    case (ratio)
      5'd8:    window = 5'd16;
      5'd9:    window = 5'd14;
      5'd10:   window = 5'd13;
      5'd11:   window = 5'd12;
      5'd12:   window = 5'd11;
      5'd13:   window = 5'd10;
      5'd14:   window = 5'd9;
      5'd15:   window = 5'd9;
      default: window = 5'd8;
    endcase
  end

  // ERROR HISTORY
  // A ring buffer of e after each update. The 16-cycle count comes from it as well, because
  // the counts of updates k - 15 to k sum to 16 N - (e_k - e_k-16). Entries are clamped to
  // -16 to 15, which changes no decision: an |e| above 8 drops lock, and the freeze, the
  // surge restore and the gear rule act only near e = 0.
  logic signed [4:0] e_history [16];
  logic signed [4:0] e_stored;
  logic [3:0]        position_write;
  logic [4:0]        filled;
  logic signed [4:0] e_oldest;
  logic [4:0]        count_last;

  assign e_oldest = e_history[position_write];
  assign e_stored = (e_next > 8'sd15) ? 5'sd15 : (e_next < -8'sd16) ? -5'sd16 : e_next[4:0];

  // QUALIFIERS
  logic signed [5:0] count_error;
  logic              qualifies;
  logic              narrow_ready;
  logic              rise, fall;
  logic              armed;
  logic [5:0]        two_cycle_count;
  logic              short_count;
  logic signed [8:0] e_drift;

  assign count_error     = $signed({1'b0, count}) - $signed({1'b0, ratio});
  assign qualifies       = (e_next >= -8'sd2) && (e_next <= 8'sd2)
                        && (count_error >= -6'sd1) && (count_error <= 6'sd1);
  assign two_cycle_count = {1'b0, count} + {1'b0, count_last};
  assign short_count     = two_cycle_count < {ratio, 1'b0};
  assign e_drift         = 9'(e_next) - 9'(e_oldest);

  // Droop when e rose by 3 or more within the window, surge when it fell by as much.
  always_comb begin
    rise = 1'b0;
    fall = 1'b0;
    for (int j = 0; j < 16; j++) begin
      if (5'(j) < window && 5'(j) < filled) begin
        if ((9'(e_next) - 9'(e_history[position_write - 4'(j + 1)])) >= 9'sd3) rise = 1'b1;
        if ((9'(e_history[position_write - 4'(j + 1)]) - 9'(e_next)) >= 9'sd3) fall = 1'b1;
      end
    end
  end

  logic [3:0] qualified;
  logic [4:0] since_lock;
  logic [7:0] freeze_count;
  logic       lock_due;

  assign narrow_ready  = (since_lock >= 5'd23) && (filled == 5'd16)
                      && (e_drift >= -9'sd1) && (e_drift <= 9'sd1)
                      && (e_next >= -8'sd1) && (e_next <= 8'sd1);
  assign armed         = lock && !disarmed && !freeze && (freeze_max != 8'd0);
  assign freeze_start  = update && armed && rise;
  assign freeze_hold   = update && freeze;
  assign surge_restore = update && saved_kept && !freeze && !freeze_start && fall;
  assign lol_event     = update && lock && !freeze && !freeze_start && !surge_restore
                      && ((e_next > 8'sd8) || (e_next < -8'sd8));
  assign go_narrow     = update && lock && !narrow && !lol_event && !surge_restore && narrow_ready;
  assign lock_due      = qualifies && (qualified == 4'd7);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position_write <= '0;
      filled         <= '0;
      count_last     <= '0;
      for (int j = 0; j < 16; j++) e_history[j] <= '0;
    end else if (restart) begin
      filled <= '0;
    end else if (update) begin
      count_last     <= count;
      position_write <= position_write + 4'd1;
      // A freeze or a restore clears e, so the history starts again from 0.
      if (freeze_start || freeze || surge_restore) begin
        e_history[position_write] <= '0;
        filled                    <= 5'd1;
      end else begin
        e_history[position_write] <= e_stored;
        if (filled != 5'd16) filled <= filled + 5'd1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock         <= 1'b0;
      qualified    <= '0;
      since_lock   <= '0;
      freeze       <= 1'b0;
      freeze_count <= '0;
      disarmed     <= 1'b0;
      saved_kept   <= 1'b0;
    end else if (restart) begin
      lock         <= 1'b0;
      qualified    <= '0;
      since_lock   <= '0;
      freeze       <= 1'b0;
      freeze_count <= '0;
      disarmed     <= 1'b0;
      saved_kept   <= 1'b0;
    end else if (update) begin
      if (freeze_start) begin
        freeze       <= 1'b1;
        freeze_count <= '0;
        qualified    <= '0;
      end else if (freeze) begin
        qualified <= '0;
        if (!short_count) begin
          freeze     <= 1'b0;
          saved_kept <= 1'b0;
        end else if (freeze_count + 8'd1 >= freeze_max) begin
          // A droop this long is taken as a new supply level. The loop keeps its
          // corrections and the freeze stays off until lock requalifies. The pre-droop
          // state is kept and comes back when the supply does.
          freeze     <= 1'b0;
          disarmed   <= 1'b1;
          saved_kept <= 1'b1;
        end else begin
          freeze_count <= freeze_count + 8'd1;
        end
      end else if (surge_restore) begin
        qualified  <= '0;
        disarmed   <= 1'b0;
        saved_kept <= 1'b0;
      end else begin
        qualified <= !qualifies ? 4'd0 : (qualified == 4'd8) ? 4'd8 : qualified + 4'd1;
        if (lock_due) disarmed <= 1'b0;
        if (lol_event) begin
          lock <= 1'b0;
        end else if (!lock && lock_due) begin
          lock       <= 1'b1;
          since_lock <= '0;
        end else if (lock && since_lock != 5'd31) begin
          since_lock <= since_lock + 5'd1;
        end
      end
    end
  end

endmodule
