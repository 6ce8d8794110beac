# Closed-loop runs over their CPU budget

## What failed

The CI run of the landed loop (f9c1032) took 40 minutes on 8 cores and 218 CPU-minutes, against
30 minutes and 180. Its loop transients took 18 to 21 CPU-minutes a corner and its droop
transients 24 to 30, against 15.

The target is 15 CPU-minutes for each closed-loop transient at each corner.

## Where the time went

One loop run at tt with the bench as landed (schematic, `signoff sim signoff/aclk.toml loop
--corner tt --out build/signoff/loop_tt_base`), timed from the trace and the process's CPU time
while four sessions shared the machine. It hit the bench's 40-minute limit at cycle 11, so the
rest is extrapolated at the measured rate.

| Part | Simulated | CPU | Share |
|---|---|---|---|
| 8 ring points, 40 ns each, default solver, 20 ps steps | 320 ns | 11.2 min (60 to 102 s a point) | 17 % |
| RESET and BIAS, ring stopped, 39 reference cycles | 790 ns | 18.3 min (28 s a cycle) | 27 % |
| Warm start to cycle 52, ring running | 53 cycles | 38 min at 43 s a cycle (extrapolated) | 56 % |

The same deck ran 2.8 times slower here than in the CI run, so the shares matter more than the
minutes. Two things were not expected:

- A stopped cycle costs two thirds of a running one. The step is held at the 20 ps limit
  whether the ring runs or not, and every device is evaluated at every step.
- The step in the running loop is set by the truncation error and the breakpoints, not by the
  limit. A 300 ns piece of the closed loop at a 40 ps limit took 10,898 accepted and 2,786
  rejected steps (27 ps on average).

## Fix

- KLU and device bypass (`.options klu bypass=1`). A 40 ns ring point at code 200 took 82 s
  with the default solver and 55 s with both, and its frequency moved by 0.03 %.
- A 40 ps step limit in every deck of the bench. The same ring point took 37 s and ran 0.15 %
  slower (810.7 against 809.5 MHz), with a period spread of 5.9 ps against 2.6 ps.
- Ring points of 24 ns, measured from 8 ns. The frequency from 6 to 24 ns and from 24 to 40 ns
  differ by 0.03 %.
- BIAS of 20 cycles in place of 32, because every deck starts the bias at its DC operating
  point, and a 200 MHz reference up to the warm start while the ring is stopped.
- The droop comes 20 cycles after the warm start instead of 44, because the freeze is armed
  from the lock flag in either gear.

## The loop transient at tt, second round

The sign-off run of dcd2fa7 took 15.11 CPU-minutes for the loop transient at tt and 11.94 at
ss_hot, against the 15 a corner. We aimed at 11 or less at tt on this machine, so that a slower
CI machine keeps some margin, without changing the run's 91 reference cycles.

Today's figure, measured before any change, is 15.41 CPU-minutes (schematic, run
agree_loop_tt_base, 924 s). The bench script was edited while that run was still reading it,
so the run stopped after its transient. We ran `loop_figures` on its folder by hand and got lock
at cycle 22, 24 narrow cycles, ferr16 0.137 % and 0.902 mW.

### Where the time went

A 300 ns piece of the same deck with `rusage all` (folder build/exp/a_base, not a signoff run)
spent 73 % of its analysis time loading devices and 12 % factoring. It took 3.8 Newton
iterations a time point, and 19 % of its time points were rejected. Its average step was 28 ps
against the 40 ps limit.

From that piece and the whole run, the ring-stopped part up to cycle 2 (150 ns) costs about
0.23 CPU-s a nanosecond and the running part about 0.65, so the stopped part is about 4 % of
the run. This split is an estimate from two run lengths on a shared machine. The running part,
66 reference cycles, is where the time goes, and the narrow gear rule sets the run length, so
the cost of a cycle has to come down.

The log of every closed-loop deck holds the line "Reducing trtol to 1 for xspice 'A' devices".
ngspice lowers the truncation error tolerance from 7 to 1 in any deck with XSPICE devices, and
the control variable `xtrtol` sets another value. The ring points have no XSPICE devices and
run at 7.

### Attempts

Each change ran on a 300 ns piece beside an unchanged copy, because the load of the machine
moved the CPU time of the same deck between 93 and 118 s. The ring frequency is that of
clk_out from 180 to 250 ns, where both runs hold the preset code. The tt pieces were run
without the start-up file that signoff writes (no `ngbehavior=hsa`), and the ss_hot pieces with
it.

