// Loss-of-reference monitor clocked by the ring's g[4].
module refmon (
  input  logic ref_clk,
  input  logic reset_n,        // reference-domain reset, released by the synchronizer
  input  logic rst_n,          // chip reset, asynchronous
  input  logic g4,
  output logic lor             // retimed to ref_clk
);

  // REFERENCE COUNT
  logic [2:0] reference_gray;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) reference_gray <= '0;
    else          reference_gray <= reference_gray ^ gray_step(reference_gray);
  end

  function automatic logic [2:0] gray_step(input logic [2:0] value);
    // Flips the one bit that moves a 3-bit Gray count on by one.
    if (^value == 1'b0)        return 3'b001;
    else if (value[0] == 1'b1) return 3'b010;
    else                       return 3'b100;
  endfunction

  // RING-SIDE SAMPLING
  // g[4] rises every 32 ring edges, 2 to 4 reference cycles, so the count moves between
  // samples and never wraps. The reset is asynchronous because g[4] stops with the ring.
  logic [2:0] sample1, sample2, previous;
  logic [2:0] unchanged;
  logic       lost;

  always_ff @(posedge g4 or negedge rst_n) begin
    if (!rst_n) begin
      sample1   <= '0;
      sample2   <= '0;
      previous  <= '0;
      unchanged <= '0;
      lost      <= 1'b0;
    end else begin
      sample1  <= reference_gray;
      sample2  <= sample1;
      previous <= sample2;
      if (sample2 != previous) begin
        unchanged <= '0;
        lost      <= 1'b0;
      end else if (unchanged != 3'd4) begin
        unchanged <= unchanged + 3'd1;
        lost      <= (unchanged == 3'd3);
      end
    end
  end

  // RETIMER
  logic [1:0] lost_sync;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) lost_sync <= '0;
    else          lost_sync <= {lost_sync[0], lost};
  end

  assign lor = lost_sync[1];

endmodule
