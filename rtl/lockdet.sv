// Lock and loss-of-lock detection, gear rule and droop freeze.
module lockdet (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              update,
  input  logic              restart,
  input  logic              narrow,
  input  logic [4:0]        ratio,
  input  logic              coarse,       // GAIN of 128 or more
  input  logic [4:0]        count,
  input  logic signed [7:0] e_next,
  input  logic [7:0]        freeze_max,
  output logic              lock,
  output logic              lol_event,
  output logic              go_narrow,
  output logic              freeze_start,
  output logic              refire,       // a freeze within the droop of the last one
  output logic              freeze_hold,
  output logic              surge_restore,
  output logic              freeze,
  output logic              disarmed,     // set by a freeze timeout until lock requalifies
  output logic              saved_kept,   // pre-droop state kept since a freeze timeout
  output logic [5:0]        depth         // updates back to the state a freeze restores
);

  // DROOP WINDOW
  // Sixteen cycles at N = 16, scaled by 16 / N, so a rise of 3 counts is about 1.2 % at every
  // ratio. With K of 1/8 count an LSB or more (GAIN 128 and up) the code's own dither swings e
  // by 3 within that window, so the window is halved there.
  localparam logic signed [8:0] RISE = 9'sd3;

  logic [5:0] window_fine;
  logic [5:0] window;

  always_comb begin
    case (ratio)
      5'd8:    window_fine = 6'd32;
      5'd9:    window_fine = 6'd28;
      5'd10:   window_fine = 6'd26;
      5'd11:   window_fine = 6'd23;
      5'd12:   window_fine = 6'd21;
      5'd13:   window_fine = 6'd20;
      5'd14:   window_fine = 6'd18;
      5'd15:   window_fine = 6'd17;
      default: window_fine = 6'd16;
    endcase
  end

  assign window = coarse ? (window_fine + 6'd1) >> 1 : window_fine;

  // ERROR HISTORY
  // A ring buffer of e after each update. The 16-cycle count comes from it as well, because
  // the counts of updates k - 15 to k sum to 16 N - (e_k - e_k-16). Entries are clamped to
  // -16 to 15, which changes no decision: an |e| above 8 drops lock, and the freeze, the
  // surge restore and the gear rule act only near e = 0.
  logic signed [4:0] e_history [32];
  logic signed [4:0] e_stored;
  logic [4:0]        position_write;
  logic [5:0]        filled;
  logic signed [4:0] e_oldest;
  logic [4:0]        count_last;

  assign e_oldest = e_history[position_write - 5'd16];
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

  // Droop when e rose by 3 or more within the window. Surge when it fell by as much within 8
  // cycles at every ratio, 0.375 counts a cycle: after a timeout the narrow gear pays back e at
  // up to 0.0388 counts a cycle for each count of e, 0.31 at e = 8, and over a longer window that
  // pay-back alone restored the pre-droop state while the supply was still low.
  localparam int FALL_WINDOW = 8;

  always_comb begin
    rise = 1'b0;
    fall = 1'b0;
    for (int j = 0; j < 32; j++) begin
      if (6'(j) < window && 6'(j) < filled)
        if ((9'(e_next) - 9'(e_history[position_write - 5'(j + 1)])) >= RISE) rise = 1'b1;
      if (j < FALL_WINDOW && 6'(j) < filled)
        if ((9'(e_history[position_write - 5'(j + 1)]) - 9'(e_next)) >= RISE) fall = 1'b1;
    end
  end

  logic [3:0] qualified;
  logic [5:0] since_lock;
  logic [7:0] freeze_count;
  logic       lock_due;
  logic       episode;                   // a droop under way, frozen or between freezes
  logic [6:0] gap;                       // updates since the last freeze ended
  logic       timeout;
  logic       disarm;                    // a timeout, frozen or between freezes
  logic       settled;

  // A freeze restores the state of W updates back, but never one from before the lock flag.
  // Soon after the lock flag that state belongs to the acquisition, and a freeze fired by the
  // tail of a relock on a flat band restored it every few cycles until FREEZE_MAX ran out.
  // since_lock reads j - 1 on the j-th update after the one that set the flag, so the state
  // that update left is j entries back.
  assign depth = (since_lock < window) ? since_lock + 6'd1 : window;

  assign narrow_ready  = (since_lock >= 6'd23) && settled;
  assign armed         = lock && !disarmed && !freeze && (freeze_max != 8'd0);
  // A droop that reaches FREEZE_MAX as it fires again times out instead.
  assign freeze_start  = update && armed && rise && !(episode && timeout);
  assign refire        = freeze_start && episode;
  assign timeout       = freeze_count + 8'd1 >= freeze_max;
  assign disarm        = update && !freeze_start && timeout
                      && (freeze ? short_count : (episode && !surge_restore && gap + 7'd1 < {window, 1'b0}));
  // The freeze is armed again only once a full 16-cycle count after the timeout is back at
  // 16 N +/- 1. The lock qualifier alone passes a 1 to 3 % deficit, whose counts stay within
  // one of N, and the next freeze would undo the correction.
  assign settled       = (filled >= 6'd16) && (e_drift >= -9'sd1) && (e_drift <= 9'sd1)
                      && (e_next >= -8'sd1) && (e_next <= 8'sd1);
  assign freeze_hold   = update && freeze;
  assign surge_restore = update && saved_kept && !freeze && !freeze_start
                      && (fall || two_cycle_count >= {ratio, 1'b0} + 6'd2);
  assign lol_event     = update && lock && !freeze && !freeze_start && !surge_restore
                      && ((e_next > 8'sd8) || (e_next < -8'sd8));
  assign go_narrow     = update && lock && !narrow && !lol_event && !surge_restore && narrow_ready;
  assign lock_due      = qualifies && (qualified == 4'd7);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position_write <= '0;
      filled         <= '0;
      count_last     <= '0;
      for (int j = 0; j < 32; j++) e_history[j] <= '0;
    end else if (restart) begin
      filled <= '0;
    end else if (update) begin
      count_last     <= count;
      position_write <= position_write + 5'd1;
      // A freeze or a restore clears e, so the history starts again from 0.
      if (freeze_start || freeze || surge_restore) begin
        e_history[position_write] <= '0;
        filled                    <= 6'd1;
      end else begin
        e_history[position_write] <= e_stored;
        if (filled != 6'd32) filled <= filled + 6'd1;
      end
      if (disarm) filled <= '0;
    end
  end

  // DROOP EPISODES
  // A small deficit lets a two-cycle count reach 2 N now and then, which ends the freeze while
  // the droop goes on, and e soon rises again. A freeze that comes within two windows of the
  // last one is taken as the same droop: it restores the state saved by the first freeze, and
  // FREEZE_MAX counts every cycle from that first freeze. Without this a lasting step of 1 to
  // 3 % is frozen and restored over and over and never corrected.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock         <= 1'b0;
      qualified    <= '0;
      since_lock   <= '0;
      freeze       <= 1'b0;
      freeze_count <= '0;
      disarmed     <= 1'b0;
      saved_kept   <= 1'b0;
      episode      <= 1'b0;
      gap          <= '0;
    end else if (restart) begin
      lock         <= 1'b0;
      qualified    <= '0;
      since_lock   <= '0;
      freeze       <= 1'b0;
      freeze_count <= '0;
      disarmed     <= 1'b0;
      saved_kept   <= 1'b0;
      episode      <= 1'b0;
      gap          <= '0;
    end else if (update) begin
      if (freeze_start) begin
        freeze       <= 1'b1;
        freeze_count <= episode ? freeze_count + 8'd1 : 8'd0;
        qualified    <= '0;
        episode      <= 1'b1;
      end else if (freeze) begin
        qualified <= '0;
        if (!short_count) begin
          freeze       <= 1'b0;
          saved_kept   <= 1'b0;
          gap          <= '0;
          freeze_count <= freeze_count + 8'd1;
        end else if (timeout) begin
          // A droop this long is taken as a new supply level. The loop keeps its
          // corrections and the freeze stays off until lock requalifies. The pre-droop
          // state is kept and comes back when the supply does.
          freeze     <= 1'b0;
          disarmed   <= 1'b1;
          saved_kept <= 1'b1;
          episode    <= 1'b0;
        end else begin
          freeze_count <= freeze_count + 8'd1;
        end
      end else if (surge_restore) begin
        qualified  <= '0;
        disarmed   <= 1'b0;
        saved_kept <= 1'b0;
      end else begin
        qualified <= !qualifies ? 4'd0 : (qualified == 4'd8) ? 4'd8 : qualified + 4'd1;
        if (settled) disarmed <= 1'b0;
        if (lol_event) begin
          lock <= 1'b0;
        end else if (!lock && lock_due) begin
          lock       <= 1'b1;
          since_lock <= '0;
        end else if (lock && since_lock != 6'd63) begin
          since_lock <= since_lock + 6'd1;
        end
        if (episode) begin
          if (gap + 7'd1 >= {window, 1'b0}) begin
            episode <= 1'b0;
          end else if (timeout) begin
            disarmed   <= 1'b1;
            saved_kept <= 1'b1;
            episode    <= 1'b0;
          end else begin
            gap          <= gap + 7'd1;
            freeze_count <= freeze_count + 8'd1;
          end
        end
      end
    end
  end

endmodule