| Change | Corner | CPU s, changed against unchanged | Accepted and rejected steps | Ring at the preset code |
|---|---|---|---|---|
| None | tt | | 10762, 2596 | 791.35 MHz |
| `save` of the four written columns only | tt | 96.3 against 92.7 | the same | the same, output equal to the last digit |
| `.options klu bypass=1` | tt | 73.8 against 102.7 | 10764, 2617 | 789.63 MHz (-0.22 %) |
| `option bypass=1` after 2 ns, by `stop` and `resume` | tt | failed with "Too many iterations without convergence" | | |
| `set xtrtol=7` | tt | stopped at 144.5 ns with "timestep too small" | | |
| `set xtrtol=2` | tt | 87.0 against 91.6 | 9144, 1448 | 790.65 MHz (-0.09 %) |
| `set xtrtol=3` | tt | 88.9 against 118.4 | 8623, 948 | 790.44 MHz (-0.12 %) |
| `set xtrtol=3` | ss_hot | stopped at 144.5 ns with "timestep too small" | | |
| `set xtrtol=3` and `method=gear` | ss_hot | 87.4 against 91.9 | 9392, 1653 | |

Three attempts, in order:

1. Device bypass. Not taken further, because it moved the ring most and because it put the bias
   on its false state at ff_cold (see the note on that).
2. `set xtrtol=3` in the loop deck. The whole loop run at tt took 9.05 CPU-minutes for its
   transient with the same figures as at trtol 1 (run agree_loop_tt_x3, table below). At ss_hot
   the transient stopped at 144.5 ns with "timestep too small" (run agree_loop_ss_hot_x3). That
   is where the reference's first 50 MHz high phase ends, 9.5 ns after the warm start edge. A
   20 fF capacitor at ref_in moved the failure to the DAC bridge's first output and did not
   remove it. We reverted the change.
3. `set xtrtol=3` with `method=gear`. It ran through 144.5 ns at ss_hot but saved only 5 %.

| Run (schematic, tt) | trtol | Transient CPU | lock_cycles | narrow_held_cycles | ferr16_pct | power_mw |
|---|---|---|---|---|---|---|
| agree_loop_tt_base | 1 | 15.41 min | 22 | 24 | 0.137 | 0.902 |
| agree_loop_tt_x3 | 3 | 9.05 min | 22 | 24 | 0.140 | 0.904 |

### Status after the second round

The loop transient stayed at ngspice's trtol of 1 and is not cut. The best figure at every
corner was 15.41 CPU-minutes at tt (agree_loop_tt_base). With the block tables for the
model beside them, the bench as committed took 16.89 at tt, 16.50 at ss_hot and 18.25 at
ff_cold (runs agree_loop_CORNER) on the loaded machine. What was left to try:

- find why the step collapses at 144.5 ns at trtol 3 (ss_hot), for example with the fast
  reference ending on a falling edge or with a longer first 50 MHz cycle, and take trtol 3 if
  it then runs at every corner;
- device bypass, once the operating point at the fast process no longer depends on it.

## Both closed-loop transients, third round

The clean-clone CI run of 00c487a (schematic) took 23.67, 20.01 and 26.92 CPU-minutes for the
loop transient at tt, ss_hot and ff_cold, and 20.91, 17.01 and 23.11 for the droop transient.
The whole CI took 227 CPU-minutes against 180, and these six transients were 132 of them.

The target is 15 CPU-minutes for each transient at each corner. We aimed at 11 or less on this
machine, so that a slower CI machine keeps some margin.

### Why the step collapsed at trtol 3

We reran 300 ns of the CI run's ss_hot loop deck by hand with the start-up file that signoff
writes (folders build/exp/ss_*, not signoff runs). With `set xtrtol=3` it stopped at 144.5 ns
as before, on "timestep too small; timestep = 5e-23: trouble with node vrefsrc#branch".

- The ring is still stopped at 144.5 ns (it starts at about 178 ns), and the logic is quiet.
  144.5 ns is the first corner of the reference's first 50 MHz falling edge.
- At trtol 3 the steps with the ring stopped sit at the 40 ps limit. From well before the warm
  start edge every accepted point lay on one 40 ps grid, and the corners at 134.5, 135.5 and
  144.5 ns lay on it as well.
- Each 40 ps step loses a little to rounding. The last point before the stop, written in
  binary, was 1.4449999999999537e-07 s, 4.6e-21 s short of the corner after 225 steps.
- With XSPICE devices in a deck, ngspice drops a breakpoint only when it lies within 10 delmin
  of the last point (4e-21 s at a 40 ps limit) or within 100 units of the last place. The
  corners at 134.5 and 135.5 ns fell inside that and were dropped. The one at 144.5 ns fell
  just outside, so ngspice forced a step of 4.6e-21 s to reach it.
