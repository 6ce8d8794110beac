// CLOCK, LOGIC AND RING
logic       ref_clk = 1'b0;
// rst_n starts unknown and falls at 1 ns. The ring-clocked flops of refmon see no clock in
// reset, so only this edge clears them, as the level does in silicon.
logic       rst_n;
initial #1 rst_n = 1'b0;
logic [4:0] g;
logic       reg_we = 1'b0;
logic [3:0] reg_addr = 4'h0;
logic [7:0] reg_wdata = 8'h00;
logic [7:0] reg_rdata;
logic [7:0] code;
logic [2:0] sel_req;
logic       start, cnt_rst, lock;

// The reference can be stopped, low, to test loss of reference.
logic ref_running = 1'b1;

always #10 ref_clk = ref_running ? ~ref_clk : 1'b0;

aclk_logic dut (
  .ref_clk(ref_clk), .rst_n(rst_n), .g(g),
  .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
  .code(code), .sel_req(sel_req), .start(start), .cnt_rst(cnt_rst), .lock(lock)
);

ring_model ring (.code(code), .sel_req(sel_req), .start(start), .cnt_rst(cnt_rst), .g(g));

// RECORD
// Index is the rising edge of ref_clk, counted from 1. Values are those the edge stored.
localparam int EDGES = 60000;

integer      edge_count = 0;
integer      warm_edge = 0;
integer      reset_edge = 0;
real         phase_at [EDGES];
logic [3:0]  state_at [EDGES];
logic        lock_at [EDGES];
logic        narrow_at [EDGES];
logic        freeze_at [EDGES];
logic        disarmed_at [EDGES];
logic        freeze_start_at [EDGES];
logic        refire_at [EDGES];
logic        surge_at [EDGES];
logic        update_at [EDGES];
integer      e_at [EDGES];
logic [4:0]  count_at [EDGES];
logic [7:0]  code_at [EDGES];
logic [23:0] integrator_at [EDGES];
logic [2:0]  sel_at [EDGES];
logic        start_at [EDGES];
logic [4:0]  count_pending;
logic        freeze_start_pending;
logic        refire_pending;
logic        surge_pending;
logic        update_pending;

always @(negedge ref_clk) begin
  count_pending = dut.count;
  freeze_start_pending = dut.freeze_start;
  refire_pending = dut.refire;
  surge_pending = dut.surge_restore;
  update_pending = dut.update;
end

// Cycle 0 is the edge before the sequencer takes the warm start.
always @(posedge ref_clk) begin
  if (dut.warm_taken) warm_edge = edge_count;
  edge_count = edge_count + 1;
  if (edge_count < EDGES) phase_at[edge_count] = ring.phase;
  ring.new_noise();
  #1;
  if (edge_count < EDGES) begin
    state_at[edge_count]        = dut.state;
    lock_at[edge_count]         = lock;
    narrow_at[edge_count]       = dut.narrow;
    freeze_at[edge_count]       = dut.freeze;
    disarmed_at[edge_count]     = dut.disarmed;
    freeze_start_at[edge_count] = freeze_start_pending;
    refire_at[edge_count]       = refire_pending;
    surge_at[edge_count]        = surge_pending;
    update_at[edge_count]       = update_pending;
    e_at[edge_count]            = dut.u_pi.e;
    count_at[edge_count]        = count_pending;
    code_at[edge_count]         = code;
    integrator_at[edge_count]   = dut.u_pi.integrator;
    sel_at[edge_count]          = sel_req;
    start_at[edge_count]        = start;
  end
end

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

task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
  @(negedge ref_clk);
  reg_addr = address;
  @(posedge ref_clk);
  #2;
  data = reg_rdata;
endtask

task automatic wait_edges(input integer count);
  repeat (count) @(posedge ref_clk);
  #2;
endtask

task automatic reset_logic();
  reset_edge = edge_count + 1;
  rst_n = 1'b0;
  wait_edges(3);
  @(negedge ref_clk);
  rst_n = 1'b1;
  wait_edges(4);
endtask

// Presets and the warm start during BIAS, so it is taken as BIAS ends.
task automatic warm_start(input integer ratio, input integer band, input integer preset, input integer gain);
  write_reg(aclk_pkg::ADDR_RATIO, 8'(ratio));
  write_reg(aclk_pkg::ADDR_BAND, 8'(band));
  write_reg(aclk_pkg::ADDR_CODE, 8'(preset));
  write_reg(aclk_pkg::ADDR_GAIN, 8'(gain));
  write_reg(aclk_pkg::ADDR_CTRL, 8'h04);
  while (dut.state == aclk_pkg::S_BIAS || dut.state == aclk_pkg::S_RESET) wait_edges(1);
  wait_edges(1);
endtask

// CHECKS
integer failures = 0;

task automatic check(input logic condition, input string name);
  if (condition) $display("  pass  %s", name);
  else begin
    $display("  FAIL  %s", name);
    failures = failures + 1;
  end
endtask

function automatic integer cycle_edge(input integer cycle);
  return warm_edge + cycle;
endfunction

// Mean relative frequency error over cycles from to to, from the ring phase. Cycle c
// runs from its own reference edge to the next.
function automatic real frequency_error(input integer from, input integer to, input real ratio);
  return (phase_at[cycle_edge(to + 1)] - phase_at[cycle_edge(from)]) / (ratio * real'(to - from + 1)) - 1.0;
endfunction
