Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and
the plan. They worked concrete cases through it by hand and with small cycle-level loop models,
and reported only faults they could show. The fixes below are part of the architecture we build
to. A second reading of the plan added cases S1 to S4, and a review of the first closed loop on
transistors (the landed design, read cell by cell with the logs of its sign-off run) added D1 to
D7. A review of the logic, model and corners of that loop added E1 to E12, with the dco drawn and
extracted. Each row names the test or run that covers it, or the later work that will. Figures are from
the schematic unless a row says model or behavioural ring. Those marked "CI run" come from the
clean-clone CI run of 9053cab, the sign-off run that `.ci/run` made in a clean clone of that
commit with an empty HOME. Its dco has slices C and D of the header on high-Vt pfets.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A droop makes the count short, so e = sum(N - count) rises, and a trigger on e falling
       never fires. With the sign mended, a trigger of 3 counts in 4 cycles needs a 4.7 % drop at
       N = 16, and a 3 % droop held 20 cycles leaves cycles 2 to 3 % short at release.
     - serious
     - Freeze when e rises by 3 or more within 8 cycles (scaled by 16 / N), restore the
       integrator and code saved before that window, drop the proportional term, clear e.
     - Logic freeze test (droops of 2.5 to 8 % fire the freeze and restore the code, 2,000
       cycles of dither do not). Droop bench on transistors, where the freeze fires on the first
       short count and holds the code through a 24-cycle droop at every corner. Model R1 sweep
       (drops of 2.5 to 8 % held 5 to 100 cycles at N = 8, 12 and 16): 56, 52 and 60 of 60
       cases keep every cycle within 1 % at tt, ss_hot and ff_cold, worst 1.25, 1.63 and
       0.990 % (CI run). The sweep is held by our own row frequency_drop_short (at most 1 %),
       open at tt and ss_hot, and the model bench lists the misses.
   * - R2
     - After a ratio change from 9 to 8, two counts from windows that closed before the write
       read 9 against N = 8, the wide gear slows the ring 3 % and relock takes 2.5 us.
     - serious
     - Drop counts from windows that closed before the change, restart the lock qualifier,
       feed the code forward from the DAC search's points, hold the wide gear 24 cycles.
     - A ratio write takes the loop through the count discard and feeds the code forward from
       the DAC search's points. Logic bench: every ordered pair of ratios from 8 to 16 on the
       typical ring and the fast ring's changes that need a new band, every one passed (CI run).
       Model relock sweep, held by the relock row: 1.24, 2.22 and 1.08 us at tt,
       ss_hot and ff_cold against 1.5 (CI run), open at ss_hot with its attempts in the note
       on the relock with K from a flat part of a band.
   * - R3
     - In the loop run (N = 16, 1 % slow, 3 counts behind) a 40 degree wide gear overshoots, lock
       comes mid-transient and the gear change hands the excess to the narrow integrator, so the
       error over cycles 25 to 40 is 0.51 to 0.75 %. Warm start had no K.
     - serious
     - Wide gear of about 2 MHz with 55 to 60 degrees, narrow gear no sooner than 24 cycles after
       the lock flag and only with the 16-cycle count at 16 N +/- 1 and abs(e) of 1 or less, K
       loaded by the warm start.
     - Logic loop-run test with K off by 0.58 to 1.73 times; loop bench on transistors at
       every corner (lock in 23 to 24 cycles, 0.025 to 0.077 % over cycles 25 to 40, CI run).
   * - R4
     - g[4] rises every 32 ring edges, exactly 2 reference periods at N = 16, so a reference
       toggle sampled on g[4] never changes and lor is set in a healthy lock.
     - serious
     - A 3-bit Gray count of reference edges sampled on g[4] through two flops, with an
       asynchronous reset.
     - refmon counts reference edges on g[0] instead. Logic bench cases refloss_n8, n12 and n16:
       lor stays clear over 10,000 locked cycles and sets after gaps of 8 and 50 reference
       periods (CI run).
   * - R5
     - After a 1 us reference gap the first count covers 800 edges and reads 0 modulo 32, so e
       jumps by 16 and relock drives the ring 9.5 to 12 % fast. Leaving hold or stopped does the
       same.
     - serious
     - On the reference's return and on leaving hold or stopped, discard two retimed counts,
       clear e and enter ACQUIRE. The clear moves Kp e into the integrator, so the loop resumes
       at the code it held.
     - Warm-start logic test (two counts discarded). Logic bench cases refloss_nN and modes_n12
       (relock within 1.5 us after a 50-period gap, after hold and after stopped). Model gap
       cases (gaps of 1 to 60 periods, row reference_gap_short): 0, 0 and 10 of 27 cases leave
       a cycle more than 1 % short at tt, ss_hot and ff_cold, worst 0.51, 0.79 and 1.45 %
       (model, CI run). The misses are the wide gear's answer to one count of e soon after the
       return, as traced in the failure note on short cycles after a reference gap. The logic
       bench's refloss_n8.typical.shortest_50 misses in the CI run, with a shortest cycle of
       0.9838 of the locked mean against 0.99 from the gap to 32 cycles after the relock, and
       is the bench's one failure of 136 checks.
   * - R6
     - A beta-multiplier current goes as 1 / (mu R^2), so I R_g puts vg(255) above vdd at ss_hot
       and near 0.8 V at ff_cold.
     - serious
     - DAC reference current V_ref / R_ref with R_ref of the same poly as R_g and V_ref from a
       low-TC point of the multiplier.
     - DAC bench at the three corners (vg_full_v, dnl_min_lsb); ring bench band ends. The
       crossings are pending.
   * - R7
     - A band change while running can load 000 from a two-bit change, so the ring never
       restarts, and leaving 3 stages at ff_cold makes a 130 ps runt.
     - major
     - Every band change passes through stopped, the keeper holds stage 1, the start pulse sets
       the new band's flop asynchronously, two counts are discarded.
     - Ring bench band changes at codes 0 and 255 at every corner, as the rows
       band_change_restart (all 12 restart at every corner) and band_change_pulse (our own,
       at least 40 %: 42.9, 41.5 and 40.2 % at tt, ss_hot and ff_cold, CI run); warm-start
       logic test (stop before the one-hot and the start pulse). At ss and -40 C the 3-to-5
       change first did not stop, and the enables were reworked (note on the band gate that
       stayed on at ss and -40 C).
   * - R8
     - The loop run's e peaks near 4 counts, so one count of quantisation is 25 % of the peak
       against the 20 % row.
     - major
     - Compare continuous phase, with ring edges interpolated at each reference edge, and start
       the model at the deck's fractional phase.
     - The continuous phase is in the measurement library with its tests. The loop bench
       replays its run on the model, with a flat of the aclk top at every loop code read as the
       deck runs, the ring's lag behind vg, the counter's delay for each Gray bit and the start
       phase matched, and prints agree_pct: 1.59, 4.62 and 2.21 % at tt, ss_hot and ff_cold
       against 20 (clean-clone CI run of 408b17c), met. One count of e that differs at the gear
       change still moves the model 1.46 codes from the deck (note on the model agreement at the
       gear change).
   * - R9
     - Two 16-cycle counts 8 codes apart measure K to 0.65 of its value at N = 8, so the narrow
       bandwidth reaches 0.77 MHz.
     - major
     - Two 64-cycle counts 32 codes apart.
     - The GAIN search (two 64-cycle counts 32 codes apart) is part of the cold start. Model
       rows cold_lock (6.665, 6.025 and 6.405 us at tt, ss_hot and ff_cold, CI run) and
       bandwidth_narrow (0.493, 0.524 and 0.484 MHz against 0.3 to 0.7, CI run). The closed-loop
       benches' warm start loads K from their own ring points.
   * - S1
     - Locked at N = 16 in the narrow gear, the supply steps down 90 mV and stays. The freeze
       times out after FREEZE_MAX cycles with e cleared, is still armed, and fires again four
       cycles later, so the clock stays about 5 % slow with the lock flag set.
     - serious
     - After a timeout the freeze is disarmed, and the loop keeps its corrections until the
       count is back at N and lock has requalified.
     - Logic freeze test with a lasting 5 % step, kept as the rows lasting_step_error and
       lasting_step_recovery of the project's configuration (0.0703 % and 239 cycles, CI run).
       Without the disarm the same case ends 5.1 % slow with the lock flag set. Model case of a
       lasting 90 mV step at every corner: the clock ends within 0.113, 0.047 and 0.036 % of the
       target at tt, ss_hot and ff_cold, with the shortest cycle 2.03, 2.09 and 2.19 % short, on
       which no row is set (CI run). On the extracted dco with the boost's source resistor the
       case at N = 16 at ss_hot ends 3.66 % slow with lock lost, because the 3-stage band no
       longer reaches 800 MHz at 1.62 V, below the specification's supply range (clean-clone CI
       run of a784a05).
   * - S2
     - After calibration at one supply, a slow drift across 1.71 to 1.89 V can run the code into
       either end of its range and leave the clock fast or slow with no flag. The supply's whole
       range moves the frequency by about twice the gain for 90 mV.
     - major
     - A code held at the band's floor or at 255 sets a sticky range flag in STATUS, and with
       abs(e) above 8 starts a new search. The reworked DCO's lower droop gain leaves more of
       each band usable.
     - Model case 2 at every corner: calibration at 1.71, 1.80 and 1.89 V and a slow ramp
       across the range, no loss of lock in 6 of 6 ramps at tt, ss_hot and ff_cold (model
       bench, CI run). Logic sequence test of a warm start pinned at the floor (range flag set,
       one restart, lock).
   * - S3
     - The freeze was armed only in the narrow gear, so a droop in the 24 or more cycles between
       the lock flag and the gear change, after a cold start or a ratio change, was tracked by the
       wide gear and its release came out short.
     - major
     - The freeze is armed as soon as the lock flag sets, in either gear.
     - Logic sequence test (5 % droop 2 cycles after the lock flag freezes 6 cycles later);
       droop bench, whose droop now comes 24 cycles after the warm start in the wide gear; model
       case 3 (droops 0 to 40 cycles after the lock flag, after a warm start and after a ratio
       change): worst 1.65 % at tt, 1.15 % at ss_hot and 1.09 % at ff_cold (CI run). The case is
       held by our own row early_droop_short (at most 1 %), open at every corner, and the model
       bench lists the misses.
   * - S4
     - A ratio change whose target lies outside the present band's usable codes cannot be
       reached by the code alone.
     - major
     - When the feed-forward falls below the count at code 255, under the floor or above 255,
       the logic stops the ring, searches the bands again, then runs DAC and GAIN (K changes
       with the band) before ACQUIRE. After any feed, a stale phase held in e is dropped once
       the count has held N for eight updates, so a feed that lands on a flat band top does
       not hunt.
     - Logic bench on the model: every ordered pair of ratios from 8 to 16 on the typical
       ring, within a band 0.22 to 1.04 us and across bands 5.08 to 6.00 us to within 0.5 %,
       every one passed, CI run. Logic sequence tests of 12 to 16 and of a
       flattening band. Model case 4 at every corner (0.34 us at tt and 0.42 us at ff_cold,
       CI run). At ss_hot 11 to 12 never settles within 0.5 %, printed as 99 us, and stays a
       listed miss of the model bench.
   * - D1
     - One LSB moved the first-cut DCO by 1.2 to 1.7 % near 800 MHz (1.52 % between codes 201
       and 202 at tt), so the locked code's dither alone made cycles 1.35 to 1.7 % short, and K
       overflowed GAIN at ff_cold.
     - serious
     - The header is four degenerated slices (source resistor and a poly floor each), switched
       1 : 2 : 4 with the band, so each band spans about 2 : 1 and the bands sit about
       2.8 : 1.5 : 1 at code 0 at tt (ring bench, CI run). The tuning is near linear over the slow half of each band.
     - Ring bench row fine_step (our own, at most 0.5 %): largest step at the lock points of 400
       to 800 MHz 0.456, 0.408 and 0.483 % at tt, ss_hot and ff_cold (CI run). Model row
       locked_short_cycle (our own, at most 0.5 % over 1,000 locked cycles): 0.542, 0.715 and
       0.658 % (CI run), open. The loop dithers over more than one code, so the narrow gear's limit
       cycle, not the step, is what is left.
   * - D2
     - 90 mV slowed the first-cut DCO 20 to 28 %. A droop that outlasts FREEZE_MAX was retrimmed
       and its release made cycles short by up to the droop gain, and a sag under the freeze
       threshold was tracked and its release made cycles 1 to 2.3 % short.
     - serious
     - The degenerated header gives 8.7 to 10.1 % for a 90 mV step at 800 MHz (droop bench, CI run). FREEZE_MAX resets to 255, so
       droops up to 255 cycles are never retrimmed; after a timeout the pre-droop state is kept
       and restored on a surplus (e falling by 3 in 8 cycles, or a two-cycle count of 2 N + 2).
       The freeze window is 16 cycles at N = 16 (about 1.1 %), so a tracked sag is small. The
       restore latency of at least three cycles is why the timeout is made long rather than
       the restore fast.
     - Droop bench rows droop_drop and droop_drop_high (our own, at most 12 %): 10.07, 9.38 and
       8.73 % at tt, ss_hot and ff_cold, with the kit cell chain's stretch printed beside it
       (8.21, 10.03 and 8.09 %, CI run). Model row droop_release_short (our own, at most 1 %,
       droops held 24 to 200 cycles and sags under the threshold): 1.64, 1.72 and 1.47 %
       (CI run), open, all three set by the sags. Freeze bench row
       droop_release_fast (behavioural ring, 0.98 %, met, CI run).
   * - D3
     - The loop bench's "1 % slow" preset was the code nearest 0.99 of the target, 1.68 % slow
       at tt and 0.75 % at ss_hot.
     - serious
     - The bench takes the first code at least 1 % slow and prints its offset.
     - Loop bench row loop_preset_offset (our own, 1.0 to 1.5 % slow): 1.31, 1.28 and 1.03 % at
       tt, ss_hot and ff_cold (CI run).
   * - D4
     - The ring bench ran nine codes a band at one supply, so a chord over 32 codes missed the
       local gain by 10 to 25 %, and the DCO's supply sensitivity was never measured.
     - serious
     - The model bench measures in its own run the DAC transfer, the DCO's tuning on flats
       around every lock point at the nominal supply and 90 mV above and below it, the filter
       and the rail's response to a supply step, and two-code chords on transistors at each
       lock code.
     - Model row model_gain_chord (our own, at most 10 %): 3.93, 3.68 and 1.50 % at tt, ss_hot and
       ff_cold (CI run), after the first flat of each tuning run got a lead-in. It read 14.0 % at
       ss_hot before, at code 90 of band 1, where one LSB is 0.16 %.
   * - D5
     - The counter wraps at 31 edges a reference cycle (1.55 GHz) and the first-cut DCO reached
       1.7 GHz at tt and 2.2 GHz at ff_cold. A code past the alias read slow, and the loop sped
       the ring up further and latched at code 0 with no flag.
     - major
     - The reworked DCO reaches 1.69 GHz at ff_cold (ring bench, CI run), still above the
       alias at the fast end of the 3-stage band. The DAC search takes a count below that of a
       slower code as aliased and sets the band's floor; a count outside N / 2 to 3 N / 2 is
       dropped and a second one restarts the search; a code pinned at the floor with e above 8
       restarts the search.
     - Logic bench on the fast ring retyped from the ff_cold ring run: alias starts from code 0
       and from the slowest code above the alias, both end locked at N. Logic sequence tests
       (caught alias with floor 207; warm start at 44 counts read as 12). The case of an aliased
       count that reads between the slower point and N needs a DCO of 2.2 % a code, and stays
       a listed miss of the logic test.
   * - D6
     - Few devices of the dco, dac, outbuf and bias carried the reason for their size, and the
       DCO note quoted a preset code that its run did not use.
     - major
     - A reason stands beside every device of the four cells, and the notes quote figures from
       the runs they name.
     - A count over the four cells: every transistor, resistor and MIM capacitor has a reason
       on its line, and the estimated wire loads stand under a labelled group with theirs.
   * - D7
     - The cosim host wrote RATIO on the first reference edge after reset release, while the
       logic's reset synchronizer still held the registers, so every transistor run ran at
       N = 16 whatever it asked for.
     - serious
     - The host polls ID until it reads the version, then writes, reads back every register
       it wrote and writes the result into the trace. Software must wait at least three
       reference cycles after reset, or poll ID.
     - Every closed-loop bench fails on a host mismatch or a missing "host: ok". Logic sequence
       test and logic bench case of a write on the first edge after reset (lost, as specified,
       and the write after the ID poll taken).
   * - E1
     - f_max of the 3-stage band was 881 MHz on the schematic at ss, -40 C and 1.71 V and 1355 MHz
       at ss_hot. An extracted ring runs at 0.45 to 0.8 of its schematic, and about half of the
       3-stage period is the fixed load on stage 1 and n1.
     - serious
     - The bare ring was drawn and extracted first. It keeps 0.79 to 0.84 of the schematic with
       its estimated wire loads and 0.60 to 0.68 of the bare schematic (note on the dco layout).
       The whole extracted dco keeps 898 MHz at ss_hot with the boost's source resistor (ring
       configuration, clean-clone CI run of a784a05), above 880 MHz, but reached only 630 MHz at
       ss, -40 C and 1.71 V on the drawing of 80df327, before the resistor, and 612 MHz on the
       drawing of f0777bd with it. There the boost stays off, because its gate sits one follower threshold
       above vg. Moving loads off stage 1 and gating unused stages reached 1075 MHz on the
       schematic, but collapsed the 5-to-3 overlap. Not met at the crossing (failure notes on the
       top of the 3-stage band, schematic and extracted).
     - range_high of the ring configuration on the extracted dco at three corners; the crossing run
       on the extracted dco (note on the dco layout).
   * - E2
     - The 5-to-3 overlap was 11.31 % at ff, 125 C and 1.71 V and 18.26 % at ss_hot on the
       schematic, too little for what extraction takes.
     - serious
     - Not fixed. Floors that give 25.7 to 47.9 % broke the fine step and two band changes
       (failure note on the margin of the 5-to-3 overlap). The extracted dco keeps 19.4 % at
       ss_hot and 26.0 and 26.9 % at tt and ff_cold (ring configuration, clean-clone CI run of
       a784a05), above the specification's 10 %.
     - overlap_5_3 of the ring configuration on the extracted dco at three corners.
   * - E3
     - At ss, -40 C the enable latch took the stop out of the 5-stage band 1.1 ns into the low half
       of stage 1, and a 35.46 % pulse followed.
     - serious
     - The enable latch is written on ck alone, the select flops' outputs are buffered, and the
       stop NOR and level shifters take copies of the enables (failure note on band changes on
       the extracted dco, attempt 9). On the extracted dco all 12 changes restart at tt, ss_hot
       and ff_cold with narrowest pulses of 43.9, 44.1 and 40.9 % (clean-clone CI run of
       a784a05). At ss, -40 C the drawing of f0777bd restarts 10 of 12 changes in long runs,
       against 2 on the drawing of 33ab1c3, and every change restarts at the other three
       crossings (note on the dco crossings).
     - band_change_restart and band_change_pulse of the ring bench on the extracted dco at three
       corners; the crossing runs.
   * - E4
     - A ratio written in hold, in stopped or while counts were discarded was dropped, and the loop
       restarted from the old code in the wide gear. Relock took 3.1 to 4.9 us.
     - serious
     - A write in any state sets a pending flag, and the exit from DISCARD goes through the feed
       while it is set.
     - Logic-bench cases of a ratio write in hold and in stopped at N = 12 to 11 and 12 to 10,
       each relocking within 1.5 us (model, on the schematic's tables).
   * - E5
     - A droop during GAIN's second count gave a gain of 10 against 63, and the loop locked at 3.9
       times its gain with no flag.
     - serious
     - The measured gain must agree with the DAC search's chord within a factor of 2, its 8-cycle
       blocks must agree, and the two counts must add up to 128 N within 4.5 N. A failed check
       measures again, and the third failure sets cal_fail.
     - Logic-bench cases of a droop in the first and in the second count of GAIN at N = 8 and 16,
       each reading 0.97 to 1.03 times the undisturbed gain (model).
   * - E6
     - Three missing reference edges at N = 12 read as a plausible count, and lor stayed clear.
       The code moved 1.3 % slow and a false droop was flagged.
     - major
     - refmon raises a stale flag after ceil(1.5 N / 4) unchanged samples, and in lock a stale or
       implausible count is dropped with the loop held. After a loss of reference in lock, the
       first count of error gets the narrow gain.
     - Logic-bench gaps of 1 to 4 reference edges at N = 8, 12, 13 and 16 (model), and the model's
       reference_gap_short.
   * - E7
     - The logic bench ran on rings typed in from earlier runs, which once hid a miss.
     - major
     - The logic bench runs inside the model bench at each corner on the tables measured in the
       same run, and prints logic_failures. The typed-in rings stay as a quick test under
       `make test`.
     - logic_bench at tt, ss_hot and ff_cold (model.logic_failures): 0 at every corner on the
       schematic's tables, and 0, 2 and 0 on the extracted dco's (clean-clone CI run of a784a05).
       With the ratio feed held to the band's end codes, 0, 1 and 0 (clean-clone CI run of
       7c7766e); the miss left is ratio_across, which the ring at ss_hot cannot exercise.
   * - E8
     - The logic maps to about 14,000 cells with 591 flops and no gated clock.
     - major
     - Carried to the work on the flow, with the logic's power from the routed design.
     - Not built yet (flow on the pending list).
   * - E9
     - The header's flicker, the locked dither and the supply sensitivity outweigh a random
       estimate, and none was given apart.
     - major, stretch
     - The jitter estimate gives the three apart at ss_hot. The random period jitter from the
       extracted ring's impulse sensitivity and device noise is 0.655 ps rms, the header, boost
       and follower's flicker under 1 % of the phase noise at 1 MHz. The locked dither is
       5.30 ps peak at N = 16 (model), and the period moves by 2.20 ps a millivolt of supply
       (note on the jitter estimate, model bench run by hand on 8505d76).
     - jitter of the model bench at ss_hot (model.jitter_ps), with jitter_dither_ps and
       supply_ps_per_mv printed beside it, and jitter_tool under `make test`.
   * - E10
     - The ring bench drove vg through lumped parts, without the DAC's capacitance to vdd or the
       boost follower's gate.
     - minor
     - The ring bench drives vg from the bias and dac cells. The model's tuning flats stay on a
       source, because both drives agree within 0.003 % once settled. The rail run stays on a
       source, because the model adds the DAC's transfer at the drooped supply itself.
     - model_gain_chord on the dac-driven ring; the ring bench's rows (failure note on the ring
       bench with vg through lumped parts).
   * - E11
     - The stretch grew to 12.9 to 14.9 % as vring settled, while the kit inverter chain slowed
       8.1 to 10.0 %.
     - major
     - The droop bench prints the settled stretch beside the chain's slow-down and their ratio, and
       our own row droop_settled_high holds it at most 12 %. It is not met: 12.20, 16.93 and
       14.69 % on the extracted dco against a chain slow-down of 9.71, 10.39 and 6.33 % at tt,
       ss_hot and ff_cold (clean-clone CI run of a784a05). A source resistor on the boost took
       ss_hot down from 21.34 %, and a further fix needs the dco (failure notes on the settled
       droop stretch and on the fine step in the droop).
     - droop_settled_high at three corners.
   * - E12
     - The model's rail run wanted 20 ring edges in 45 ns and failed under about 500 MHz, and the
       kit chain's slow-down rested on two launches.
     - minor
     - The rail run is sized in ring cycles, and the chain launches every 2 ns from 160 ns before
       the step to the release.
     - The loop bench at N = 8 at tt outside CI: lock at cycle 21, ferr16 0.231 % (note on the
       closed loop). cell_stretch_pct of the droop bench at three corners.
   * - F1
     - A 3 us power-up at ff_cold set every band gate, and the ring held a DC state.
     - serious
     - Only the fastest band whose latch is set turns its gate on.
     - powerup_ramp and powerup_states.
   * - F2
     - At ff, 125 C and 1.89 V the bands overlapped 6.9 and 3.0 %, and cold starts failed at two
       ratios.
     - serious
     - High-Vt pfets in slice B, narrower floors in C and D, floor pfets.
     - overlap_7_5_ff_hot, overlap_5_3_ff_hot, cold_lock_ff_hot, cold_lock_ff_hot_low.