- Newton cannot converge on a step that small, because the capacitance at ref_in behind rref
  turns into a conductance of about 1e6 S and rounding alone moves the current in vrefsrc by
  more than abstol. The step was cut until it fell under delmin.
- At trtol 1 the truncation error keeps the steps below the limit and off any grid, so no point
  comes that close to a corner.

Two other candidates did not remove it:

- A 2 fF load on the nodes that the adc_bridge reads (ref_clk and g4_l to g0_l) cut the
  step-to-step ringing on ref_clk after the warm start edge from 3.8 mV to 0.09 mV. The piece
  then ran at trtol 3, but it stopped at 144.5 ns in the same way at trtol 5 and 7.
- `.options minbreak=2e-15` in the deck changed nothing. A small deck showed that the option
  does not change which corners ngspice hits in this build.

### Fix

- The reference, the droop's supply and the kit chain's source are B-sources on pwl(time). Their
  waveform is the same, but their corners are no longer breakpoints, so no step is forced onto
  them. The supply reaches vdd through a 0 V source named vdd, so that i(vdd) is still the
  IP's current. The dac_bridge's breakpoints remain. They come 110 ps after an accepted point
  (10 ps in the adc_bridge and 100 ps in the logic), so they do not lie on a grid of 40 ps
  steps, and none of the whole runs below stopped on one.
- `set xtrtol=7` in the closed-loop deck. That is the value that ngspice uses in a deck without
  XSPICE devices, so the loop now runs at the tolerance of the ring points that set its preset
  and K.

300 ns pieces of the CI run's decks with the B-source reference (folders build/exp, run one or
two at a time on the shared machine, so their CPU seconds are rough):

| Piece | trtol | CPU s | Accepted and rejected steps | Newton iterations | Ring at the preset code (180 to 250 ns) |
|---|---|---|---|---|---|
| ss_x1, PWL reference as in CI | 1 | 101.8 | 9854, 1988 | 43232 | 790.85 MHz |
| ss_b3 | 3 | 96.6 | 7965, 651 | 33659 | 790.40 MHz |
| ss_b7 | 7 | 91.5 | 7567, 94 | 30335 | 790.11 MHz |
| tt_b7 | 7 | 75.7 | 7675, 214 | 32245 | 790.98 MHz |
| ff_b7 (ff_cold) | 7 | 125.9 | 7756, 286 | 35193 | 791.84 MHz |

The pieces hold mostly the stopped ring, so they understate the saving on a whole run.

### Whole runs

Each run is `signoff sim signoff/aclk.toml BENCH --corner CORNER --out build/signoff/RUN` on the
schematic, beside the sessions of other helpers, and is compared with the clean-clone CI run
of 00c487a (trtol 1, PWL sources). The presets, K and GAIN came out the same as in the CI run
at every corner.

Loop entry at trtol 7 (runs cpu_loop_CORNER_b7):

| Figure | tt, CI | tt, b7 | ss_hot, CI | ss_hot, b7 | ff_cold, CI | ff_cold, b7 |
|---|---|---|---|---|---|---|
| transient_cpu_min | 23.67 | 6.85 | 20.01 | 6.54 | 26.92 | 10.28 |
| lock_cycles | 22 | 22 | 23 | 23 | 22 | 23 |
| narrow_held_cycles | 24 | 24 | 23 | 23 | 24 | 23 |
| ferr16_pct | 0.213 | 0.287 | 0.190 | 0.117 | 0.084 | 0.049 |
| power_mw | 0.933 | 0.936 | 0.866 | 0.870 | 1.029 | 1.034 |
| freq_final_mhz | 800.54 | 799.95 | 798.82 | 800.92 | 799.29 | 800.37 |
| agree_pct | 12.6 | 10.6 | 48.5 | 10.5 | 53.0 | 51.8 |
| tables_cpu_min | 8.25 | 5.51 | 8.98 | 6.42 | 8.88 | 6.42 |

- The codes follow the CI run's cycle for cycle, with the dither between codes a cycle or two
  apart. At ff_cold one count of 15 at cycle 11 set lock a cycle later.
- At tt both runs end on code 183, and the ring there runs 0.07 % slower at trtol 7 (799.95
  against 800.54 MHz). That moves ferr16 from 0.213 to 0.287 %. One code is worth about 0.45 %
  at tt, so the figure also turns on which code the last 16 cycles hold.
- agree_pct at ss_hot fell from 48.5 to 10.5 %. The block tables that the model is fitted to
  run without XSPICE devices, at trtol 7, and so does the loop deck now. We did not look further
  into the change. At ff_cold the row is still missed, as in the CI run.
