// Start-up sequencer with the band, DAC and gain searches, warm start, modes and relock.
module seq
  import aclk_pkg::*;
#(
  parameter int BIAS_CYCLES = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       warm_request,
  input  logic [1:0] mode,
  input  logic [4:0] ratio,
  input  logic       ratio_write,     // accepted RATIO write on this edge
  input  logic [1:0] band_preset,
  input  logic       gains_ready,
  input  logic       lol_event,
  input  logic       go_narrow,
  input  logic       steady,          // 16-cycle count at 16 N +/- 1
  input  logic       lock,
  input  logic       lor,             // loss of reference, retimed
  input  logic       stale,           // the count now due spans a short reference gap
  input  logic [4:0] count,
  input  logic [7:0] code,
  input  logic signed [7:0] e_next,
  input  logic [7:0] feed_code,
  input  logic       feed_outside,    // the new ratio lies outside the band's usable codes
  output state_t     state,
  output logic [1:0] band,
  output logic [2:0] sel_req,
  output logic       start,
  output logic       cnt_rst,
  output logic       warm_taken,
  output logic       update,
  output logic       load,
  output logic [7:0] load_code,
  output logic       set_code,
  output logic [7:0] set_value,
  output logic       clear,
  output logic       phase_drop,      // e into the code, the count having settled at N
  output logic       lock_wait,       // lock flag held off until the walk ends
  output logic       pause_quiet,     // first count of e' at the narrow Kp after a reference loss in lock
  output logic       restart,
  output logic       narrow,
  output logic [7:0] floor,
  output logic       cal_fail,
  output logic       gain_write,
  output logic [7:0] gain_value,
  output logic       point_write,
  output logic [2:0] point_index,
  output logic [7:0] point_sum,
  output logic       points_clear,
  output logic       range_event
);

  localparam int BIAS_WIDTH = $clog2(BIAS_CYCLES + 1);

  logic shared_clk;

  // BAND STEPS
  localparam logic [1:0] STEP_STOP    = 2'd0;
  localparam logic [1:0] STEP_START   = 2'd1;
  localparam logic [1:0] STEP_MEASURE = 2'd2;

  state_t                state_next;
  logic [BIAS_WIDTH-1:0] bias_count;
  logic                  bias_done;
  logic                  discard_count;
  logic                  warm_allowed;
  logic [1:0]            band_next;
  logic [1:0]            step, step_next;

  // SEARCH REGISTERS
  logic [6:0]         timer;                // edges left in the trial, settling included
  logic signed [11:0] total;                // count total of the trial
  logic [7:0]         trial_code;
  logic [5:0]         trial_step;           // codes moved to reach the trial, 32 in the coarse walk
  logic [3:0]         points;               // coarse points recorded
  logic [7:0]         slow_sum;             // total at the fastest code known to be slow
  logic [7:0]         lowest_plausible;
  logic               alias_seen;
  logic [7:0]         best_code;
  logic               gain_second;
  logic [1:0]         gain_tries;           // gain measurements rejected so far
  logic [7:0]         chord_span;           // 8-cycle count gained over the coarse step that reached N
  logic               chord_valid;
  logic [7:0]         block_sum, block_previous;
  logic               block_first;
  logic               unsteady;             // two 8-cycle blocks of one gain count differ by more than 2
  logic [7:0]         block_next;
  logic               block_end, block_jump;
  logic [11:0]        gain_sum;             // both gain counts added
  logic               gain_centred;         // the gain codes lie 16 either side of the DAC result
  logic [10:0]        chord_gain;
  logic               gain_ok, gain_retry;
  logic               lost_in_search;
  logic               suspect;              // one implausible count since the last good one
  logic               ratio_pending;        // RATIO written where no feed could follow at once
  logic               count_skip;           // a count of a short gap in lock, dropped with the loop held
  logic [1:0]         skip_run;             // counts dropped in a row

  logic               measuring, accumulate, trial_done;
  logic [6:0]         trial_length;
  logic signed [11:0] total_next;
  logic [7:0]         sum8;
  logic [8:0]         target8;              // 8 N
  logic               band_slow_enough, reached, aliased;
  logic               trial_load;           // a new trial starts on this edge
  logic [7:0]         next_trial_code;
  logic [5:0]         next_trial_step;
  logic               search_start;         // a band search starts on this edge
  logic               implausible;
  logic               pinned;               // code held at an end with a large error

  assign bias_done    = (state == S_BIAS) && (bias_count >= BIAS_WIDTH'(BIAS_CYCLES - 1));
  // A warm start written during BIAS waits for the bias and is taken as BIAS ends.
  assign warm_allowed = bias_done || (state == S_BAND) || (state == S_DAC) || (state == S_GAIN)
                     || (state == S_ACQUIRE) || (state == S_LOCKED) || (state == S_HOLD)
                     || (state == S_STOPPED) || (state == S_FAIL) || (state == S_LOST)
                     || (state == S_FEED);
  assign warm_taken   = warm_request && warm_allowed;

  // TRIAL COUNT
  assign measuring    = ((state == S_BAND) && (step == STEP_MEASURE)) || (state == S_DAC) || (state == S_GAIN);
  assign trial_length = (state == S_GAIN) ? 7'(GAIN_CYCLES) : 7'(BAND_CYCLES);
  assign accumulate   = measuring && (timer <= trial_length) && !lor;
  assign trial_done   = accumulate && (timer == 7'd1);
  assign total_next   = total + $signed({7'b0, count});
  assign sum8         = total_next[7:0];
  assign target8      = {1'b0, ratio, 3'b000};

  // A band qualifies when its slowest code counts at most 0.9 N, 5 sum8 <= 36 N.
  assign band_slow_enough = ({3'b0, sum8} * 11'd5) <= ({6'b0, ratio} * 11'd36);

  // A faster code never counts less, so a total below the slow side's has aliased.
  assign aliased = (state == S_DAC) && (sum8 < slow_sum);
  assign reached = aliased || ({1'b0, sum8} >= target8);

  // LOOP PLAUSIBILITY
  // A count below N / 2 or above 3 N / 2 is a lost reference edge or an aliased counter.
  assign implausible = ({count, 1'b0} < {1'b0, ratio}) || ({1'b0, count, 1'b0} > ({2'b0, ratio} * 7'd3));

  // A code pinned at the floor or at 255 with |e| above 8 means a wrong band, a target out of
  // reach or an aliased count, and each of them needs a new search.
  assign pinned = ((code == floor) && (e_next > 8'sd8)) || ((code == 8'd255) && (e_next < -8'sd8));

  // DAC STEPS
  always_comb begin
    next_trial_code = trial_code;
    next_trial_step = trial_step;
    if (trial_step == 6'd32) begin
      if (!reached) begin
        next_trial_code = (trial_code < 8'd32) ? 8'd0 : trial_code - 8'd32;
      end else begin
        next_trial_step = 6'd16;
        next_trial_code = trial_code + 8'd16;
      end
    end else begin
      next_trial_step = trial_step >> 1;
      next_trial_code = reached ? trial_code + 8'(next_trial_step) : trial_code - 8'(next_trial_step);
    end
  end

  // GAIN CODES
  // Two codes 32 apart around the DAC result, kept inside the floor and 255.
  logic [7:0] dac_result, dac_floor;

  // The fast code is always 32 below the slow one.
  function automatic logic [7:0] gain_slow_code(input logic [7:0] center, input logic [7:0] lowest);
    if (center > 8'd239)             return 8'd255;
    else if (center < lowest + 8'd16) return lowest + 8'd32;
    else                             return center + 8'd16;
  endfunction

  logic [7:0] first_gain_code, second_gain_code;

  assign first_gain_code  = gain_slow_code(dac_result, dac_floor);
  assign second_gain_code = gain_slow_code(best_code, floor) - 8'd32;

  assign dac_floor = (alias_seen || aliased) ? ((!aliased && trial_code < lowest_plausible) ? trial_code
                                                                                            : lowest_plausible)
                                             : 8'd0;
  always_comb begin
    dac_result = (reached && aliased) ? trial_code + 8'd1 : trial_code;
    if (dac_result < dac_floor) dac_result = dac_floor;
  end

  // NEXT STATE
  always_comb begin
    state_next   = state;
    step_next    = step;
    band_next    = band;
    search_start = 1'b0;
    if (warm_taken) begin
      state_next = S_RING_STOP;
      band_next  = band_preset;
    end else begin
      case (state)
        S_RESET: state_next = S_BIAS;

        S_BIAS: if (bias_done) search_start = 1'b1;

        S_BAND: begin
          if (lor) state_next = S_LOST;
          else if (ratio_write) search_start = 1'b1;
          else begin
            case (step)
              STEP_STOP:  step_next = STEP_START;
              STEP_START: step_next = STEP_MEASURE;
              default: begin
                if (trial_done) begin
                  if (band_slow_enough || band == 2'd0) begin
                    if ({1'b0, sum8} >= target8) state_next = S_FAIL;
                    else                         state_next = S_DAC;
                  end else begin
                    band_next = band - 2'd1;
                    step_next = STEP_STOP;
                  end
                end
              end
            endcase
          end
        end

        S_DAC: begin
          if (lor) state_next = S_LOST;
          else if (ratio_write) search_start = 1'b1;
          else if (trial_done) begin
            if (trial_step == 6'd32 && !reached && trial_code == 8'd0) state_next = S_FAIL;
            else if (trial_step == 6'd1) state_next = S_GAIN;
          end
        end

        S_GAIN: begin
          if (lor) state_next = S_LOST;
          else if (ratio_write) search_start = 1'b1;
          else if (trial_done && gain_second) begin
            if (gain_ok)         state_next = S_DISCARD;
            else if (!gain_retry) state_next = S_FAIL;
          end
        end

        S_RING_STOP: state_next = S_RING_START;

        S_RING_START: state_next = S_DISCARD;

        S_DISCARD: begin
          if (lor)                    state_next = S_LOST;
          else if (mode == MODE_STOP) state_next = S_STOPPED;
          else if (mode == MODE_HOLD) state_next = S_HOLD;
          else if ((ratio_pending || ratio_write) && gains_ready) state_next = S_FEED;
          else if (discard_count && gains_ready) state_next = S_ACQUIRE;
        end

        S_ACQUIRE, S_LOCKED: begin
          if (mode == MODE_STOP)      state_next = S_STOPPED;
          else if (mode == MODE_HOLD) state_next = S_HOLD;
          else if (lor)               state_next = S_LOST;
          else if (ratio_write)       state_next = S_FEED;
          else if (count_skip)        state_next = state;
          else if (implausible || stale) begin
            if (suspect) search_start = 1'b1;
            else         state_next = S_DISCARD;
          end
          else if (pinned)            search_start = 1'b1;
          else if (state == S_ACQUIRE && go_narrow) state_next = S_LOCKED;
          else if (state == S_LOCKED && lol_event)  state_next = S_ACQUIRE;
        end

        S_FEED: begin
          if (feed_outside) search_start = 1'b1;
          else              state_next = S_DISCARD;
        end

        S_LOST: begin
          if (!lor) begin
            if (lost_in_search) search_start = 1'b1;
            else                state_next = S_DISCARD;
          end
        end

        S_FAIL: begin
          if (mode == MODE_STOP) state_next = S_STOPPED;
          else if (ratio_write)  search_start = 1'b1;
        end

        S_HOLD: begin
          if (mode == MODE_STOP)     state_next = S_STOPPED;
          else if (mode == MODE_RUN) state_next = S_DISCARD;
        end

        S_STOPPED: if (mode != MODE_STOP) state_next = S_RING_START;

        default: state_next = S_RESET;
      endcase
      if (search_start) begin
        state_next = S_BAND;
        step_next  = STEP_STOP;
        band_next  = 2'd2;
      end
    end
  end

  // TRIAL LOADS
  // A trial's code or start takes effect on the edge that loads it, and its count window
  // opens on the next edge.
  assign trial_load = ((state == S_BAND) && (state_next == S_BAND) && (step == STEP_STOP) && (step_next == STEP_START))
                   || ((state_next == S_DAC) && (state == S_BAND))
                   || ((state == S_DAC) && (state_next == S_DAC) && trial_done)
                   || ((state_next == S_GAIN) && (state == S_DAC))
                   || ((state == S_GAIN) && (state_next == S_GAIN) && trial_done);

  // CODE CONTROLS
  always_comb begin
    set_code  = 1'b0;
    set_value = trial_code;
    if (search_start) begin
      set_code  = 1'b1;
      set_value = 8'd255;
    end else if (state == S_BAND && state_next == S_DAC) begin
      set_code  = 1'b1;
      set_value = 8'd223;
    end else if (state == S_DAC && state_next == S_DAC && trial_done) begin
      set_code  = 1'b1;
      set_value = next_trial_code;
    end else if (state == S_DAC && state_next == S_GAIN) begin
      set_code  = 1'b1;
      set_value = first_gain_code;
    end else if (gain_retry) begin
      set_code  = 1'b1;
      set_value = gain_slow_code(best_code, floor);
    end else if (state == S_GAIN && state_next == S_GAIN && trial_done) begin
      set_code  = 1'b1;
      set_value = second_gain_code;
    end else if (state == S_GAIN && state_next == S_FAIL) begin
      set_code  = 1'b1;
      set_value = best_code;
    end else if (state == S_DAC && state_next == S_FAIL) begin
      set_code  = 1'b1;
      set_value = 8'd0;
    end
  end

  assign load      = warm_taken || (state == S_GAIN && state_next == S_DISCARD)
                  || (state == S_FEED && state_next == S_DISCARD);
  assign load_code = (state == S_GAIN) ? best_code : (state == S_FEED) ? feed_code : 8'd0;

  // SEARCH RESULTS
  logic signed [11:0] gain_total;
  logic [10:0]        gain_half;

  assign gain_total  = total_next;
  assign gain_half   = gain_total[11] ? 11'd0 : 11'((gain_total + 12'sd1) >>> 1);
  assign gain_write  = (state == S_GAIN) && (state_next == S_DISCARD);

  // GAIN CHECK
  // A droop during one of the two counts skews K (a 10 % droop over the second count at N = 16
  // read 10 against 64), so three tests follow each measurement.
  // - The result must lie within a factor of 2 of the chord of the coarse step that reached N,
  //   4 times its span in GAIN units. The chord's 8-cycle counts are good to 2 counts of span,
  //   so below a span of 8 only the lower bound applies.
  // - No two 8-cycle blocks of a count may differ by more than 2, which a droop that starts or
  //   ends inside the count does.
  // - With the codes centred on the DAC result, which counts N, the two counts must add up to
  //   128 N within 4.5 N. The search's 8-cycle resolution and the curvature leave at most about
  //   2.2 %, and 10 % over one count moves the sum by 5 %. A droop over exactly the first count
  //   passes the other two tests at 1.65 to 1.83 times K.
  // A failure measures again, and the third sets cal_fail.
  logic signed [12:0] sum_error;
  logic [7:0]         sum_limit;

  assign chord_gain = {1'b0, chord_span, 2'b00};
  assign sum_error  = $signed({1'b0, gain_sum + {7'b0, count}}) - $signed({1'b0, ratio, 7'b0});
  assign sum_limit  = 8'((9'd9 * {4'b0, ratio}) >> 1);
  assign gain_ok    = !unsteady && !block_jump
                   && (!chord_valid || (({gain_half, 1'b0} >= {1'b0, chord_gain})
                                        && ((chord_span < 8'd8) || (gain_half <= {chord_gain[9:0], 1'b0}))))
                   && (!gain_centred || ((sum_error <= $signed({5'b0, sum_limit}))
                                         && (sum_error >= -$signed({5'b0, sum_limit}))));
  assign gain_retry = (state == S_GAIN) && trial_done && gain_second && !gain_ok && (gain_tries != 2'd2)
                   && !lor && !ratio_write;
  assign gain_value  = (gain_half > 11'd255) ? 8'd255 : (gain_half == 11'd0) ? 8'd1 : gain_half[7:0];

  assign point_write  = ((state == S_BAND) && (state_next == S_DAC))
                     || ((state == S_DAC) && trial_done && (trial_step == 6'd32) && !reached && (points < 4'd8));
  assign point_index  = (state == S_BAND) ? 3'd0 : points[2:0];
  assign point_sum    = sum8;
  assign points_clear = search_start || warm_taken;

  // STATE AND RING CONTROLS
  // sel_req and start come straight from flops because they reach the select
  // flops of a running ring, where a decoding glitch could load a wrong band.
  logic ring_on;

  always_comb begin
    case (state_next)
      S_RESET, S_BIAS, S_RING_STOP, S_STOPPED: ring_on = 1'b0;
      S_BAND:                                  ring_on = (step_next != STEP_STOP);
      default:                                 ring_on = 1'b1;
    endcase
  end

  // The ring controls depend on the state, step and band alone, so they need the clock only
  // when one of those moves.
  logic state_moves, bias_running;

  assign state_moves  = (state_next != state) || (step_next != step) || (band_next != band);

  assign bias_running = (state == S_BIAS) || (bias_count != '0);

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_RESET;
      band    <= 2'd0;
      step    <= STEP_STOP;
      sel_req <= 3'b000;
      start   <= 1'b0;
      cnt_rst <= 1'b1;
    end else begin
      state   <= state_next;
      band    <= band_next;
      step    <= step_next;
      sel_req <= ring_on ? (3'b001 << band_next) : 3'b000;
      start   <= ((state_next == S_RING_START) || (state_next == S_BAND && step_next == STEP_START));
      cnt_rst <= (state_next == S_RESET);
    end
  end

  always_ff @(posedge shared_clk or negedge rst_n)
    if (!rst_n) bias_count <= '0;
    else        bias_count <= (state == S_BIAS) ? bias_count + 1'b1 : '0;

  logic discard_count_new;

  assign discard_count_new = (state == S_DISCARD) && (state_next == S_DISCARD);

  // SEARCH
  // The search registers move only in the searches, in LOST and on a search start or warm start.
  logic search_active;

  assign search_active = search_start || warm_taken || (state == S_BAND) || (state == S_DAC)
                      || (state == S_GAIN) || (state == S_LOST);

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      timer            <= '0;
      total            <= '0;
      trial_code       <= 8'd255;
      trial_step       <= 6'd32;
      points           <= '0;
      slow_sum         <= '0;
      lowest_plausible <= 8'd255;
      alias_seen       <= 1'b0;
      best_code        <= 8'd255;
      gain_second      <= 1'b0;
      gain_tries       <= '0;
      chord_span       <= '0;
      chord_valid      <= 1'b0;
      gain_centred     <= 1'b0;
      floor            <= 8'd0;
      cal_fail         <= 1'b0;
      lost_in_search   <= 1'b0;
    end else begin
      if (trial_load) begin
        timer <= 7'(SETTLE) + ((state_next == S_GAIN) ? 7'(GAIN_CYCLES) : 7'(BAND_CYCLES));
        total <= ((state == S_GAIN) && trial_done && !gain_retry) ? -total_next : 12'sd0;
      end else if (measuring && !lor && timer != 7'd0) begin
        timer <= timer - 7'd1;
        if (accumulate) total <= total_next;
      end

      if (search_start) begin
        trial_code       <= 8'd255;
        trial_step       <= 6'd32;
        points           <= '0;
        alias_seen       <= 1'b0;
        lowest_plausible <= 8'd255;
        floor            <= 8'd0;
        cal_fail         <= 1'b0;
        gain_second      <= 1'b0;
        chord_valid      <= 1'b0;
      end else if (warm_taken) begin
        points   <= '0;
        floor    <= 8'd0;
        cal_fail <= 1'b0;
      end else begin
        case (state)
          S_BAND: begin
            if (trial_done && state_next == S_DAC) begin
              trial_code <= 8'd223;
              trial_step <= 6'd32;
              slow_sum   <= sum8;
              points     <= 4'd1;
            end
            if (state_next == S_FAIL) cal_fail <= 1'b1;
          end

          S_DAC: begin
            if (trial_done) begin
              trial_code <= next_trial_code;
              trial_step <= next_trial_step;
              if (!reached) slow_sum <= sum8;
              if (aliased) alias_seen <= 1'b1;
              else if (trial_code < lowest_plausible) lowest_plausible <= trial_code;
              if (point_write) points <= points + 4'd1;
              if (state_next == S_FAIL) cal_fail <= 1'b1;
              if (trial_step == 6'd32 && reached) begin
                chord_span  <= sum8 - slow_sum;
                chord_valid <= !aliased && (trial_code[4:0] == 5'b11111);
              end
              if (state_next == S_GAIN) begin
                best_code   <= dac_result;
                floor       <= dac_floor;
                gain_second <= 1'b0;
                gain_tries  <= '0;
                gain_centred <= (dac_result <= 8'd239) && (dac_result >= dac_floor + 8'd16);
              end
            end
          end

          S_GAIN: begin
            if (gain_retry) begin
              gain_second <= 1'b0;
              gain_tries  <= gain_tries + 2'd1;
            end else if (trial_done) begin
              gain_second <= 1'b1;
            end
            if (state_next == S_FAIL) cal_fail <= 1'b1;
          end

          default: ;
        endcase
      end

      if (lor && (state == S_BAND || state == S_DAC || state == S_GAIN)) lost_in_search <= 1'b1;
      else if (state == S_LOST && !lor) lost_in_search <= 1'b0;
    end
  end

  // GAIN BLOCKS
  assign block_next = block_sum + {3'b000, count};
  assign block_end  = (timer[2:0] == 3'd1);
  assign block_jump = (state == S_GAIN) && accumulate && block_end && !block_first
                   && ((block_next > block_previous + 8'd2) || (block_previous > block_next + 8'd2));

  // The last block of a count ends on the edge that loads the next trial or checks the result,
  // so its comparison is taken from block_jump directly.
  logic blocks_active;

  assign blocks_active = (state == S_GAIN) || trial_load;

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      block_sum      <= '0;
      block_previous <= '0;
      block_first    <= 1'b1;
      unsteady       <= 1'b0;
      gain_sum       <= '0;
    end else begin
      if ((state == S_GAIN) && accumulate) begin
        gain_sum <= gain_sum + {7'b0, count};
        if (block_end) begin
          block_sum      <= '0;
          block_previous <= block_next;
          block_first    <= 1'b0;
        end else begin
          block_sum <= block_next;
        end
        if (block_jump) unsteady <= 1'b1;
      end
      if (trial_load) begin
        block_sum   <= '0;
        block_first <= 1'b1;
        if ((state == S_DAC) || gain_retry) begin
          unsteady <= 1'b0;
          gain_sum <= '0;
        end
      end
    end
  end

  // PENDING RATIO
  // A write in a state that cannot feed at once (hold, stopped, a warm start's ring steps, LOST,
  // DISCARD, FEED) is kept, and the exit from DISCARD goes through FEED while it is. Without it
  // the loop resumed from the old ratio's code in the wide gear, 8 % off after 12 to 11.
  logic ratio_pending_new;

  always_comb begin
    ratio_pending_new = ratio_pending;
    if (search_start || warm_taken || state_next == S_FEED) ratio_pending_new = 1'b0;
    else if (ratio_write)                                   ratio_pending_new = 1'b1;
  end

  // SHORT GAPS
  // In lock a stale or implausible count, the mark of a gap too short for lor, is dropped with
  // the filter and the lock state held. Sending it through DISCARD restarted the wide gear,
  // whose answer to one count of phase left cycles up to 1.7 % off at N = 8. Only two counts
  // in a row are dropped, because a ring held above 1.5 N would keep stale set and the lock
  // flag with it, and the third goes through DISCARD. Before the lock flag every such count does.
  assign count_skip = ((state == S_ACQUIRE) || (state == S_LOCKED)) && (stale || implausible) && lock
                   && (skip_run != 2'd2) && (mode == MODE_RUN) && !lor && !ratio_write;

  logic [1:0] skip_run_new;

  assign skip_run_new = count_skip ? skip_run + 2'd1 : 2'd0;

  // PLAUSIBILITY
  logic suspect_new;

  always_comb begin
    suspect_new = suspect;
    if (search_start || warm_taken)                     suspect_new = 1'b0;
    else if (state == S_ACQUIRE || state == S_LOCKED) begin
      if ((implausible || stale) && !lor && !count_skip) suspect_new = 1'b1;
      else if (update)                                  suspect_new = 1'b0;
    end
  end

  // LOOP CONTROLS
  assign update      = ((state == S_ACQUIRE) || (state == S_LOCKED)) && !lor && !implausible && !stale;
  assign narrow      = (state == S_LOCKED);
  assign clear       = (state == S_DISCARD) || (state == S_LOST);
  assign restart     = !update && !count_skip;
  assign range_event = update && ((code == 8'd255) || (code == floor));

  // WALK AFTER A FEED OR A REFERENCE LOSS
  // After a feed, and after a reference loss in lock, e holds phase that means nothing to the
  // loop any more: phase against the old ratio, or against a reference that was missing. The
  // walk ends once the count has held at N for eight updates or the 16-cycle count is at
  // 16 N +/- 1, and e then goes into the integrator. The lock flag waits for the end of the
  // walk, because a ring 1 to 2 % off N passes the lock qualifier and the freeze armed by the
  // flag would take the rest of the pull-in for a droop. A walk that meets neither test ends
  // after 64 updates with e kept.
  localparam logic [3:0] SETTLED_UPDATES = 4'd8;

  logic       walk;                 // code not yet settled at N after a feed or a loss in lock
  logic [3:0] at_ratio;             // updates in a row with a count of N
  logic [5:0] walk_updates;
  logic       walk_settled, walk_done;
  logic       locked_at_loss;
  logic       walk_active;

  assign walk_settled = update && (steady || ((count == ratio) && (at_ratio == SETTLED_UPDATES - 4'd1)));
  assign walk_done    = walk_settled || (update && walk_updates == 6'd63);
  assign phase_drop   = walk && !lock && walk_settled && (e_next != 8'sd0);
  assign lock_wait    = walk;

  // Idle in lock, where no walk runs and no loss is under way.
  assign walk_active = ((state == S_ACQUIRE || state == S_LOCKED) && state_next == S_LOST)
                    || ((state == S_FEED || state == S_LOST) && state_next == S_DISCARD)
                    || walk || (update && !lock);

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      walk           <= 1'b0;
      at_ratio       <= '0;
      walk_updates   <= '0;
      locked_at_loss <= 1'b0;
    end else begin
      if ((state == S_ACQUIRE || state == S_LOCKED) && state_next == S_LOST) locked_at_loss <= lock;
      if ((state == S_FEED || state == S_LOST) && state_next == S_DISCARD) begin
        walk         <= (state == S_FEED) || locked_at_loss;
        at_ratio     <= '0;
        walk_updates <= '0;
      end else if (lock || search_start || warm_taken || !(state == S_DISCARD || state == S_ACQUIRE)) begin
        walk <= 1'b0;
      end else if (update) begin
        at_ratio     <= (count != ratio) ? 4'd0 : at_ratio + 4'd1;
        walk_updates <= walk_updates + 6'd1;
        if (walk_done) walk <= 1'b0;
      end
    end
  end

  // RETURN FROM A REFERENCE LOSS IN LOCK
  // After a loss that came in lock, pi answers the first count of e' either way with the narrow
  // Kp until the narrow Kp takes over in lock.
  logic pause_quiet_new;

  always_comb begin
    pause_quiet_new = pause_quiet;
    if (state == S_LOST && state_next == S_DISCARD)
      pause_quiet_new = locked_at_loss;
    else if (search_start || warm_taken || lol_event || !(state == S_DISCARD || state == S_ACQUIRE))
      pause_quiet_new = 1'b0;
  end

  // FLAGS
  // The one- and two-bit flags above are loaded with their new values and need the clock only
  // when one of them changes.
  logic flags_change;

  assign flags_change = {discard_count_new, ratio_pending_new, skip_run_new, suspect_new, pause_quiet_new}
                     != {discard_count, ratio_pending, skip_run, suspect, pause_quiet};

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      discard_count <= 1'b0;
      ratio_pending <= 1'b0;
      skip_run      <= '0;
      suspect       <= 1'b0;
      pause_quiet   <= 1'b0;
    end else begin
      discard_count <= discard_count_new;
      ratio_pending <= ratio_pending_new;
      skip_run      <= skip_run_new;
      suspect       <= suspect_new;
      pause_quiet   <= pause_quiet_new;
    end
  end

  // SHARED CLOCK GATE
  // The registers that sit idle in lock share one gate, open whenever any group of them can
  // change. Each group holds its value on an edge that is not its own.
  clock_gate u_shared_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (state_moves
                || bias_running
                || search_active
                || blocks_active
                || walk_active
                || flags_change),
    .gated_clk (shared_clk)
  );

endmodule
