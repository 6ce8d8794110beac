// Code feed-forward for a ratio change, from the DAC search's points or from K.
module feed (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        point_write,
  input  logic [2:0]  point_index,       // point i is code 255 - 32 i
  input  logic [7:0]  point_sum,         // count over BAND_CYCLES reference cycles
  input  logic        points_clear,
  input  logic [4:0]  ratio,
  input  logic        fed,               // FEED, the feed-forward is taken on this edge
  input  logic [15:0] integrator_high,   // present code in 8.8
  input  logic [20:0] reciprocal,        // 2^24 / GAIN
  input  logic [7:0]  floor,
  output logic [7:0]  feed_code,
  output logic        feed_outside       // no code of the band reaches the new ratio
);

  // RECORDED POINTS
  logic [7:0] sums [8];
  logic [3:0] recorded;
  logic [4:0] ratio_before;              // ratio that the integrator was set up for

  // The points and the bookkeeping move only in a search and on a feed, so they share one
  // clock gate.
  logic record_clk;

  clock_gate u_record_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (points_clear || point_write || fed),
    .gated_clk (record_clk)
  );

  always_ff @(posedge record_clk or negedge rst_n) begin
    if (!rst_n) begin
      recorded     <= '0;
      ratio_before <= 5'd16;
      for (int i = 0; i < 8; i++) sums[i] <= '0;
    end else begin
      if (points_clear) recorded <= '0;
      else if (point_write) begin
        sums[point_index] <= point_sum;
        recorded          <= {1'b0, point_index} + 4'd1;
      end
      if (fed || points_clear) ratio_before <= ratio;
    end
  end

  // BRACKET
  logic [8:0] target;
  logic [2:0] below;                     // last point at or under the target
  logic       under_first;

  assign target      = {1'b0, ratio, 3'b000};
  assign under_first = (recorded != 4'd0) && (target < {1'b0, sums[0]});

  always_comb begin
    below = 3'd0;
    for (int i = 1; i < 8; i++)
      if (4'(i) < recorded && {1'b0, sums[i]} <= target) below = 3'(i);
  end

  // INTERPOLATION
  // 32 (target - s_i) / (s_i+1 - s_i) by five restoring steps.
  logic       bracketed;
  logic [7:0] span, offset;
  logic [4:0] fraction;
  logic [8:0] remainder;
  logic [7:0] below_code;

  assign bracketed     = (recorded != 4'd0) && ({1'b0, below} + 4'd1 < recorded);
  assign span       = sums[3'(below + 3'd1)] - sums[below];
  assign offset     = 8'(target - {1'b0, sums[below]});
  assign below_code = 8'd255 - {below, 5'b00000};

  always_comb begin
    remainder = {1'b0, offset};
    fraction  = '0;
    for (int b = 4; b >= 0; b--) begin
      remainder = {remainder[7:0], 1'b0};
      if (remainder >= {1'b0, span}) begin
        remainder   = remainder - {1'b0, span};
        fraction[b] = 1'b1;
      end
    end
  end

  // EXTRAPOLATION WITH K
  // Past the last point, or with no points after a warm start, the code moves by
  // (target - base) / (8 K) = (target - base) 2^15 / GAIN in 8.8. Where K was measured on a
  // flat part of the band this can run past an end code that still reaches the ratio, so the
  // code is held to the end instead, and seq's pinned test starts a search if it does not.
  logic signed [9:0]  distance;
  logic signed [16:0] base;
  logic signed [31:0] product;
  logic signed [17:0] extrapolated;

  always_comb begin
    if (recorded == 4'd0) begin
      base     = $signed({1'b0, integrator_high});
      distance = $signed({1'b0, target}) - $signed({2'b0, ratio_before, 3'b000});
    end else begin
      base     = $signed({1'b0, below_code, 8'h00});
      distance = $signed({1'b0, target}) - $signed({2'b0, sums[below]});
    end
  end

  assign product      = 32'(distance) * $signed({11'b0, reciprocal});
  assign extrapolated = 18'(base) - 18'(product >>> 9);

  // RESULT
  logic signed [17:0] rounded;

  assign rounded = (extrapolated + 18'sd128) >>> 8;

  always_comb begin
    feed_outside = 1'b0;
    feed_code    = below_code;
    if (under_first) begin
      feed_outside = 1'b1;
    end else if (bracketed) begin
      feed_code = (span == 8'd0) ? below_code - 8'd32 : below_code - {3'b000, fraction};
      if (feed_code < floor) feed_outside = 1'b1;
    end else if (rounded > 18'sd255) begin
      feed_code = 8'd255;
    end else if (rounded < $signed({10'b0, floor})) begin
      feed_code = floor;
    end else begin
      feed_code = rounded[7:0];
    end
  end

endmodule
