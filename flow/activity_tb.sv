// Locked loop at N = 16 with one droop, dumped for the power analysis of the routed logic.
module activity_tb;

  localparam integer RATIO = 16;
  localparam integer GAIN = 61;
  localparam integer SETTLED_CYCLES = 100;  // after the lock flag, past the narrow gear's start
  localparam integer WINDOW_CYCLES = 1000;
  localparam integer DROOP_CYCLE = 200;     // into the window
  localparam integer DROOP_LENGTH = 24;
  localparam real    DROOP_PCT = 5.0;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic [4:0] g;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'h0;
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

  ring_model ring (.code(code), .sel_req(sel_req), .start(start), .cnt_rst(cnt_rst), .g(g));

  // HOST
  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(posedge ref_clk);
    #2;
    reg_we = 1'b0;
  endtask

  task automatic wait_edges(input integer count);
    repeat (count) @(posedge ref_clk);
    #2;
  endtask

  // RUN
  string  dump_path;
  integer lock_edges = 0;
  integer code_moves = 0;
  integer waited = 0;
  logic [7:0] last_code;

  initial begin
    if (!$value$plusargs("vcd=%s", dump_path)) dump_path = "activity.vcd";

    // The ring-clocked flops of refmon see no clock in reset, so only a falling edge clears them.
    #1 rst_n = 1'b0;
    ring.restart();
    ring.gain = real'(GAIN) / 1024.0;
    ring.code_zero = 128.0;
    ring.ratio = real'(RATIO);
    // A fractional target code, so the lock dithers between two codes.
    ring.offset = -ring.gain * 0.4 / real'(RATIO);
    wait_edges(3);
    @(negedge ref_clk);
    rst_n = 1'b1;
    wait_edges(4);

    write_reg(4'h2, 8'(RATIO));
    write_reg(4'h3, 8'd0);
    write_reg(4'h4, 8'd128);
    write_reg(4'h5, 8'(GAIN));
    write_reg(4'h1, 8'h04);

    while (lock !== 1'b1 && waited < 2000) begin
      wait_edges(1);
      waited = waited + 1;
    end
    if (lock !== 1'b1) begin
      $display("activity: no lock within 2000 reference cycles");
      $fatal(1);
    end
    wait_edges(SETTLED_CYCLES);

    // WINDOW
    $dumpfile(dump_path);
    $dumpvars(0, dut);
    last_code = code;
    for (integer cycle = 0; cycle < WINDOW_CYCLES; cycle++) begin
      if (cycle == DROOP_CYCLE) #8 ring.droop = -DROOP_PCT / 100.0;
      if (cycle == DROOP_CYCLE + DROOP_LENGTH) #8 ring.droop = 0.0;
      wait_edges(1);
      if (lock === 1'b1) lock_edges = lock_edges + 1;
      if (code !== last_code) code_moves = code_moves + 1;
      last_code = code;
    end
    $dumpflush;

    $display("activity: lock after %0d cycles, window of %0d cycles with lock held on %0d, %0d code moves",
             waited, WINDOW_CYCLES, lock_edges, code_moves);
    if (lock_edges != WINDOW_CYCLES) begin
      $display("activity: the lock flag dropped in the window");
      $fatal(1);
    end
    $finish;
  end

endmodule
