// Start-up sequencer, warm start and modes.
module seq
  import aclk_pkg::*;
#(
  parameter int BIAS_CYCLES = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       warm_request,
  input  logic [1:0] mode,
  input  logic       ratio_write,     // accepted RATIO write on this edge
  input  logic [1:0] band_preset,
  input  logic       gains_ready,
  input  logic       lol_event,
  input  logic       go_narrow,
  output state_t     state,
  output logic [1:0] band,
  output logic [2:0] sel_req,
  output logic       start,
  output logic       cnt_rst,
  output logic       warm_taken,
  output logic       update,
  output logic       load,
  output logic       clear,
  output logic       restart,
  output logic       narrow
);

  state_t     state_next;
  localparam int BIAS_WIDTH = $clog2(BIAS_CYCLES + 1);

  logic [BIAS_WIDTH-1:0] bias_count;
  logic       discard_count;
  logic       warm_allowed;
  logic [1:0] band_next;

  logic bias_done;

  assign bias_done    = (state == S_BIAS) && (bias_count >= BIAS_WIDTH'(BIAS_CYCLES - 1));
  // A warm start written during BIAS waits for the bias and is taken as BIAS ends.
  assign warm_allowed = bias_done || (state == S_BAND) || (state == S_DAC) || (state == S_GAIN)
                     || (state == S_ACQUIRE) || (state == S_LOCKED)
                     || (state == S_HOLD) || (state == S_STOPPED);
  assign warm_taken   = warm_request && warm_allowed;
  assign load         = warm_taken;
  assign band_next    = warm_taken ? band_preset : band;

  // NEXT STATE
  always_comb begin
    state_next = state;
    if (warm_taken) begin
      state_next = S_RING_STOP;
    end else begin
      case (state)
        S_RESET: state_next = S_BIAS;

        S_BIAS: if (bias_done) state_next = S_BAND;

        // The band, DAC and gain searches of a cold start are not built yet, so a
        // cold start waits in BAND until a warm start is written.
        S_BAND, S_DAC, S_GAIN: state_next = state;

        S_RING_STOP: state_next = S_RING_START;

        S_RING_START: state_next = S_DISCARD;

        S_DISCARD: begin
          if (mode == MODE_STOP)
            state_next = S_STOPPED;
          else if (mode == MODE_HOLD)
            state_next = S_HOLD;
          else if (discard_count && gains_ready)
            state_next = S_ACQUIRE;
        end

        S_ACQUIRE: begin
          if (mode == MODE_STOP)      state_next = S_STOPPED;
          else if (mode == MODE_HOLD) state_next = S_HOLD;
          else if (ratio_write)       state_next = S_DISCARD;
          else if (go_narrow)         state_next = S_LOCKED;
        end

        S_LOCKED: begin
          if (mode == MODE_STOP)      state_next = S_STOPPED;
          else if (mode == MODE_HOLD) state_next = S_HOLD;
          else if (ratio_write)       state_next = S_DISCARD;
          else if (lol_event)         state_next = S_ACQUIRE;
        end

        S_HOLD: begin
          if (mode == MODE_STOP)     state_next = S_STOPPED;
          else if (mode == MODE_RUN) state_next = S_DISCARD;
        end

        S_STOPPED: if (mode != MODE_STOP) state_next = S_RING_START;

        default: state_next = S_RESET;
      endcase
    end
  end

  // STATE AND RING CONTROLS
  // sel_req and start come straight from flops because they reach the select
  // flops of a running ring, where a decoding glitch could load a wrong band.
  logic ring_selected;

  assign ring_selected = (state_next == S_RING_START) || (state_next == S_DISCARD)
                      || (state_next == S_ACQUIRE) || (state_next == S_LOCKED)
                      || (state_next == S_HOLD);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= S_RESET;
      band          <= 2'd0;
      bias_count    <= '0;
      discard_count <= 1'b0;
      sel_req       <= 3'b000;
      start         <= 1'b0;
      cnt_rst       <= 1'b1;
    end else begin
      state         <= state_next;
      band          <= band_next;
      bias_count    <= (state == S_BIAS) ? bias_count + 1'b1 : '0;
      discard_count <= (state == S_DISCARD) && (state_next == S_DISCARD);
      sel_req       <= ring_selected ? (3'b001 << band_next) : 3'b000;
      start         <= (state_next == S_RING_START);
      cnt_rst       <= (state_next == S_RESET);
    end
  end

  // LOOP CONTROLS
  assign update  = (state == S_ACQUIRE) || (state == S_LOCKED);
  assign narrow  = (state == S_LOCKED);
  assign clear   = (state == S_DISCARD);
  assign restart = !update;

endmodule
