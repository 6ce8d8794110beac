// Clock gate with its enable latched while the clock is low.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk && enable_latched;
`endif

endmodule
