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
  logic              update, load, clear, restart, narrow, phase_drop, lock_wait, pause_quiet;
  logic [7:0]        load_code, preset;
  logic              set_code;
  logic [7:0]        set_value, floor;
  logic              gains_ready;
  logic signed [7:0] e_next;
  logic [15:0]       integrator_high;
  logic [20:0]       reciprocal;
  logic              lol_event, go_narrow, steady, settled;
  logic              freeze_start, refire, freeze_hold, freeze, disarmed, surge_restore, saved_kept;
  logic              snapshot, narrow_last;
  logic [2:0]        snapshot_slot;
  logic [2:0]        restore_slot;
  logic              lor, stale, cal_fail, range_event;
  logic              gain_write;
  logic [7:0]        gain_value;
  logic              point_write, points_clear;
  logic [2:0]        point_index;
  logic [7:0]        point_sum;
  logic [7:0]        feed_code;
  logic              feed_outside;

  // A warm start loads the software's code, a finished search its own.
  assign preset = warm_taken ? code_preset : load_code;

  sync2 u_sync2 (
    .clk   (ref_clk),
    .rst_n (reset_n),
    .g     (g),
    .count (count)
  );

  refmon u_refmon (
    .ref_clk (ref_clk),
    .reset_n (reset_n),
    .rst_n   (rst_n),
    .g0      (g[0]),
    .ratio   (ratio),
    .lor     (lor),
    .stale   (stale)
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
    .gain_write   (gain_write),
    .gain_value   (gain_value),
    .freeze_max   (freeze_max),
    .lock         (lock),
    .lol_event    (lol_event),
    .lor          (lor),
    .cal_fail     (cal_fail),
    .droop_event  (freeze_start),
    .range_event  (range_event),
    .state        (state),
    .narrow       (narrow),
    .freeze       (freeze),
    .disarmed     (disarmed),
    .saved_kept   (saved_kept),
    .band         (band),
    .code         (code)
  );

  seq #(.BIAS_CYCLES(BIAS_CYCLES)) u_seq (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .warm_request (warm_request),
    .mode         (mode),
    .ratio        (ratio),
    .ratio_write  (ratio_write),
    .band_preset  (band_preset),
    .gains_ready  (gains_ready),
    .lol_event    (lol_event),
    .go_narrow    (go_narrow),
    .steady       (steady),
    .lock         (lock),
    .lor          (lor),
    .stale        (stale),
    .count        (count),
    .code         (code),
    .e_next       (e_next),
    .feed_code    (feed_code),
    .feed_outside (feed_outside),
    .state        (state),
    .band         (band),
    .sel_req      (sel_req),
    .start        (start),
    .cnt_rst      (cnt_rst),
    .warm_taken   (warm_taken),
    .update       (update),
    .load         (load),
    .load_code    (load_code),
    .set_code     (set_code),
    .set_value    (set_value),
    .clear        (clear),
    .phase_drop   (phase_drop),
    .lock_wait    (lock_wait),
    .pause_quiet  (pause_quiet),
    .restart      (restart),
    .narrow       (narrow),
    .floor        (floor),
    .cal_fail     (cal_fail),
    .gain_write   (gain_write),
    .gain_value   (gain_value),
    .point_write  (point_write),
    .point_index  (point_index),
    .point_sum    (point_sum),
    .points_clear (points_clear),
    .range_event  (range_event)
  );

  feed u_feed (
    .clk             (ref_clk),
    .rst_n           (reset_n),
    .point_write     (point_write),
    .point_index     (point_index),
    .point_sum       (point_sum),
    .points_clear    (points_clear),
    .ratio           (ratio),
    .fed             (state == S_FEED),
    .integrator_high (integrator_high),
    .reciprocal      (reciprocal),
    .floor           (floor),
    .feed_code       (feed_code),
    .feed_outside    (feed_outside)
  );

  pi u_pi (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .gain          (gain),
    .ratio         (ratio),
    .count         (count),
    .update        (update),
    .narrow        (narrow),
    .lock          (lock),
    .settled       (settled),
    .load          (load),
    .preset        (preset),
    .set_code      (set_code),
    .set_value     (set_value),
    .floor         (floor),
    .clear         (clear),
    .phase_drop    (phase_drop),
    .pause_quiet   (pause_quiet),
    .freeze_start  (freeze_start),
    .refire        (refire),
    .freeze_hold   (freeze_hold),
    .surge_restore (surge_restore),
    .snapshot      (snapshot),
    .snapshot_slot (snapshot_slot),
    .restore_slot  (restore_slot),
    .e_next        (e_next),
    .code          (code),
    .narrow_last   (narrow_last),
    .integrator_high (integrator_high),
    .reciprocal    (reciprocal),
    .gains_ready   (gains_ready)
  );

  lockdet u_lockdet (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .update        (update),
    .restart       (restart),
    .narrow        (narrow),
    .narrow_last   (narrow_last),
    .ratio         (ratio),
    .coarse        (gain[7]),
    .count         (count),
    .e_next        (e_next),
    .freeze_max    (freeze_max),
    .lock_wait     (lock_wait),
    .phase_drop    (phase_drop),
    .lock          (lock),
    .lol_event     (lol_event),
    .go_narrow     (go_narrow),
    .steady        (steady),
    .settled       (settled),
    .freeze_start  (freeze_start),
    .refire        (refire),
    .freeze_hold   (freeze_hold),
    .surge_restore (surge_restore),
    .freeze        (freeze),
    .disarmed      (disarmed),
    .saved_kept    (saved_kept),
    .snapshot      (snapshot),
    .snapshot_slot (snapshot_slot),
    .restore_slot  (restore_slot)
  );

endmodule
