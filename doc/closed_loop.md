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

The loop run moves every reference edge from cycle 6 on earlier by three ring periods, so the
ring starts three counts behind from a code at least 1 % slow. The droop run steps the supply
down 90 mV with a 1 ns edge a quarter period after the reference edge of cycle 20, holds it 24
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
| droop | cell_stretch_pct | Delay of ten kit inverters on the drooping supply in the droop against before it, minus one |
| both | transient_cpu_min, ring_points_cpu_min | CPU time of the closed-loop transient and of the ring points |
| both | transient_cycles | Reference cycles simulated in the closed-loop transient |

The kit cell chain is a `sky130_fd_sc_hd__inv_1` on the steady supply, driven through 1 kOhm by
a source that launches an edge every 1 ns from 20 ns before the step to 4 ns after it, then
twelve `inv_1` on the drooping supply. The delay from the first to the eleventh of these is
read at half the supply of that instant, for rising and falling launches apart, and averaged
over the launches before the step and over those of the 2 ns after the supply has come within a
tenth of the step of its low. The chain shows how much the
logic that this clock times slows under the same step, so drop_pct can be read against it.

## Results

Runs of this bench on the reworked DCO, schematic, 40 ps steps, made with `signoff sim` on the
bench's command in `build/signoff/RUN`.

| Figure | droop_tt_g, tt |
|---|---|
| Preset | code 187, 800.76 MHz (0.09 % fast), K 0.0717 counts per LSB |
| Lock flag | set at cycle 13, droop at cycle 24 with the freeze armed in the wide gear |
| drop_pct | 12.92 % (at least 2.5, and at most 12 by our own row) |
| short_pct | 1.92 %, 15.8 ns after the release (at most 1) |
| cell_stretch_pct | 9.67 % (359.4 ps to 394.2 ps through ten inverters) |

| Figure | loop_tt_g, tt | loop_ss_hot_g, ss_hot |
|---|---|---|
| preset_offset_pct | 1.21 (code 190, 790.33 MHz) | 1.31 (code 148, 789.54 MHz) |
| K (counts per LSB) | 0.0705 | 0.0481 |
| lock_cycles | 22 | 24 |
| ferr16_pct | 0.402 | 0.189 |
| narrow_held_cycles | 24 | 22 |
| power_mw | 0.902 | 0.842 |
| Transient, ring points (CPU-min) | 37.1, 3.2 | 30.5, 3.1 |

Runs of the bench with the model comparison, on the same DCO, schematic against the model
fitted in the same run. The tt and ss_hot runs used the decks' settings before the
operating-point guess and node shunt of 24ee8c8, and the ff_cold run used them with it.

| Figure | agree_loop_tt, tt | agree_loop_ss_hot, ss_hot | agree_loop_ff_cold, ff_cold |
|---|---|---|---|
| preset_offset_pct | 1.13 (band 2, code 190, 790.995 MHz) | 1.26 (band 2, code 148, 789.89 MHz) | 1.04 (band 1, code 114, 791.68 MHz) |
| K (counts per LSB), GAIN | 0.0695, 71 | 0.0479, 49 | 0.0561, 57 |
| lock_cycles | 22 | 24 | 22 |
| ferr16_pct | 0.137 | 0.070 | 0.065 |
| narrow_held_cycles | 24 | 22 | 24 |
| power_mw | 0.902 | 0.842 | 1.021 |
| agree_pct (at most 20) | 49.9 | 12.4 | 28.4 |
| Gap, where, and peak (cycles) | 1.02 at 1431.6 ns, peak 2.04 | 0.44 at 511.7 ns, peak 3.55 | 1.01 at 991.6 ns, peak 3.57 |
| Transient, ring points, block tables (CPU-min) | 16.89, 2.01, 4.90 | 16.50, 1.90, 5.65 | 18.25, 1.97, 4.52 |

Every transient ran beside its own block tables while other sessions loaded the machine. The
same tt deck took 15.41 CPU-minutes in run agree_loop_tt_base, and the sign-off run of dcd2fa7
took 15.11 at tt and 11.94 at ss_hot, so the CPU figures above are high by the load. All three
are over the 15 CPU-minutes a corner.

The model's ring runs 0.18 to 0.19 % fast at the preset code at both corners (792.83 against
791.35 MHz at code 190 at tt, 791.60 against 790.17 MHz at code 148 at ss_hot, the deck's
frequency from 180 to 250 ns). In the wide gear its phase stays within 0.45 cycles of the
deck's. At tt one count of e differs at the gear change (cycle 46), the bumpless change then
moves the model's integrator 1.46 codes away from the deck's, and the gap grows to the end of
the run (see the failure note on the agreement lost at the gear change). In a run of the same
deck at trtol 3 both runs had the same e there and the figure was 9.9 % (run
agree_loop_tt_x3), so the figure turns on that one count.

At ff_cold the model runs 0.08 % fast at the preset code (793.54 against 792.92 MHz at code 114
of band 1). In the wide gear both runs dither between codes 111 and 113, but from cycle 33 the
model's dither runs a few cycles out of step with the deck's, and the runs spend cycles 33 to
45 on different codes for 9 of the 13 cycles. The gap peaks at cycle 43.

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
is measured on the `aclk` top at every code the loop can reach:

- `agreement_tables` writes `tables/` in the run folder while the transient runs. Its CPU time is
  printed as tables_cpu_min and is not part of transient_cpu_min.
- The DAC is measured at VDD at every 4th code and at every code of the loop, and the DAC filter
  and the rail as in the model's own tables. The dco alone is tuned at every 32nd code of the
  loop's band and at codes 0 and 255 of the other two, which the model needs but the replay
  never uses.
