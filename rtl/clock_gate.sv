// Clock gate with its enable latched while the clock is low.
module clock_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic gated_clk
);

  // The gate stays open while the reset is asserted, so the registers behind it take their
  // reset values on the clock in the simulators, which start every register at 0 and give
  // no reset edge.
  logic open;

  assign open = enable || !rst_n;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_cell (
    .CLK  (clk),
    .GATE (open),
    .GCLK (gated_clk)
  );
`else
  logic open_latched;

  always_latch
    if (!clk) open_latched = open;

  assign gated_clk = clk && open_latched;
`endif

endmodule