- The rising edges of ref_clk moved by up to 14 ps against the CI run at ss_hot once the ring
  runs (0.5 ps on average), and the period of clk_out from 1.2 to 1.5 us spread over 8.5 ps
  against 8.7 ps in the CI run.

Droop entry at trtol 7 (runs cpu_droop_CORNER_b7; the ff_cold run was stopped by hand once the
first two showed the figures moved):

| Figure | tt, CI | tt, b7 | ss_hot, CI | ss_hot, b7 |
|---|---|---|---|---|
| transient_cpu_min | 20.91 | 7.08 | 17.01 | 6.87 |
| t_lock_ps | 1249.15 | 1250.17 | 1248.69 | 1248.60 |
| t2_ps | 1394.51 | 1402.17 | 1390.08 | 1368.44 |
| drop_pct | 10.42 | 10.84 | 10.17 | 8.76 |
| short_pct | 0 | 0 | 0.964 | 0.257 |
| chain_delay_ps | 359.9 | 390.5 | 470.5 | 483.2 |
| chain_droop_delay_ps | 395.1 | 404.7 | 521.3 | 525.7 |
| cell_stretch_pct | 9.80 | 3.63 | 10.80 | 8.79 |

The droop's figures rest on single periods and on the 36 to 48 ps delay of one kit inverter,
and steps held near 40 ps do not resolve them: the cell stretch at tt fell from 9.8 to 3.6 %
and the drop at ss_hot from 10.2 to 8.8 %. We did not take trtol 7 for the droop entry.

## Every bench, fourth round

The clean-clone CI run of 90f1f25 (schematic) took 50 minutes of wall time and 346 CPU-minutes
on a machine that runs about twice as slow as the one behind the figures above, against the 30
minutes and 180 CPU-minutes that CI may take. The CPU-minutes below were printed by the benches
of that run, which ran eight benches side by side.

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop transient | 21.78 | 19.67 | 22.25 |
| droop transient | 23.07 | 20.70 | 24.93 |
| loop's block tables | 14.35 | 18.02 | 18.60 |
| ring points, loop | 3.41 | 3.76 | 8.55 |
| ring points, droop | 3.25 | 3.30 | 8.65 |
| model bench, block runs and cases | 18.05 | 20.86 | 17.10 |

The ring, counter, DAC and bias benches print no CPU time. Figures of this round are compared
only with runs made on the same machine on the same day, side by side where the table says so.

### Saved vectors

No deck held a `.save`, so ngspice kept every node and branch of the circuit at every time
point. Every deck now saves exactly the vectors that it writes or reads (closed loop, ring
points, timing run, agreement tuning, block tables, ring, counter, DAC and bias). Each kind was
run on a piece of the CI run's own deck at tt, once as it was and once with the `.save`, the
two side by side with signoff's start-up file (folders /tmp/cpu2/pieces, hand runs, not kept
in the project). Every written file came out byte-identical, and so did the printed figures of
the DAC, bias and counter decks.

| Piece (schematic, tt) | CPU s, as it was | CPU s, with `.save` | Peak memory, MB |
|---|---|---|---|
| ring point, band 2 code 185, 24 ns | 22.4 | 20.7 | 677 to 661 |
| droop deck, first 300 ns | 196.1 | 187.4 | 871 to 680 |
| agreement tuning on the aclk top, first 110 ns | 151.3 | 150.9 | 779 to 661 |
| block chord, band 2, first 60 ns | 48.1 | 47.4 | 460 to 405 |
| block dco tuning, band 2 fine, 68 ns | 15.2 | 15.3 | 226 to 200 |
| block filter step, 25 ns | 8.1 | 7.6 | 413 to 405 |
| block rail step, 45 ns | 10.9 | 11.9 | 220 to 200 |
| ring bench, three band runs and one change | 36.3 | 33.2 | 247 to 211 |
| counter bench, 800 and 2000 MHz | 54.4 | 52.9 | 220 to 220 |
| DAC bench | 58.1 | 56.0 | 295 to 260 |
| bias bench | 35.7 | 33.5 | 677 to 630 |

Whole runs with `signoff sim` at tt:

| Run (schematic, tt) | Commit | CPU |
|---|---|---|
| cpu2_ring_tt_base, beside cpu2_ring_tt_save | 90f1f25 | 448.3 s |
| cpu2_ring_tt_save | with `.save` | 471.7 s |

The ring runs printed the same figures and wrote the same 39 files. The droop run with `.save`
(cpu2_droop_tt_save, run beside the pieces above) wrote a waveform, logic trace and ring points
byte-identical to the CI run's at tt, in 18.15 CPU-minutes for the transient and 2.28 for the
ring points. That run stopped after its transient, because the bench script was edited while
the run was still reading it, so it printed no figures.