- The loop's codes run from one above the preset down by the wide gear's proportional step at
  4 counts of e (the 3-count step and one count of the preset's slip), plus one code. They are
  stepped down in one transient of the `aclk` top with the deck's solver, step limit, reference
  and input bridges. Each code settles for five DAC filter time constants and its frequency is
  measured over the next 12 ns. One flat scatters by about 0.015 % about its neighbours, so the
  rows are a least-squares quadratic in vg through the flats. They replace the dco's rows of
  that band between the first and last code's vg.
- The same transient gives the delay from a clk_out rising edge to the change of each Gray bit
  at the logic's inputs (`count_delay`, see the measurement note). The replay's logic port
  delivers each bit's change that long after the model's ring edge, because the model's counter
  changes on the ring edge itself. The delays were 0.18 to 0.27 ns at ff_cold, 0.25 to 0.36 ns at
  tt and 0.35 to 0.50 ns at ss_hot, with g1 the fastest bit (hand runs agree_tables_CORNER of
  these functions at the presets of the CI run of 00c487a, schematic).
- `model/agree/build_agree.sh` builds the replay with the deck's RATIO, BAND, CODE, GAIN,
  FREEZE_MAX and BIAS_CYCLES, so the model runs the same host and logic as the deck.
- `model_tables edges` lists the deck's rising edges of ref_clk, which the model replays with
  the reset released at the deck's time, and of clk_out.
- The model's ring starts at a fixed phase after its start pulse, while the deck's ring takes
  its own time to start and reach clk_out. The bench replays three times and moves the start
  phase each time by the error, in cycles, of the model's last ring edge before the reference
  edge of the phase step against the deck's. After the third replay the two edges must lie
  within 1 % of a period, or the bench fails. In the first 40 ns after it starts the deck's ring
  runs 0.06 to 0.14 % slower than the `aclk` top at the same code, and at ss_hot still 0.05 %
  slower 100 ns later. The model does not follow this, so a match at an earlier edge leaves it
  ahead when the step comes.
- `agree_figures` then compares from the first reference edge after the deck's ring starts.
  The replay runs in `agree/`, so its logic trace does not overwrite the deck's.

## Run length and CPU time

Transistor runs are budgeted in reference cycles. ngspice lowers the truncation tolerance
(trtol) from 7 to 1 in a deck with XSPICE devices, and the closed-loop decks set it back to 7
with `xtrtol`, as in the ring points. The step then stays near the 40 ps limit whether the ring
runs or not. The reference, the droop's supply and the kit chain's source are B-sources on
pwl(time), because a forced step onto a PWL corner stopped the run at trtol 3 (see the failure
note on the closed-loop CPU time).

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

| Run (schematic, tt unless named) | Ring points | Transient |
|---|---|---|
| CI run of 90f1f25, loop at tt, ss_hot and ff_cold | 3.41, 3.76, 8.55 min | 21.78, 19.67, 22.25 min |
| CI run of 90f1f25, droop at tt, ss_hot and ff_cold | 3.25, 3.30, 8.65 min | 23.07, 20.70, 24.93 min |
| cpu2_droop_tt_save, with `.save`, beside hand runs | 2.28 min | 18.15 min |

The CI run ran eight benches side by side on a machine about twice as slow as the one behind
the figures below, so its minutes are comparable only with runs made there on the same day. At
ff_cold the ring points take 9 runs against 7, because band 1 is searched as well, and about
3 minutes go to operating points that fail with the first guess and are run again.

We measured the CPU time of these runs on a machine that four sessions shared, where the bench
as first landed ran 2.8 times slower than in the CI run of its landing (run loop_tt_base, see
the failure note on the closed-loop CPU time). The estimates for a CI machine divide by that
factor and are no more than estimates.

| Run (schematic, `signoff sim ... --out build/signoff/RUN`) | Ring points | Transient | Estimate on a CI machine |
|---|---|---|---|
| loop_tt_base, bench as first landed, tt | 11.2 min | 56 min, extrapolated from cycle 11 | 20 min (18 to 21 measured in CI) |
| loop_tt_e, this bench, first-cut DCO, tt | 2.8 min | 36.5 min | 13 min |
| loop_ss_hot_e, the same at ss_hot | 3.0 min | 28.9 min | 10 min |
| agree_loop_tt_base, this bench, reworked DCO, tt | 1.4 min | 15.41 min | |

The droop run simulates 79 reference cycles against the loop's 91. Its transient took 30.7
CPU-minutes at tt on the reworked DCO (run droop_tt_g), about 11 on a CI machine by the same
factor.

## CI time

signoff runs every bench and corner side by side, one core each, with as many cores as the
machine has (`-j` defaults to all of them, and `.ci/run` passes it explicitly). The runs start
in the order of the rows, so the locked rows' benches (ring, DAC, counter, bias, droop, loop,
model) start first. On 8 cores the wall time is set by the longest run, a loop transient, plus
the short runs ahead of it. On 2 cores it is the CPU total divided by two.

| Part | Per corner (CPU-min on a CI machine) | Three corners | Source |
|---|---|---|---|
| loop | 14 | 42 | estimate above |
| loop, block tables for the model | 4.4 | 13 | measured here at tt (run agree_loop_tt_x3) and taken as is |
| droop | 12 | 36 | droop_tt_g above |
| ring | 10 | 30 | budget |
| model | 3 | 9 | 8.2 min measured here at tt (model bench's own CPU figure), divided by 2.8 |
| dac, counter, bias, logic, reset, flow | | about 40 | a guess: the CI run of the first loop spent 54 of its 218 CPU-minutes outside the loop and droop benches, its ring bench included |
| Total | | about 170 | against 180 |

`.ci/run` prints the wall and CPU time of each `signoff run`, so the next CI run will replace
these estimates with its own figures.
