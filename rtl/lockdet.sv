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
  output logic              freeze,
  output logic              disarmed,     // set by a freeze timeout until lock requalifies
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

  // HISTORIES
  logic signed [7:0] e_history [16];
  logic [4:0]        count_history [16];
  logic [8:0]        sum16;
  logic [4:0]        filled;
  logic [8:0]        sum16_next;

  assign sum16_next = sum16 + {4'b0, count} - ((filled == 5'd16) ? {4'b0, count_history[15]} : 9'd0);

  // QUALIFIERS
  logic signed [5:0] count_error;
  logic              qualifies;
  logic              narrow_ready;
  logic              rise;
  logic              armed;
  logic [5:0]        two_cycle_count;
  logic              short_count;

  assign count_error     = $signed({1'b0, count}) - $signed({1'b0, ratio});
  assign qualifies       = (e_next >= -8'sd2) && (e_next <= 8'sd2)
                        && (count_error >= -6'sd1) && (count_error <= 6'sd1);
  assign two_cycle_count = {1'b0, count} + {1'b0, count_history[0]};
  assign short_count     = two_cycle_count < {ratio, 1'b0};

  always_comb begin
    rise = 1'b0;
    for (int j = 0; j < 16; j++)
      if (5'(j) < window && (9'(e_next) - 9'(e_history[j])) >= 9'sd3)
        rise = 1'b1;
  end

  logic [3:0] qualified;
  logic [4:0] since_lock;
  logic [7:0] freeze_count;
  logic       lock_due;

  assign narrow_ready = (since_lock >= 5'd23) && (filled == 5'd16)
                     && ($signed({1'b0, sum16_next}) - $signed({1'b0, ratio, 4'b0}) >= -10'sd1)
                     && ($signed({1'b0, sum16_next}) - $signed({1'b0, ratio, 4'b0}) <= 10'sd1)
                     && (e_next >= -8'sd1) && (e_next <= 8'sd1);
  assign armed        = lock && narrow && !disarmed && !freeze && (freeze_max != 8'd0);
  assign freeze_start = update && armed && rise;
  assign freeze_hold  = update && freeze;
  assign lol_event    = update && lock && !freeze && !freeze_start && ((e_next > 8'sd8) || (e_next < -8'sd8));
  assign go_narrow    = update && lock && !narrow && !lol_event && narrow_ready;
  assign lock_due     = qualifies && (qualified == 4'd7);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock         <= 1'b0;
      qualified    <= '0;
      since_lock   <= '0;
      freeze       <= 1'b0;
      freeze_count <= '0;
      disarmed     <= 1'b0;
      sum16        <= '0;
      filled       <= '0;
      for (int j = 0; j < 16; j++) begin
        e_history[j]     <= '0;
        count_history[j] <= '0;
      end
    end else if (restart) begin
      lock         <= 1'b0;
      qualified    <= '0;
      since_lock   <= '0;
      freeze       <= 1'b0;
      freeze_count <= '0;
      disarmed     <= 1'b0;
      sum16        <= '0;
      filled       <= '0;
      for (int j = 0; j < 16; j++) begin
        e_history[j]     <= '0;
        count_history[j] <= '0;
      end
    end else if (update) begin
      // COUNT WINDOW
      for (int j = 15; j > 0; j--) count_history[j] <= count_history[j-1];
      count_history[0] <= count;
      sum16            <= sum16_next;
      if (filled != 5'd16) filled <= filled + 5'd1;

      // ERROR HISTORY
      if (freeze_start || freeze) begin
        for (int j = 0; j < 16; j++) e_history[j] <= '0;
      end else begin
        for (int j = 15; j > 0; j--) e_history[j] <= e_history[j-1];
        e_history[0] <= e_next;
      end

      // FREEZE
      if (freeze_start) begin
        freeze       <= 1'b1;
        freeze_count <= '0;
        qualified    <= '0;
      end else if (freeze) begin
        qualified <= '0;
        if (!short_count) begin
          freeze <= 1'b0;
        end else if (freeze_count + 8'd1 >= freeze_max) begin
          // A droop this long is taken as a new supply level. The loop keeps its
          // corrections and the freeze stays off until lock requalifies.
          freeze   <= 1'b0;
          disarmed <= 1'b1;
        end else begin
          freeze_count <= freeze_count + 8'd1;
        end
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
