# Closed-loop benches

The loop and droop benches run the whole IP on transistors (refbuf, bias, dac, dco, outbuf,
graycnt and the kit buffers of the `aclk` top) with the logic joined through d_cosim. Both are
entries of one script, `bench/closed_loop.sh loop|droop`, which signoff runs once per corner.
Each run measures again what it needs at its corner and shares nothing with other runs.

## How a run is built

1. Ring points. Short transients of the `aclk` top with the code and band held by sources find
   the band (the fastest band whose code 255 runs at 0.9 of 800 MHz or below), the preset code by
   false position on the measured tuning curve, and K from two points 16 codes apart.
2. Preset. The loop entry takes the first code at least 1 % slow, the smallest code whose
   frequency is 0.99 of the target or below. The droop entry takes the code nearest the target.
3. Block tables. The loop entry then starts the model's tables for its band and preset in the
   background, one ngspice process at a time, while the transient runs (see Model agreement).
4. Logic. `bench/build_cosim.sh` builds the logic with the preset band, code, GAIN and
   FREEZE_MAX (255), and with a BIAS state of 20 cycles (see below).
5. Timing run. The logic alone, on an ideal clock, gives the reference edge at which the warm
   start is taken (cycle 0 of the trace).
6. Closed loop. The deck is written with the reference, the supply and, for the droop, a chain
   of kit cells, and run once.
7. Figures. `loop_figures` and `droop_figures` measure the waveform and the logic trace. A
   read-back mismatch of the register host, or a trace with no `host: ok`, fails the run.
8. Agreement. The loop entry waits for its tables, replays its own run on the model and
   compares the two with `agree_figures` (see Model agreement). A failed block run fails the
   bench.

CI runs both entries at N = 16. A run by hand can set another ratio of 8 to 16 in the
environment (`CLOSED_LOOP_RATIO=8 signoff sim signoff/aclk.toml loop --corner tt`), and the band,
preset, K, logic build and model replay follow it.

The loop run moves every reference edge from cycle 6 on earlier by three ring periods, so the
ring starts three counts behind from a code at least 1 % slow. The droop run steps the supply
down 90 mV with a 1 ns edge a quarter period after the reference edge of cycle 24, holds it 24
cycles and steps it back up.

## Figures

| Bench | Figure | Meaning |
|---|---|---|
| loop | lock_cycles | First cycle from which the lock flag stays set to the end |
| loop | ferr16_pct | Mean frequency error over cycles 25 to 40, from the continuous ring phase |
| loop | power_mw | Mean of vdd times its current over cycles 35 to 50 |
| loop | narrow_held_cycles | Cycles at the end of the run with lock set in the narrow gear |
| loop | preset_offset_pct | Frequency of the preset code below the target, positive when slow |
| loop | agree_pct | Largest gap between the model's phase error and the deck's, as a share of the deck's peak |
| loop | peak_cycles, gap_cycles, gap_at_ns, compared_edges | The peak and the gap behind agree_pct, where the gap lies, and how many reference edges were compared |
| loop | tables_cpu_min | CPU time of the block runs for the model, ngspice included |
| droop | drop_pct | 1 - T_lock / T2, with T2 the second period after the step |
| droop | short_pct | Largest shortening of a period after the step against T_lock |
| droop | settled_stretch_pct | Mean period from 40 ns after the step to the release against T_lock, minus one |
| droop | cell_stretch_pct | Delay of ten kit inverters on the drooping supply in the droop against before it, minus one |
| droop | settled_to_cell_ratio | settled_stretch_pct / cell_stretch_pct |
| droop | chain_launches, chain_droop_launches | Launches of the kit chain behind its delay before and in the droop |
| both | transient_cpu_min, ring_points_cpu_min | CPU time of the closed-loop transient and of the ring points |
| both | transient_cycles | Reference cycles simulated in the closed-loop transient |