The `.save` cuts the memory of a closed-loop run by a fifth or more. Its effect on CPU time is
within the spread of side-by-side runs (the whole ring bench ran 5 % slower with it), apart from
the long closed-loop pieces: 4 % on the droop piece here, and 190 against 221 CPU-s on a 300 ns
piece of the loop deck at tt with the same output (folder /tmp/savetest, schematic). It does not
bring CI near its budget.

### Other cuts looked at

None of these was made, because each would move a figure or a tolerance.

- Ring points at ff_cold cost 8.6 CPU-minutes against 3.3 to 3.8. Band 2 runs too fast there at
  code 255, so band 1 is searched and the run takes 9 points against 7, and those points take
  about 37 s against 29 s at tt. The rest, about 3 minutes a run, is four operating points that
  failed with the first or second guess (codes 112, 113 and twice 120, 40 to 50 s each, through
  gmin and source stepping). In the CI run two decks at ff_cold (the droop's ring point at code
  101 and its closed loop) found their operating point by source stepping after both gmin
  steppings had failed, so a retry cannot start any earlier than it does now.
- In the loop's block tables, the aclk tuning run takes about 18 of the 21 minutes of wall time at
  tt (file times of the CI run). It holds adc_bridge devices, so it runs at trtol 1, while the
  loop deck that it stands for runs at 7 since the third round. A trtol of 7 there would cut the
  tables most, but it moves the tables and agree_pct. The dco runs of the two bands that the
  replay does not use took 23 and 26 s at tt and 36 and 33 s at ff_cold. The model needs a curve
  for every band, and the model is out of this round.
- The counter's f_max_mhz is the highest frequency below the first one that fails, so at ss_hot
  (1400 MHz) the runs at 1800 and 2000 MHz decide nothing. The deck cannot judge a count inside
  ngspice, and each run costs the same, so the cut would be about two tenths of the counter bench
  at that corner.
- The loop run ends at cycle 68, where lock had held 22 to 24 cycles in the narrow gear in the CI
  run, against the 16 that the row needs. A run that ends once 16 are held would save up to 8 of
  91 cycles, but it moves narrow_held_cycles, and a fixed shorter end fails the row if lock comes
  as late as the design review's models allow (cycle 27).

### Status after the fourth round

The closed-loop transients and the block tables stay over their budget. The largest cut left
is the aclk tuning run's trtol, which belongs with the tolerances and agreement work.

## Clean-clone CI run of 66ad380

This run (schematic, empty HOME) had the `.save` of the fourth round and the aclk tuning run of
the block tables at the loop deck's trtol of 7. It took 26 minutes 36 seconds of wall time and
140 CPU-minutes (138.4 user, 1.9 system) on 8 cores, against 30 minutes and 180 CPU-minutes.
Two other sessions ran ngspice beside it, with a load average of up to 11.7, so its minutes are
if anything high. The machine was not the one behind the fourth round's table.

| Part (CPU-min) | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop transient | 9.10 | 8.12 | 9.53 |
| droop transient | 10.30 | 8.98 | 11.01 |
| loop's block tables | 3.65 | 4.71 | 4.74 |
| ring points, loop | 1.49 | 1.85 | 4.12 |
| ring points, droop | 1.08 | 1.19 | 4.55 |
| model bench, in all | 7.35 | 8.02 | 7.22 |

Every closed-loop transient is within its 15 CPU-minutes here. The loop's block tables fell from
14 to 19 minutes to under 5, more than the machine alone explains, because the aclk tuning run
now integrates at trtol 7. The figures of the loop and droop entries are in the note on the
closed loop. The loop transient at tt took 21.78 CPU-minutes in the run of 90f1f25 and 9.10
here, on a deck that has since gained only its `.save` and the wide gear's change in the logic.
A machine as slow as that one would put this run over its budget again. The droop transient, the
largest part left, is the subject of the next round.

## Droop transient, fifth round

In the clean-clone CI run of 90f1f25 the droop transient took 23.07, 20.70 and 24.93
CPU-minutes at tt, ss_hot and ff_cold, with the whole deck at trtol 3 and eight benches side by
side. The target is 15 a corner, and we aimed at 12 or less at the CI's load. trtol 7 over the
whole run moves the droop's figures (third round), so we tried trtol 7 only in the parts of the
run that no figure is taken from, within one transient.

### Changing trtol inside one transient

ngspice applies `xtrtol` where it copies the task's tolerances into the circuit, at the start
of every analysis and again at every `resume`. A stop, a new `xtrtol` and a resume therefore
change trtol part way through one transient:

```
set xtrtol=7
stop when time ge 4.1998e-07
tran 10p 1.285e-06 0 40p
delete all
set xtrtol=3
resume
```

