// Reference-domain logic of the adaptive clock.
module aclk_logic
  import aclk_pkg::*;
#(
  parameter int BIAS_CYCLES = 32        // reference cycles for the bias to start
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [4:0] g,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [7:0] code,
  output logic [2:0] sel_req,
  output logic       start,
  output logic       cnt_rst,
  output logic       lock
);

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // NETS
  logic [4:0]        count;
  logic [4:0]        ratio;
  logic              ratio_write;
  logic [1:0]        mode;
  logic              warm_request, warm_taken;
  logic [1:0]        band_preset, band;
  logic [7:0]        code_preset, gain, freeze_max;
  state_t            state;
  logic              update, load, clear, restart, narrow;
  logic              gains_ready;
  logic signed [7:0] e_next;
  logic              lol_event, go_narrow;
  logic              freeze_start, freeze_hold, freeze, disarmed;
  logic [4:0]        window;

  sync2 u_sync2 (
    .clk   (ref_clk),
    .rst_n (reset_n),
    .g     (g),
    .count (count)
  );

  regs u_regs (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .reg_we       (reg_we),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .ratio        (ratio),
    .ratio_write  (ratio_write),
    .mode         (mode),
    .warm_request (warm_request),
    .warm_taken   (warm_taken),
    .band_preset  (band_preset),
    .code_preset  (code_preset),
    .gain         (gain),
    .freeze_max   (freeze_max),
    .lock         (lock),
    .lol_event    (lol_event),
    .lor          (1'b0),           // refmon is not built yet
    .cal_fail     (1'b0),           // set by the band and DAC searches, not built yet
    .droop_event  (freeze_start),
    .state        (state),
    .narrow       (narrow),
    .freeze       (freeze),
    .disarmed     (disarmed),
    .band         (band),
    .code         (code)
  );

  seq #(.BIAS_CYCLES(BIAS_CYCLES)) u_seq (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .warm_request (warm_request),
    .mode         (mode),
    .ratio_write  (ratio_write),
    .band_preset  (band_preset),
    .gains_ready  (gains_ready),
    .lol_event    (lol_event),
    .go_narrow    (go_narrow),
    .state        (state),
    .band         (band),
    .sel_req      (sel_req),
    .start        (start),
    .cnt_rst      (cnt_rst),
    .warm_taken   (warm_taken),
    .update       (update),
    .load         (load),
    .clear        (clear),
    .restart      (restart),
    .narrow       (narrow)
  );

  pi u_pi (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .gain         (gain),
    .ratio        (ratio),
    .count        (count),
    .update       (update),
    .narrow       (narrow),
    .load         (load),
    .preset       (code_preset),
    .clear        (clear),
    .freeze_start (freeze_start),
    .freeze_hold  (freeze_hold),
    .window       (window),
    .e_next       (e_next),
    .code         (code),
    .gains_ready  (gains_ready)
  );

  lockdet u_lockdet (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .update       (update),
    .restart      (restart),
    .narrow       (narrow),
    .ratio        (ratio),
    .count        (count),
    .e_next       (e_next),
    .freeze_max   (freeze_max),
    .lock         (lock),
    .lol_event    (lol_event),
    .go_narrow    (go_narrow),
    .freeze_start (freeze_start),
    .freeze_hold  (freeze_hold),
    .freeze       (freeze),
    .disarmed     (disarmed),
    .window       (window)
  );

endmodule
