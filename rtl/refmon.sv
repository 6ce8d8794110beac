// Loss-of-reference monitor clocked by the ring's g[0].
module refmon (
  input  logic ref_clk,
  input  logic reset_n,        // reference-domain reset, released by the synchronizer
  input  logic rst_n,          // chip reset, asynchronous
  input  logic g0,
  input  logic [4:0] ratio,
  output logic lor,            // retimed to ref_clk
  output logic stale           // the reference window now closing spans over 1.5 N ring edges, retimed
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
  logic [3:0] unchanged, unchanged_next;
  logic       lost;

  // SHORT GAPS
  // A gap of a few reference edges is too short for the loss flag, and its count can alias into
  // the plausible range (48 ring edges read 16 at N = 12). The stale flag is set once the
  // samples have stayed equal over ceil(1.5 N / 4) comparisons, which no window of 1.5 N ring
  // edges or less gives, and well before the return of every gap whose count would read
  // plausible. ratio is used here without retiming. It changes only in FEED or with the loop
  // held, at least three reference edges before the sequencer reads stale again in ACQUIRE or
  // LOCKED, and stale_ring goes through two ref_clk flops in any case. Retiming flops would run
  // at the g[0] rate for a value that seldom moves.
  logic [3:0] stale_limit;
  logic       stale_ring;

  assign stale_limit    = 4'((7'd3 * {2'b0, ratio} + 7'd7) >> 3);
  assign unchanged_next = (unchanged == UNCHANGED) ? unchanged : unchanged + 4'd1;

  always_ff @(posedge g0 or negedge rst_n) begin
    if (!rst_n) begin
      sample1    <= '0;
      sample2    <= '0;
      previous   <= '0;
      unchanged  <= '0;
      lost       <= 1'b0;
      stale_ring <= 1'b0;
    end else begin
      sample1    <= reference_gray;
      sample2    <= sample1;
      previous   <= sample2;
      if (sample2 != previous) begin
        unchanged  <= '0;
        lost       <= 1'b0;
        stale_ring <= 1'b0;
      end else begin
        unchanged  <= unchanged_next;
        lost       <= (unchanged_next == UNCHANGED);
        stale_ring <= (unchanged_next >= stale_limit);
      end
    end
  end

  // RETIMER
  logic [1:0] lost_sync, stale_sync;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      lost_sync  <= '0;
      stale_sync <= '0;
    end else begin
      lost_sync  <= {lost_sync[0], lost};
      stale_sync <= {stale_sync[0], stale_ring};
    end
  end

  assign lor   = lost_sync[1];
  assign stale = stale_sync[1];

endmodule