We checked this on a small deck (an RC with a diode and an adc_bridge, 200 ns at a 2 ns step
limit, hand runs in build/exp/tiny). With a stop at 100 ns, every point before it was the same
as in a run at 7 throughout, and the second 100 ns held 114 points against 111 in a run at 3
and 81 in a run at 7. The log prints "Override trtol to N" at each resume. Three points for
anyone who uses it:

- `stop when time >= T` is refused with "Syntax error parsing breakpoint specification", and
  the run then goes on at the first trtol with no error. `ge` is accepted. A bench that changes
  trtol this way must find each "condition met" line in the log.
- The stop time becomes a breakpoint, so the run stops exactly on it. We put every stop half a
  step (20 ps) off the 40 ps grid, for the reason given in the third round.
- By our reading of DCtran in the ngspice source, a resume sets the breakpoint tolerance from
  the step limit (2e-15 s) in place of 10 delmin. We did not measure what that changes.

### Runs

droop_figures takes the locked period over the 8 cycles before the step, the kit chain's
launches from 20 ns before the step to 4 ns after it, and short_pct from every period after
the step. The schedule that we tried (runs droop_CORNER_s3b) was:

| From | trtol | Part of the run |
|---|---|---|
| 0 | 7 | ring stopped, warm start, locking up to cycle 14 |
| 10 cycles before the step (419.98 ns) | 3 | locked period, step, second period, kit chain |
| 2 cycles after the step (659.98 ns) | 7 | held droop |
| 2 cycles before the release (1059.98 ns) | 3 | release and the 8 cycles after it |

A run with the first change alone, as first planned, is the same deck as s3b up to 660 ns, so
its figures at the step would be those of s3b. Its only saving would be the first part's points,
2 to 4 % of the run (1153 of 38195 at tt). We did not run it.

The baseline runs droop_CORNER_x3a (the bench of 66ad380) give the drop and stretch that row D2
of the Design review quotes from the CI run of 90f1f25 (11.13, 9.10 and 8.71 %, and 7.30, 9.57
and 7.70 %), and the fourth round found the waveform of such a run byte-identical to
the CI run's. Plain runs of one deck at trtol 3 therefore show no spread at all. To see how far the figures of a trtol-3 run move when only its time points change, runs
droop_CORNER_c33 take the same stops with trtol 3 in every part, and runs droop_CORNER_c33q the
same with the stops 10 ps off the grid in place of 20 ps. The bench changes behind s3b, c33 and
c33q are not kept in the project.

Each run is `signoff sim signoff/aclk.toml droop --corner CORNER --out build/signoff/RUN` on the
schematic, made on the same day on this machine, at most two at a time. The s3b runs at ss_hot
and ff_cold ran beside the x3a run of their corner, in a separate worktree, and the one at tt
overlapped its x3a run for about half of its time. The c33 and c33q runs ran beside one another
or beside an s3b run. The CI run and another session loaded the machine during the first tt
runs (load average about 12 on 8 cores) and hardly at all during the others. In every run the
preset, K and GAIN came out as in x3a, vdd_step_mv was 90 and release_short_pct equalled
short_pct.

| tt | x3a | c33 | c33q | s3b |
|---|---|---|---|---|
| transient_cpu_min | 8.30 | 8.56 | 8.10 | 7.80 |
| Accepted time points | 38195 | 38185 | 38167 | 35618 |
| t_lock_ps | 1251.2 | 1251.1 | 1251.1 | 1251.1 |
| t2_ps | 1407.8 | 1408.4 | 1408.9 | 1404.6 |
| drop_pct | 11.13 | 11.16 | 11.20 | 10.93 |
| short_pct | 0.340 | 0.343 | 0.362 | 0.369 |
| short_at_ns | 1270.8 | 1265.8 | 1283.4 | 1253.2 |
| chain_delay_ps | 378.55 | 379.82 | 380.24 | 381.73 |
| chain_droop_delay_ps | 406.19 | 407.42 | 405.80 | 409.02 |
| cell_stretch_pct | 7.30 | 7.27 | 6.72 | 7.15 |
| ring_points_cpu_min | 1.21 | 1.14 | 1.45 | 1.09 |

