// Loss-of-reference monitor clocked by the ring's g[0].
module refmon (
  input  logic ref_clk,
  input  logic reset_n,        // reference-domain reset, released by the synchronizer
  input  logic rst_n,          // chip reset, asynchronous
  input  logic g0,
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
  // g[0] rises every 4 ring edges, a quarter to half a reference period in lock, so the count
  // moves by 0 or 1 between samples. The flag is set after UNCHANGED samples in a row without a
  // move. Thirteen equal samples span 48 ring edges, which only a ring above 48 counts a cycle
  // fits into one reference period (the fastest band reaches 44). With the two sampling flops
  // the flag comes within 60 ring edges of the last reference edge, 7.5 periods at N = 8. The
  // reset is asynchronous because g[0] stops with the ring.
  localparam logic [3:0] UNCHANGED = 4'd12;

  logic [2:0] sample1, sample2, previous;
  logic [3:0] unchanged;
  logic       lost;

  always_ff @(posedge g0 or negedge rst_n) begin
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
      end else if (unchanged != UNCHANGED) begin
        unchanged <= unchanged + 4'd1;
        lost      <= (unchanged == UNCHANGED - 4'd1);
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