The kit cell chain is a `sky130_fd_sc_hd__inv_1` on the steady supply, driven through 1 kOhm by
a source that launches an edge every 2 ns from 40 ns before the step to the release, then twelve
`inv_1` on the drooping supply. The delay from the first to the eleventh of these is read at half
the supply of that instant, for rising and falling launches apart. It is averaged over the
launches of the 160 ns before the step (79 of them) and over those from the supply's arrival
within a tenth of the step of its low to 2 ns before the release (238). A single launch
scatters by several percent, because the step resolves an inverter delay of 31 to 48 ps to a
few points. The chain shows how much the logic that this clock times slows under the same step,
so drop_pct and settled_stretch_pct can be read against it.

The drop in the second period is not the whole stretch. The ring goes on slowing for about
40 ns after the step, so the droop entry also prints the mean period from 40 ns after the step
to the release, and our own row droop_settled_high holds that stretch to 12 %.

## Results

The current figures are from the clean-clone CI run of 9053cab (schematic, with the model of
agree_pct fitted to block runs of the same run), whose dco has slices C and D of the header on
high-Vt pfets. No other heavy work ran on the 8-core machine during the run.

| Loop entry | tt | ss_hot | ff_cold |
|---|---|---|---|
| Preset (preset_code, preset_offset_pct) | band 2, code 155, 789.50 MHz, 1.31 % slow | band 2, code 109, 789.80 MHz, 1.28 % slow | band 1, code 112, 791.76 MHz, 1.03 % slow |
| K (counts per LSB), GAIN | 0.0613, 63 | 0.0553, 57 | 0.0554, 57 |
| lock_cycles | 24 | 24 | 23 |
| ferr16_pct | 0.041 | 0.077 | 0.025 |
| narrow_held_cycles | 22 | 22 | 23 |
| power_mw | 0.940 | 0.874 | 1.035 |
| agree_pct (at most 20) | 6.82 | 3.50 | 4.25 |
| Gap, where, and peak (cycles) | 0.21 at 1311.6 ns, peak 3.14 | 0.13 at 571.7 ns, peak 3.58 | 0.15 at 1491.6 ns, peak 3.42 |
| Gray bit delays, g4 to g0 (ns) | 0.350, 0.355, 0.358, 0.253, 0.310 | 0.485, 0.493, 0.496, 0.350, 0.421 | 0.255, 0.266, 0.275, 0.189, 0.238 |
| Transient, ring points, block tables (CPU-min) | 9.10, 1.49, 4.06 | 7.95, 1.36, 4.04 | 9.41, 2.17, 4.49 |

| Droop entry | tt | ss_hot | ff_cold |
|---|---|---|---|
| Preset (preset_code, preset_offset_pct) | band 2, code 152, 799.24 MHz, 0.09 % slow | band 2, code 105, 801.50 MHz, 0.19 % fast | band 1, code 109, 799.55 MHz, 0.06 % slow |
| K (counts per LSB), GAIN | 0.0631, 65 | 0.0565, 58 | 0.0550, 56 |
| T_lock, T2 (ps) | 1250.95, 1391.10 | 1248.23, 1377.45 | 1249.09, 1368.59 |
| drop_pct (at least 2.5, and at most 12 by our own row) | 10.07 | 9.38 | 8.73 |
| short_pct (at most 1), where | 0.43 at 1267.4 ns | 0.18 at 1274.3 ns | 0.62 at 1271.3 ns |
| cell_stretch_pct, chain delay before and in the droop | 8.21, 380.2 to 411.5 ps | 10.03, 480.8 to 529.0 ps | 8.09, 305.9 to 330.6 ps |
| Transient, ring points (CPU-min) | 9.70, 1.51 | 8.18, 1.12 | 10.72, 2.27 |

Every figure in these tables that a row judges is met at every corner. Every closed-loop
transient took 7.95 to 10.72 CPU-minutes, under the 15 a corner. At ff_cold the ring points took
2.17 and 2.27 CPU-minutes against 1.1 to 1.5 at the other corners, because band 1 is searched as
well and a point whose operating point falls back is run again with the next guess. The run's
printed figures do not say how many retries were made. In the clean-clone CI run of 66ad380,
with the cell before the header change, the same points took 4.12 and 4.55 CPU-minutes with
four retries in each run.