| ss_hot | x3a | c33 | c33q | s3b |
|---|---|---|---|---|
| transient_cpu_min | 6.81 | 6.79 | 8.73 | 5.80 |
| Accepted time points | 35695 | 35704 | 35691 | 33905 |
| t_lock_ps | 1249.2 | 1249.2 | 1249.2 | 1249.3 |
| t2_ps | 1374.2 | 1373.7 | 1374.8 | 1374.3 |
| drop_pct | 9.10 | 9.06 | 9.14 | 9.09 |
| short_pct | 0.139 | 0.171 | 0.176 | 0.155 |
| short_at_ns | 1253.3 | 1283.3 | 1282.0 | 1249.5 |
| chain_delay_ps | 481.56 | 479.50 | 479.47 | 480.09 |
| chain_droop_delay_ps | 527.64 | 527.63 | 527.01 | 527.16 |
| cell_stretch_pct | 9.57 | 10.04 | 9.92 | 9.81 |
| ring_points_cpu_min | 1.27 | 1.25 | 1.23 | 1.16 |

| ff_cold | x3a | c33 | c33q | s3b |
|---|---|---|---|---|
| transient_cpu_min | 10.55 | 9.83 | 9.81 | 8.84 |
| Accepted time points | 41126 | 41127 | 41147 | 37201 |
| t_lock_ps | 1249.0 | 1249.1 | 1249.1 | 1249.1 |
| t2_ps | 1368.1 | 1363.5 | 1363.5 | 1364.4 |
| drop_pct | 8.71 | 8.39 | 8.39 | 8.45 |
| short_pct | 0.705 | 0.664 | 0.729 | 0.675 |
| short_at_ns | 1276.3 | 1271.3 | 1276.3 | 1236.6 |
| chain_delay_ps | 309.48 | 309.43 | 310.14 | 312.38 |
| chain_droop_delay_ps | 333.32 | 335.86 | 328.21 | 333.12 |
| cell_stretch_pct | 7.70 | 8.54 | 5.83 | 6.64 |
| ring_points_cpu_min | 3.53 | 3.26 | 3.78 | 3.36 |

- The three trtol-3 runs of a corner spread over 0.07 percentage points in drop_pct at tt, 0.08
  at ss_hot and 0.32 at ff_cold, and over 0.6, 0.5 and 2.7 points in cell_stretch_pct. The
  chain's figure moves most because it resolves an inverter delay of 31 to 48 ps with steps of
  up to 40 ps.
- At ff_cold c33 and c33q agree at the step (drop_pct 8.39 %, t2_ps 1363.5) and differ from
  x3a, so part of that spread may come from the resume itself rather than from the extra
  points.
- At ss_hot every figure of s3b lies within the spread of the trtol-3 runs, apart from t_lock_ps
  in its last printed digit (1249.3 against 1249.2 ps). At ff_cold all but chain_delay_ps do
  (312.38 ps against 309.43 to 310.14).
- At tt five figures of s3b lie outside it: drop_pct 10.93 % against 11.13 to 11.20, t2_ps
  1404.6 against 1407.8 to 1408.9, short_pct, chain_delay_ps and chain_droop_delay_ps. The
  logic trace of s3b is the same as that of x3a up to cycle 49 (every count and code), so the
  ring's state at the step differs, not the loop's.
- The same work took 407 and 524 CPU-s (c33 and c33q at ss_hot) with the machine hardly loaded,
  so a single run's CPU time is good to no better than about 25 %. The time points do not
  depend on the load: s3b had 6.7, 5.0 and 9.5 % fewer than x3a. Its transient took 6, 15 and
  16 % less CPU than x3a.

### Why trtol saves so little here

Points of x3a and s3b by part of the run, with the share of steps at the 40 ps limit:

| Part | tt, x3a | tt, s3b | ss_hot, x3a | ss_hot, s3b | ff_cold, x3a | ff_cold, s3b |
|---|---|---|---|---|---|---|
| 0 to 135 ns, ring stopped | 25.2 a ns, 96 % | 25.1, 99 % | 25.1, 99 % | 25.1, 99 % | 25.4, 94 % | 25.1, 99 % |
| 135 to 420 ns, locking | 30.3, 56 % | 26.2, 83 % | 28.1, 65 % | 25.3, 91 % | 32.6, 43 % | 26.6, 79 % |
| 420 to 660 ns, step | 31.0, 51 % | 30.9, 51 % | 28.5, 60 % | 28.5, 60 % | 33.6, 36 % | 33.7, 37 % |
| 660 to 1060 ns, held droop | 29.5, 61 % | 26.0, 84 % | 27.6, 64 % | 25.2, 94 % | 32.0, 46 % | 26.5, 81 % |
| 1060 to 1285 ns, release | 30.8, 52 % | 30.8, 52 % | 28.4, 60 % | 28.4, 60 % | 33.5, 38 % | 33.4, 38 % |

