// Lock and loss-of-lock detection, gear rule and droop freeze.
module lockdet (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              update,
  input  logic              restart,
  input  logic              narrow,
  input  logic              narrow_last,  // gear of pi's last filter step
  input  logic [4:0]        ratio,
  input  logic              coarse,       // GAIN of 128 or more
  input  logic [4:0]        count,
  input  logic signed [7:0] e_next,
  input  logic [7:0]        freeze_max,
  input  logic              lock_wait,    // lock flag held off
  input  logic              phase_drop,   // e cleared into the integrator on this update
  output logic              lock,
  output logic              lol_event,
  output logic              go_narrow,
  output logic              steady,       // 16-cycle count at 16 N +/- 1
  output logic              settled,      // steady and |e'| <= 1
  output logic              freeze_start,
  output logic              refire,       // a freeze within the droop of the last one
  output logic              freeze_hold,
  output logic              surge_restore,
  output logic              freeze,
  output logic              disarmed,     // set by a freeze timeout until lock requalifies
  output logic              saved_kept,   // pre-droop state kept since a freeze timeout
  output logic              snapshot,     // keep the integrator in snapshot_slot
  output logic [2:0]        snapshot_slot,
  output logic [2:0]        restore_slot  // kept integrator that a freeze restores
);

  // DROOP WINDOW
  // Sixteen cycles at N = 16, scaled by 16 / N, so a rise of 3 counts is about 1.2 % at every
  // ratio. With K of 1/8 count an LSB or more (GAIN 128 and up) the code's own dither swings e
  // by 3 within that window, so the window is halved there.
  localparam logic signed [8:0] RISE = 9'sd3;

  logic [5:0] window_fine;
  logic [5:0] window;
  logic       shared_clk;

  always_comb begin
    case (ratio)
      5'd8:    window_fine = 6'd32;
      5'd9:    window_fine = 6'd28;
      5'd10:   window_fine = 6'd26;
      5'd11:   window_fine = 6'd23;
      5'd12:   window_fine = 6'd21;
      5'd13:   window_fine = 6'd20;
      5'd14:   window_fine = 6'd18;
      5'd15:   window_fine = 6'd17;
      default: window_fine = 6'd16;
    endcase
  end

  assign window = coarse ? (window_fine + 6'd1) >> 1 : window_fine;

  // ERROR HISTORY
  // A ring of the last 16 values of e after each update. The 16-cycle count comes from it as
  // well, because the counts of updates k - 15 to k sum to 16 N - (e_k - e_k-16). Entries hold
  // e + 7 with e clamped to -7 to 8. The gear rule reads them only near e = 0, and in lock an e
  // above 8 drops lock or freezes, so the rise and the fall see a clamped entry only for an e
  // of -8 or below, the ring fast, or for entries from before the lock qualifier passed. The
  // range keeps 8 because the surge restore looks for a fall from the e that a timeout leaves.
  localparam logic [3:0] E_ZERO = 4'd7;

  function automatic logic signed [8:0] entry_value(input logic [3:0] entry);
    return $signed({5'b0, entry}) - 9'sd7;
  endfunction

  logic [3:0]        e_history [16];
  logic [3:0]        e_stored;
  logic [4:0]        position_write;
  logic [5:0]        filled;
  logic signed [8:0] e_oldest;
  logic [4:0]        count_last;

  assign e_oldest = entry_value(e_history[position_write[3:0]]);
  assign e_stored = (e_next > 8'sd8) ? 4'd15 : (e_next < -8'sd7) ? 4'd0 : 4'(e_next + 8'sd7);

  // BLOCK MINIMA
  // Windows longer than 16 updates (N of 15 and below) reach further back through the lowest
  // e of each block of 4 updates aligned to position_write. A block is taken when at least
  // half of its updates older than 16 lie in the window, so the window is kept within 2
  // updates of W, and only when all of its updates came after the last restart of filled.
  logic [3:0]        block_low [5];      // newest first
  logic [3:0]        leaving_low;        // block about to leave the ring
  logic [2:0]        block_age;          // updates from the newest block's end, 1 to 4
  logic [6:0]        block_oldest [5];   // age of each block's oldest entry

  always_comb begin
    leaving_low = e_history[position_write[3:0]];
    for (int i = 1; i < 4; i++)
      if (e_history[position_write[3:0] + 4'(i)] < leaving_low) leaving_low = e_history[position_write[3:0] + 4'(i)];
  end

  assign block_age = (position_write[1:0] == 2'd0) ? 3'd4 : {1'b0, position_write[1:0]};

  always_comb
    for (int k = 0; k < 5; k++) block_oldest[k] = 7'(block_age) + 7'd16 + 7'(4 * k);

  // QUALIFIERS
  logic signed [5:0] count_error;
  logic              qualifies;
  logic              narrow_ready;
  logic              rise, fall;
  logic              armed;
  logic [5:0]        two_cycle_count;
  logic              short_count;
  logic signed [8:0] e_drift;

  assign count_error     = $signed({1'b0, count}) - $signed({1'b0, ratio});
  assign qualifies       = (e_next >= -8'sd2) && (e_next <= 8'sd2)
                        && (count_error >= -6'sd1) && (count_error <= 6'sd1);
  assign two_cycle_count = {1'b0, count} + {1'b0, count_last};
  assign short_count     = two_cycle_count < {ratio, 1'b0};
  assign e_drift         = 9'(e_next) - e_oldest;

  // Droop when e rose by 3 or more within the window. Surge when it fell by as much within 8
  // cycles at every ratio, 0.375 counts a cycle: after a timeout the narrow gear pays back e at
  // up to 0.0388 counts a cycle for each count of e, 0.31 at e = 8, and over a longer window that
  // pay-back alone restored the pre-droop state while the supply was still low.
  localparam int FALL_WINDOW = 8;

  always_comb begin
    rise = 1'b0;
    fall = 1'b0;
    for (int j = 0; j < 16; j++) begin
      if (6'(j) < window && 6'(j) < filled)
        if ((9'(e_next) - entry_value(e_history[position_write[3:0] - 4'(j + 1)])) >= RISE) rise = 1'b1;
      if (j < FALL_WINDOW && 6'(j) < filled)
        if ((entry_value(e_history[position_write[3:0] - 4'(j + 1)]) - 9'(e_next)) >= RISE) fall = 1'b1;
    end
    for (int k = 0; k < 5; k++) begin
      if (window > 6'd16 && block_oldest[k] <= 7'(filled)
          && ((k == 0) ? 7'd17 : block_oldest[k] - 7'd3) + block_oldest[k] <= {window, 1'b0} + 7'd1)
        if ((9'(e_next) - entry_value(block_low[k])) >= RISE) rise = 1'b1;
    end
  end

  logic [3:0] qualified;
  logic [5:0] since_lock;
  logic [7:0] freeze_count;
  logic [5:0] depth;                     // updates back to the state a freeze restores
  logic       lock_due;
  logic       episode;                   // a droop under way, frozen or between freezes
  logic [6:0] gap;                       // updates since the last freeze ended
  logic       timeout;
  logic       disarm;                    // a timeout, frozen or between freezes

  // A freeze restores the state of W updates back, but never one from before the lock flag
  // or from before the first update in the narrow gear. Soon after the lock flag that state
  // belongs to the acquisition, and a freeze fired by the tail of a relock on a flat band
  // restored it every few cycles until FREEZE_MAX ran out. Before the gear change the
  // integrator goes with the wide gear's proportional term. since_lock restarts at both and
  // reads j - 1 on the j-th update after, so the state that update left is j entries back.
  assign depth = (since_lock < window) ? since_lock + 6'd1 : window;

  // RESTORE POINTS
  // pi keeps the integrator in five slots: the state left by the update that set the lock flag,
  // by the first update in the narrow gear and by every S-th update after either, S being W / 4
  // rounded up. A freeze restores the newest slot at least depth updates back, so the state it
  // restores is 0 to S - 1 updates older than the one depth names.
  logic [3:0] spacing;
  logic [2:0] snapshot_age;              // updates since the last slot was written
  logic [2:0] snapshot_newest;
  logic       lock_set;
  logic       gear_set;                  // first filter step in the narrow gear
  logic [2:0] slots_back;

  assign spacing       = 4'((window + 6'd3) >> 2);
  assign lock_set      = update && !restart && !freeze_start && !freeze && !surge_restore
                      && !lol_event && !lock && lock_due;
  assign gear_set      = update && !restart && !freeze_start && !freeze && !surge_restore
                      && !lol_event && lock && narrow && !narrow_last;
  assign snapshot      = lock_set || gear_set || (update && !restart && 4'(snapshot_age) + 4'd1 >= spacing);
  assign snapshot_slot = (snapshot_newest == 3'd4) ? 3'd0 : snapshot_newest + 3'd1;

  always_comb begin
    slots_back = 3'd4;
    for (int m = 3; m >= 0; m--)
      if (6'(snapshot_age) + 6'd1 + 6'(spacing) * 6'(m) >= depth) slots_back = 3'(m);
  end

  assign restore_slot = (snapshot_newest >= slots_back) ? snapshot_newest - slots_back
                                                        : snapshot_newest + 3'd5 - slots_back;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      snapshot_age    <= '0;
      snapshot_newest <= '0;
    end else if (update && !restart) begin
      snapshot_age <= snapshot ? 3'd0 : snapshot_age + 3'd1;
      if (snapshot) snapshot_newest <= snapshot_slot;
    end
  end

  assign narrow_ready  = (since_lock >= 6'd23) && settled;
  assign armed         = lock && !disarmed && !freeze && (freeze_max != 8'd0);
  // A droop that reaches FREEZE_MAX as it fires again times out instead.
  assign freeze_start  = update && armed && rise && !(episode && timeout);
  assign refire        = freeze_start && episode;
  assign timeout       = freeze_count + 8'd1 >= freeze_max;
  assign disarm        = update && !freeze_start && timeout
                      && (freeze ? short_count : (episode && !surge_restore && gap + 7'd1 < {window, 1'b0}));
  // The freeze is armed again only once a full 16-cycle count after the timeout is back at
  // 16 N +/- 1. The lock qualifier alone passes a 1 to 3 % deficit, whose counts stay within
  // one of N, and the next freeze would undo the correction.
  assign steady        = (filled >= 6'd16) && (e_drift >= -9'sd1) && (e_drift <= 9'sd1);
  assign settled       = steady && (e_next >= -8'sd1) && (e_next <= 8'sd1);
  assign freeze_hold   = update && freeze;
  assign surge_restore = update && saved_kept && !freeze && !freeze_start
                      && (fall || two_cycle_count >= {ratio, 1'b0} + 6'd2);
  assign lol_event     = update && lock && !freeze && !freeze_start && !surge_restore
                      && ((e_next > 8'sd8) || (e_next < -8'sd8));
  assign go_narrow     = update && lock && !narrow && !lol_event && !surge_restore && narrow_ready;
  assign lock_due      = qualifies && (qualified == 4'd7) && !lock_wait;

  // A freeze, a restore or a phase drop clears e, so the history starts again from 0.
  logic       history_write, history_clear;
  logic [3:0] e_written;
  logic       blocks_clk;

  assign history_write = update && !restart;
  assign history_clear = freeze_start || freeze || surge_restore || phase_drop;
  assign e_written     = history_clear ? E_ZERO : e_stored;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position_write <= '0;
      count_last     <= '0;
    end else if (!restart && update) begin
      count_last     <= count;
      position_write <= position_write + 5'd1;
    end
  end

  // filled stays at 40 in lock, so it needs the clock only when it moves.
  logic filled_active;

  assign filled_active = (restart && filled != '0) || (update && (history_clear || disarm || filled != 6'd40));

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      filled <= '0;
    end else if (restart) begin
      filled <= '0;
    end else if (update) begin
      if (history_clear)        filled <= 6'd1;
      else if (filled != 6'd40) filled <= filled + 6'd1;
      if (disarm) filled <= '0;
    end
  end

  // Every entry and the block minima have their own clock gate, open only on the update
  // that writes them.
  for (genvar j = 0; j < 16; j++) begin : g_entry
    logic       entry_clk;
    logic [3:0] entry;

    clock_gate u_entry_gate (
      .clk       (clk),
      .rst_n     (rst_n),
      .enable    (history_write && position_write[3:0] == 4'(j)),
      .gated_clk (entry_clk)
    );

    always_ff @(posedge entry_clk or negedge rst_n)
      if (!rst_n) entry <= E_ZERO;
      else        entry <= e_written;

    assign e_history[j] = entry;
  end

  clock_gate u_blocks_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (history_write && position_write[1:0] == 2'd0),
    .gated_clk (blocks_clk)
  );

  always_ff @(posedge blocks_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 5; k++) block_low[k] <= E_ZERO;
    end else begin
      block_low[0] <= leaving_low;
      for (int k = 1; k < 5; k++) block_low[k] <= block_low[k - 1];
    end
  end

  // DROOP EPISODES
  // A small deficit lets a two-cycle count reach 2 N now and then, which ends the freeze while
  // the droop goes on, and e soon rises again. A freeze that comes within two windows of the
  // last one is taken as the same droop: it restores the state saved by the first freeze, and
  // FREEZE_MAX counts every cycle from that first freeze. Without this a lasting step of 1 to
  // 3 % is frozen and restored over and over and never corrected.
  // The new lock state is formed first, and its flops need the clock only when it changes, which
  // in a steady lock is seldom.
  logic       lock_new, freeze_new, disarmed_new, saved_kept_new, episode_new;
  logic [3:0] qualified_new;
  logic       lock_state_change;

  always_comb begin
    lock_new       = lock;
    qualified_new  = qualified;
    freeze_new     = freeze;
    disarmed_new   = disarmed;
    saved_kept_new = saved_kept;
    episode_new    = episode;
    if (restart) begin
      lock_new       = 1'b0;
      qualified_new  = '0;
      freeze_new     = 1'b0;
      disarmed_new   = 1'b0;
      saved_kept_new = 1'b0;
      episode_new    = 1'b0;
    end else if (update) begin
      if (freeze_start) begin
        freeze_new    = 1'b1;
        qualified_new = '0;
        episode_new   = 1'b1;
      end else if (freeze) begin
        qualified_new = '0;
        if (!short_count) begin
          freeze_new     = 1'b0;
          saved_kept_new = 1'b0;
        end else if (timeout) begin
          // A droop this long is taken as a new supply level. The loop keeps its
          // corrections and the freeze stays off until lock requalifies. The pre-droop
          // state is kept and comes back when the supply does.
          freeze_new     = 1'b0;
          disarmed_new   = 1'b1;
          saved_kept_new = 1'b1;
          episode_new    = 1'b0;
        end
      end else if (surge_restore) begin
        qualified_new  = '0;
        disarmed_new   = 1'b0;
        saved_kept_new = 1'b0;
      end else begin
        qualified_new = !qualifies ? 4'd0 : (qualified == 4'd8 || (lock_wait && qualified == 4'd7)) ? qualified : qualified + 4'd1;
        if (settled) disarmed_new = 1'b0;
        if (lol_event)                          lock_new = 1'b0;
        else if ((!lock && lock_due) || gear_set) lock_new = 1'b1;
        if (episode) begin
          if (gap + 7'd1 >= {window, 1'b0}) begin
            episode_new = 1'b0;
          end else if (timeout) begin
            disarmed_new   = 1'b1;
            saved_kept_new = 1'b1;
            episode_new    = 1'b0;
          end
        end
      end
    end
  end

  assign lock_state_change = {lock_new, qualified_new, freeze_new, disarmed_new, saved_kept_new, episode_new}
                          != {lock, qualified, freeze, disarmed, saved_kept, episode};

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock       <= 1'b0;
      qualified  <= '0;
      freeze     <= 1'b0;
      disarmed   <= 1'b0;
      saved_kept <= 1'b0;
      episode    <= 1'b0;
    end else begin
      lock       <= lock_new;
      qualified  <= qualified_new;
      freeze     <= freeze_new;
      disarmed   <= disarmed_new;
      saved_kept <= saved_kept_new;
      episode    <= episode_new;
    end
  end

  // EPISODE COUNTERS
  // freeze_count and gap move only in a droop episode, and since_lock stops at 63, so both
  // groups need the clock only while they can move, and a restart only to clear them.
  logic counters_active, since_lock_active;

  assign counters_active   = (restart && (freeze_count != '0 || gap != '0))
                          || (update && (freeze_start || freeze || episode));
  assign since_lock_active = (restart && since_lock != '0)
                          || (update && (!lock || gear_set || since_lock != 6'd63));

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      freeze_count <= '0;
      gap          <= '0;
    end else if (restart) begin
      freeze_count <= '0;
      gap          <= '0;
    end else if (update) begin
      if (freeze_start) begin
        freeze_count <= episode ? freeze_count + 8'd1 : 8'd0;
      end else if (freeze) begin
        if (!short_count) begin
          gap          <= '0;
          freeze_count <= freeze_count + 8'd1;
        end else if (!timeout) begin
          freeze_count <= freeze_count + 8'd1;
        end
      end else if (!surge_restore && episode && gap + 7'd1 < {window, 1'b0} && !timeout) begin
        gap          <= gap + 7'd1;
        freeze_count <= freeze_count + 8'd1;
      end
    end
  end

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      since_lock <= '0;
    end else if (restart) begin
      since_lock <= '0;
    end else if (update && !freeze_start && !freeze && !surge_restore && !lol_event) begin
      if ((!lock && lock_due) || gear_set)  since_lock <= '0;
      else if (lock && since_lock != 6'd63) since_lock <= since_lock + 6'd1;
    end
  end

  // SHARED CLOCK GATE
  // The registers that sit idle in lock share one gate, open whenever any group of them can
  // change. Each group holds its value on an edge that is not its own.
  clock_gate u_shared_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (filled_active
                || lock_state_change
                || counters_active
                || since_lock_active),
    .gated_clk (shared_clk)
  );

endmodule