Against that run of the earlier cell the 3-stage presets moved to lower codes (155 against 185
at tt, 109 against 146 at ss_hot in the loop entry), K fell at tt from 0.071 to 0.061 and rose
at ss_hot from 0.049 to 0.055 counts per LSB, and the ff_cold runs, which stay in band 1, moved
little. The comparison row by row is in the note on the DCO crossings, section "Attempt 3 in
the closed loop".

The agreement turns on single counts of e. When the deck and the model differ by one count at
the gear change, the bumpless change moves the model's integrator about 1.5 codes from the deck's
and the gap grows to the end of the run. The tables run therefore reads the ring as the loop deck
integrates it, at every loop code, and the model holds the ring's own lag behind vg. In the
clean-clone CI run of 408b17c agree_pct was 1.59, 4.62 and 2.21 % at tt, ss_hot and ff_cold
(model against the extracted dco with the other blocks on the schematic), with gaps of 0.057,
0.131 and 0.071 cycles against peaks of 3.60, 2.84 and 3.23, and the block tables took 13.3,
10.0 and 12.7 CPU-minutes beside transients of 15.7, 12.9 and 16.0. Between the counts that
differ the model stays within about 0.03 to 0.07 cycles of the deck, and offline replays with 50
ppm of noise on the rows (40 seeds a corner) stayed under 10 % (note on the model agreement at
the gear change, attempt 5, whose replays match this run's figures).

## Settled stretch, kit chain and a loop run at N = 8

The droop entry gained the settled stretch and the kit chain over every launch in the droop, and
the rail run of the tables is sized in ring cycles (failure notes on the settled droop stretch,
on the kit chain from two launches and on the rail run for a slow ring). These runs are
`signoff sim signoff/aclk.toml BENCH --corner CORNER` on the schematic, at commit 4fcde1f,
with the figures of the clean-clone CI run of 9053cab as the runs before.

| Droop entry | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|---|
| drop_pct | 10.07 | 10.20 | 9.38 | 9.27 | 8.73 | 9.36 |
| short_pct | 0.43 | 0.38 | 0.18 | 0.17 | 0.62 | 0.98 |
| settled_stretch_pct (at most 12 by our own row) | 14.77 | 14.77 | | 14.14 | | 12.69 |
| cell_stretch_pct | 8.21 | 7.36 | 10.03 | 9.79 | 8.09 | 8.90 |
| Launches before and in the droop | 18, 2 | 79, 238 | 18, 2 | 79, 238 | 18, 2 | 79, 238 |
| settled_to_cell_ratio | | 2.01 | | 1.44 | | 1.43 |
| Transient, ring points (CPU-min) | 8.70, 1.85 | 8.05, 1.86 | 8.18, 1.12 | 6.51, 1.05 | 10.72, 2.27 | 8.21, 1.86 |

The tt figures before are from a run of beba246 on this machine, which gave the CI run's figures
to every printed digit, and its settled stretch was read again from that run's waveform. The
settled stretch misses our own 12 % at every corner.

The kit chain sits on the ideal drooping supply and cannot load the ring, so the moves of
drop_pct and short_pct come from the time steps that its launches add to the deck. At ff_cold
short_pct rose from 0.62 to 0.98 %, at the release (release_short_pct 0.98 %), within 0.02 % of
the row's 1 %. That margin is numerical as much as it is the circuit's, and it was not traced
further in this round.

The loop entry at N = 8 and tt (run n8_loop_tt, `CLOSED_LOOP_RATIO=8`, not part of CI) took band
0, code 113 at 395.67 MHz (1.08 % slow), K 0.0299 counts per LSB and GAIN 31. Its rail run at the
preset lasted 89.9 ns and gave a lag of 0.425 ns. The run locked at cycle 21, held the narrow gear
25 cycles at the end and gave ferr16_pct 0.231 %, power_mw 0.535 and agree_pct 2.61 (gap 0.084
of a peak of 3.21 cycles). The transient took 5.21 CPU-minutes, the ring points 1.22 and the
block tables 3.63. Every loop row that the bench prints was met at N = 8.

The loop entry at N = 16 and tt (run new_loop_tt) gave the CI run's figures to every printed
digit: lock at cycle 24, ferr16_pct 0.0407 %, 22 cycles in the narrow gear, power_mw 0.940 and
agree_pct 6.82. Its rail run at the preset lasted 49.5 ns and gave a lag of 0.353 ns. The
transient took 6.64 CPU-minutes, the ring points 1.28 and the block tables 3.01.

## Droop entry on the extracted dco

These runs are `signoff sim signoff/aclk.toml droop --corner CORNER` on s2/droop, with the
extracted dco and the other blocks on the schematic. The runs marked before are of the cells of
33ab1c3. The others have the DAC's filter capacitor returned to vdd (note on the DAC and bias)
and the droop deck's 20 ps step limit.

| Droop entry | tt | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|
| Run | droop_tt_1 | droop_ss_hot_0 | droop_ss_hot_1 | droop_ff_cold_0 | droop_ff_cold_1 |
| Preset (band 2), K (counts per LSB) | code 67, 0.0413 | code 50, 0.1152 | code 50, 0.1151 | code 137, 0.0692 | code 137, 0.0692 |
| drop_pct (at least 2.5, and at most 12 by our own row) | 7.48 | 12.21 | 11.01 | 8.90 | 10.11 |
| short_pct (at most 1) | 0.669 | 0.262 | 0.006 | 1.356 | 0.502 |
| settled_stretch_pct (at most 12 by our own row) | 12.22 | 21.63 | 21.74 | 14.55 | 14.69 |
| cell_stretch_pct | 9.43 | 10.07 | 10.41 | 9.17 | 6.44 |
| Transient, ring points (CPU-min) | 13.57, 1.68 | 9.06, 1.81 | 14.85, 1.78 | 13.47, 3.30 | 16.48, 3.30 |

The 20 ps limit added 5.8 and 3.0 CPU-minutes to the transient at ss_hot and ff_cold. Where the
drop and the short cycle come from, and the hand decks behind the changes, are in the failure
notes on the droop drop on the extracted dco and on the droop short cycle at ff_cold. The settled stretch is still
over our own 12 % at every corner (failure note on the settled droop stretch).

## Model agreement

`agree_figures LOOP_WAVEFORM MODEL_RING MODEL_REFERENCE --ratio N [--from T]` compares the
phase error of the transistor run with the model's, as the agreement row asks. The model's files
hold its ring and reference rising edges, one time in seconds a line.

- At each reference edge k, phi(k) = P(t_k) - N k, with P the ring phase interpolated between
  ring rising edges. The model's reference edges pair one for one with the deck's from the first
  deck edge at or after `--from`, each within a quarter period.
- Edge numbering can differ between the runs by whole cycles, so the model's phi moves by the
  whole number that brings its first point nearest the deck's. The model must start at the
  deck's fractional phase.
- The settled phase is the mean of the deck's last 8 points, and the peak is the deck's largest
  distance from it. agree_pct is the largest |phi_model - phi_deck| as a share of the peak.

At least 16 paired edges and a peak of at least 0.5 cycles are needed, or the tool fails.

The loop entry runs the comparison at every corner from tables made in its own run. The supply
stays at VDD in this bench, so the tables hold that supply alone, and the ring of the loop's band
is measured on the `aclk` top across every code the loop can reach:

- `agreement_tables` writes `tables/` in the run folder while the transient runs. Its CPU time is
  printed as tables_cpu_min and is not part of transient_cpu_min.
- The DAC is measured at VDD at every 4th code and at every code of the loop, and the DAC filter
  and the rail as in the model's own tables. The rail run is at the preset code and is sized in
  cycles of the preset's frequency (see the failure note on the rail run for a slow ring). The dco alone is tuned at every 32nd code of the
  loop's band and at codes 0 and 255 of the other two, which the model needs but the replay
  never uses. These coarse flats settle for a quarter of the time that the model bench gives
  them, because no figure of this bench reads them.
- The loop's codes run from one above the preset down by the wide gear's proportional step at
  4 counts of e (the 3-count step and one count of the preset's slip), plus one code. Every one
  of them is a flat in one transient of the `aclk` top with the deck's solver, step limit,
  input bridges and B-source reference: the highest held 10 reference periods for the start to
  die away, then the lowest held 3, then each code upward by one held one period. Each flat's
  frequency is the ring's phase over the next two whole periods, interpolated between ring
  edges, ending a quarter period before a reference edge, and each loop code's row is its own
  flat. They replace the dco's rows of that band between the first and last code's vg. In hand
  runs r7_tt, r7_ss_hot and r7_ff_cold of this run on the decks of loop_tt, loop_ss_hot and
  loop_ff_cold, the rows lay within 0.014 % of the deck's frequency over whole periods at every
  code that the deck held (note on the model agreement at the gear change, attempt 5).
- The step from the highest code to the lowest gives the ring's own lag behind vg: the phase
  that the ring loses against its new frequency from the step to the flat's window, over the
  step in frequency, less the DAC filter's time constant. It was 1.09, 2.02 and 1.28 ns at tt,
  ss_hot and ff_cold in those hand runs. The model puts it between vg and the ring's frequency.
- The same transient gives the delay from a clk_out rising edge to the change of each Gray bit
  at the logic's inputs (`count_delay`, see the measurement note). The replay's logic port
  delivers each bit's change that long after the model's ring edge, because the model's counter
  changes on the ring edge itself. The delays were 0.19 to 0.28 ns at ff_cold, 0.25 to 0.36 ns at
  tt and 0.35 to 0.50 ns at ss_hot, with g1 the fastest bit (clean-clone CI run of 9053cab,
  schematic).
- `model/agree/build_agree.sh` builds the replay with the deck's RATIO, BAND, CODE, GAIN,
  FREEZE_MAX and BIAS_CYCLES, so the model runs the same host and logic as the deck.
- `model_tables edges` lists the deck's rising edges of ref_clk, which the model replays with
  the reset released at the deck's time, and of clk_out.
- The model's ring starts at a fixed phase after its start pulse, while the deck's ring takes
  its own time to start and reach clk_out. The bench replays three times and moves the start
  phase each time by the error, in cycles, of the model's last ring edge before the reference
  edge of the phase step against the deck's. After the third replay the two edges must lie
  within 1 % of a period, or the bench fails. For about 100 ns after it starts the deck's ring
  runs up to 0.1 % slower than it settles, as the `aclk` top does after its start (0.08 % in the
  first period and 0.03 % in the next four at tt, hand run e2, extracted dco with the other
  blocks on the schematic). The model does not follow this, so a match at an earlier edge leaves
  it ahead when the step comes.
- `agree_figures` then compares from the first reference edge after the deck's ring starts.
  The replay runs in `agree/`, so its logic trace does not overwrite the deck's.

## Run length and CPU time

Transistor runs are budgeted in reference cycles. ngspice lowers the truncation tolerance
(trtol) from 7 to 1 in a deck with XSPICE devices. The loop deck sets it back to 7 with
`xtrtol`, as in the ring points, and the step then stays near the 40 ps limit whether the ring
runs or not. The droop deck sets it to 3, because its figures turn on single periods and on the
delay of kit cells. It also limits the step to 20 ps, because at 40 ps, where 36 to 65 % of its
steps sat, consecutive periods of the extracted ring alternated by about 1 % at a fixed code at
ff_cold and set short_pct there (failure note on the droop short cycle at ff_cold). The reference, the droop's supply and the kit chain's source are B-sources on pwl(time),
because a forced step onto a PWL corner stopped the run at trtol 3 (see the failure note on the
closed-loop CPU time).

| Run | Before the warm start | After it | Reference cycles (transient_cycles) |
|---|---|---|---|
| loop | 23 edges at 200 MHz (115 ns) | to cycle 68 | 91 |
| droop | 23 edges at 200 MHz (115 ns) | to cycle 56 | 79 |

The loop run ends at cycle 68 because the narrow gear comes no sooner than 24 cycles after the
lock flag, which the design review's models put at cycle 16 to 27, and the run must then hold
lock 16 cycles in that gear. The droop run starts its droop at cycle 24, holds it 24 cycles and
ends 8 cycles after the release.

Every deck saves only the vectors that it writes (`.save`), which cut the peak memory of a
300 ns piece of the droop deck from 871 to 680 MB with a byte-identical output. The CPU time
moved by no more than the spread of side-by-side runs (see the failure note on the closed-loop
CPU time, fourth round).

The CPU time of each part is under CI time below, and older runs are in the failure note on the
closed-loop CPU time.

## CI time

signoff runs every bench and corner side by side, one core each, with as many cores as the
machine has (`-j` defaults to all of them, and `make ci` passes it explicitly). The runs start
in the order of the rows, so the locked rows' benches (ring, DAC, counter, bias, droop, loop,
model) start first. On 8 cores the wall time is set by the longest run, a loop transient, plus
the short runs ahead of it. On 2 cores it is the CPU total divided by two.

In the clean-clone CI run of 9053cab the whole `.ci/run` took 20 min 41 s of wall time and 130.3
CPU-minutes on 8 cores. The sign-off run took 1145 s of wall time and 128.0 CPU-minutes of that
(7593 s user and 85 s system), and the build and the tests the other 2.3. This is within the
30 minutes and 180 CPU-minutes that CI may take. No other heavy work ran on the machine during
the run.

| Clean-clone CI run | Wall | CPU-minutes | Closed-loop transients (CPU-min a corner) | Machine |
|---|---|---|---|---|
| 9053cab | 20 min 41 s | 130.3 | loop 7.95 to 9.41, droop 8.18 to 10.72 | quiet |
| 6e27024 (earlier cell) | 26 min 21 s | 155.2 | loop 9.38 to 11.52, droop 9.78 to 13.58 | quiet |
| 66ad380 (earlier cell) | 26 min 36 s | 140.3 | loop 8.12 to 9.53, droop 8.98 to 11.01 | two other ngspice sessions, load average up to about 11.7 |

The two quiet runs differ by about 25 CPU-minutes, and the loaded run of 66ad380 lies between
them. The dco changed between 6e27024 and 9053cab, and what made the difference was not traced.
The clean-clone CI run of 90f1f25 took 50 minutes and 346 CPU-minutes on a machine about twice as slow, over both
limits, so the margin depends on the machine.

The loop, droop and model benches print their own CPU time (CPU-minutes, ngspice included, run
of 9053cab):

| Part | tt | ss_hot | ff_cold | Three corners |
|---|---|---|---|---|
| loop, transient | 9.10 | 7.95 | 9.41 | 26.46 |
| loop, ring points | 1.49 | 1.36 | 2.17 | 5.02 |
| loop, block tables for the model | 4.06 | 4.04 | 4.49 | 12.59 |
| droop, transient | 9.70 | 8.18 | 10.72 | 28.60 |
| droop, ring points | 1.51 | 1.12 | 2.27 | 4.90 |
| model, block runs | 6.33 | 7.17 | 6.67 | 20.17 |
| model, whole bench (block runs included) | 6.53 | 7.35 | 6.98 | 20.86 |
| Printed in all (model as a whole bench) | | | | 98.4 |

The ring, dac (three corners and ten mismatch samples), counter and bias benches print no CPU
time, and neither do the logic, reset and freeze commands. The loop and droop figures leave out
the logic builds, the timing runs, the figures and the replays. All of these together took the
other 29.6 CPU-minutes of the sign-off run, which the run does not split further. The run
records no wall time for each bench either, so which run set the 19 minutes of the sign-off run
was not seen.