A point cost 13 ms at tt and 10 to 15 ms at the other corners, with no clear difference between
trtol 3 and 7, so the CPU time follows the points. At trtol 3 a third to two thirds of the steps
with the ring running already sit at the 40 ps limit, and the limit allows no fewer than 25
points a ns. Even
with every step at the limit, a run would have 16 % fewer points than x3a at tt and 22 % fewer
at ff_cold. No trtol schedule brings 23 CPU-minutes at the CI's load down to 12.

### Kit cell chain

The chain is 13 kit inverters (26 transistors) against 812 transistors in the aclk top, counted
from the netlists, so it adds about 3 % to the cost of every point. Its launches barely add
points: the part that holds them had 31.0 points a ns at tt against 30.3 before it. Its source
already switches only around the step, and we found nothing more to cut there.

### Attempts

| Attempt | Target | Today's figure | Change | Result |
|---|---|---|---|---|
| trtol by stop and resume, small deck | a trtol change that takes effect within one run | | `stop when time ge`, `set xtrtol`, `resume` | works. `>=` is refused and leaves the run at the first trtol |
| trtol 7 away from the step and release (s3b) | 12 CPU-min a corner at the CI's load, figures within the trtol-3 spread | 8.30, 6.81, 10.55 CPU-min here (x3a) | schedule above | 7.80, 5.80, 8.84 CPU-min. Figures within the spread at ss_hot, five outside it at tt |
| trtol 7 up to 10 cycles before the step only | the same | the same | first change alone | not run. The same figures at the step as s3b, 2 to 4 % fewer points |

### Status after the fifth round

Not taken. The droop entry stays at trtol 3 over the whole run, and bench/closed_loop.sh is
unchanged. The trtol schedule saved 5 to 10 % of the points and moved drop_pct and t2_ps at tt
outside the spread of three trtol-3 runs.

The cost is set by the 40 ps step limit and the 838 transistors evaluated at each point. What
is left would move a figure or a tolerance:

- a step limit over 40 ps, which moves the ring's frequency, and the ring points that give the
  preset and K would have to follow it;
- device bypass, which moved the ring by 0.22 % and put the bias on its false state at ff_cold
  (second round);
- a shorter run, although the 24 cycles before the droop and the 8 after the release are part
  of what the bench tests;
- the kit chain in a deck of its own, which saves about 3 % and moves cell_stretch_pct.

The droop transient took 8.30, 6.81 and 10.55 CPU-minutes here (x3a) against 23.07, 20.70 and
24.93 in the CI run of 90f1f25, so the machine and its load count for more than any cut above.

## Clean-clone CI runs of 28a460e and 6e27024

Both runs are of the same circuits and benches as 66ad380, with the reference-gap change in the
logic. The run of 28a460e had one other session running ngspice beside it for most of its time.
The run of 6e27024 had the machine to itself.

| Part (CPU-min), tt / ss_hot / ff_cold | 28a460e | 6e27024 |
|---|---|---|
| loop transient | 11.59 / 10.21 / 12.53 | 10.81 / 9.38 / 11.52 |
| droop transient | 11.57 / 10.51 / 14.22 | 10.36 / 9.78 / 13.58 |
| loop's block tables | 4.35 / 5.94 / 5.65 | 3.98 / 5.45 / 5.17 |
| ring points, loop | 1.37 / 1.66 / 4.27 | 1.36 / 1.57 / 4.16 |
| ring points, droop | 1.55 / 1.46 / 4.61 | 1.51 / 1.41 / 4.22 |
| model bench, in all | 7.86 / 9.15 / 8.12 | 7.12 / 8.11 / 8.27 |
| whole `.ci/run`, wall and CPU | 30 min 14 s, 161 | 26 min 21 s, 155 |

The quiet run took more CPU than the run of 66ad380 beside two other sessions (155 against 140
CPU-minutes), so run-to-run spread on this machine is about a tenth. The droop transient at
ff_cold, 13.58 CPU-minutes, has the least margin against its 15.

## Clean-clone CI run of 9053cab

This run has the header change of 61c0d6e, which puts the 800 MHz lock points at lower codes of
the 3-stage band (152 against 183 at tt). Only light document work ran beside it. The whole
`.ci/run` took 20 minutes 41 seconds of wall time and 130 CPU-minutes (128.7 user, 1.6 system).

| Part (CPU-min) | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop transient | 9.10 | 7.95 | 9.41 |
| droop transient | 9.70 | 8.18 | 10.72 |
| loop's block tables | 4.06 | 4.04 | 4.49 |
| ring points, loop | 1.49 | 1.36 | 2.17 |
| ring points, droop | 1.51 | 1.12 | 2.27 |
| model bench, in all | 6.53 | 7.35 | 6.98 |

The ring points at ff_cold took about half the time of the earlier runs. We did not look into
why, beyond the change of cell.
