// Counts the outputs and register bits of the logic that are still unknown after reset.
`timescale 1ns / 1ps

module reset_tb;

  import aclk_pkg::*;

  logic       ref_clk = 1'b0;
  // rst_n starts unknown and falls at 1 ns. The ring-clocked flops of refmon see no clock in
  // reset, so only this edge clears them, as the level does in silicon.
  logic       rst_n;
  initial #1 rst_n = 1'b0;
  logic [4:0] g = 5'b00000;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = ADDR_ID;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic [7:0] code;
  logic [2:0] sel_req;
  logic       start, cnt_rst, lock;

  always #10 ref_clk = ~ref_clk;

  aclk_logic dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .g(g),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .code(code), .sel_req(sel_req), .start(start), .cnt_rst(cnt_rst), .lock(lock)
  );

  function automatic integer unknown_bits(input logic [21:0] value, input integer width);
    unknown_bits = 0;
    for (integer i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) unknown_bits = unknown_bits + 1;
  endfunction

  integer unknown = 0;
  integer in_reset, after_release, in_registers;

  initial begin
    // RESET HELD
    repeat (3) @(posedge ref_clk);
    #2;
    in_reset = unknown_bits({code, sel_req, start, cnt_rst, lock, reg_rdata}, 22);

    // RELEASED
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #2;
    after_release = unknown_bits({code, sel_req, start, cnt_rst, lock, reg_rdata}, 22);

    // EVERY ADDRESS
    in_registers = 0;
    for (integer address = 0; address < 16; address++) begin
      @(negedge ref_clk);
      reg_addr = 4'(address);
      @(posedge ref_clk);
      #2;
      in_registers = in_registers + unknown_bits({14'b0, reg_rdata}, 8);
    end

    unknown = in_reset + after_release + in_registers;
    $display("unknown bits: %0d in reset, %0d after release, %0d in register reads", in_reset, after_release,
             in_registers);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
