// Retimes the ring's Gray count into the reference domain and counts ring edges per cycle.
module sync2 (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] g,
  output logic [4:0] count       // edges in the window that closed two reference edges ago
);

  logic [4:0] stage1;
  logic [4:0] stage2;
  logic [4:0] previous;
  logic [4:0] binary;

  // RETIMER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1   <= '0;
      stage2   <= '0;
      previous <= '0;
    end else begin
      stage1   <= g;
      stage2   <= stage1;
      previous <= binary;
    end
  end

  // GRAY TO BINARY
  always_comb begin
    for (int i = 0; i < 5; i++)
      binary[i] = ^(stage2 >> i);
  end

  // Modulo 32, so a ring above 31 edges a cycle aliases.
  assign count = binary - previous;

endmodule
