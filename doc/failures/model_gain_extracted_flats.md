# Model gain off the chords on the extracted dco

## What failed

The row model_gain_chord (our own, at most 10 %) compares the model's gain at each lock code
with the two-code chord that the bias, DAC, dco and outbuf give on transistors in the same run.
With the extracted dco the model bench at tt read 59.9 % (run /tmp/runs/model_tt, the tree of
33ab1c3, model against transistors), the same figure as the clean-clone CI run of 3c455a0, which
also read 117 % at ss_hot and 14.7 % at ff_cold. The worst chord at tt was code 202 of band 2
(N = 10), where the model gave 2.317 MHz a code and the transistors 1.449 MHz a code. On the
schematic the row read 3.68 to 3.93 %. The target is the row's 10 % at every corner.

## Cause

The model's gain at a lock code is the chord of its own tuning table between code - 1 and
code + 1, so both fine flats must read the settled ring to about 0.01 % of its frequency. They
did not. We took the ring's period cycle by cycle from the waveforms of run /tmp/runs/model_tt
(schematic DAC and bias, extracted dco, tt):

- Over the fine flat at code 201 of band 2 the period went 1919.9, 1986.2, 1997.6 and 1999.2 ps
  after the step from code 175, and the window (the last 6 ns of an 8 ns flat) took the mean of
  the middle cycles, 502.03 MHz against about 500.2 MHz settled. Code 203, two codes after it,
  read within 0.5 ps of settled, so the model's gain came out 60 % high.
- The first flat of every pair follows a step between lock codes and reads fast, so the model's
  gain was above the chord at seven of the nine lock codes.
- The coarse flats, 0.14 V apart, were off too: the flat at vg = 0.418 V of band 2 read
  740.8 MHz, where the fine flats either side put the settled curve near 738.8 MHz.

Long flats at tt and at ss_hot (scratch runs of `block_tuning` with 24 ns flats on the corner's
header, not kept) show how the period settles. After a step of vg it covers most of the way in
two or three periods and reaches 0.01 % in about four to five: at tt the 3-stage band at 500 MHz
was 3.4 ps short of settled 8 ns after a step of 0.57 V and 0.4 ps short after 12 ns, and the
7-stage band at 190 MHz was 17 ps short 12 ns after a step of 0.14 V. At ss_hot the same steps
took about a fifth longer. A scratch run with vg and vring saved (tt, 3-stage band) shows two
parts: vg itself, driven by the bench through 20 kOhm into the header's gates, settles with a
time constant of about 0.7 ns, and vring then creeps by about 0.5 mV over another 3 to 4 ns. The
flats left 2 to 3 ns between the step and their windows (8 ns flats with 6 ns windows in the
3-stage band). We did not rerun the schematic dco to see why the same flats were long enough
there.

The chords on transistors agreed with the long flats: at codes 201 and 203 of band 2 (tt) the
chord run read 500.36 and 497.48 MHz and the long flats 500.00 and 497.18 MHz, 2 % apart in
gain, and at codes 68 and 70 within 0.02 %. So the ring has the gain that the chords show, and
the fault was in the tuning runs, not in the dco.

The chord windows held only one or two periods. The edges carry about 0.2 ps of numerical noise,
2 to 4 % of a two-code chord at 800 MHz, and a frequency over a 6 ns window of a long flat at
800 MHz spread by 0.045 MHz (one standard deviation), 1.5 % of the chord.

## Fix

The changes are all in `bench/block_runs.sh`:

- Every tuning flat at VDD settles for twice its window before the window opens (18, 14 and
  12 ns in the 7-, 5- and 3-stage bands, times the flat's scale), four periods or more at the
  slowest frequency that its window is sized for. The flats at the other supplies settle for
  half as long, because their windows are sized for 0.4 of the frequency.
- The chord windows hold four cycles and a tenth at 0.9 of the coarse frequency, against two
  cycles and a tenth before.
- The coarse flats of band 0 are scaled from code 96 on. At ss_hot that band runs at 199 MHz at
  code 160, and its 9 ns window held a single edge there, which stopped the block runs (run
  /tmp/runs/model_ss_hot_1). With the old flats the same window held two edges by its phase
  alone.
- At the other supplies each band is also tuned at every 64th code out to codes 0 and 255. With
  the settled tables N = 9 at ss_hot moved into band 2, band 1 was then tuned at 1.89 V over
  codes 82 to 112 alone, its code 255 was extrapolated to 366 MHz, and the supply ramp's
  calibration at 1.89 V put N = 8 in band 0, which cannot reach it (run
  /tmp/runs/model_ss_hot_2). With the outer codes the band search takes band 1 there, at code
  169.7.
- The lock codes of the full tables lay up to 2.15 codes from the coarse estimate at which the
  fine flats and chords were placed (N = 16 at ss_hot, 52.54 against 50.39 in run
  model_ss_hot_3), so the loop ran on a segment from a fine flat to a coarse flat 20 codes away.
  The block runs now add a flat at the two codes either side of each final lock code, where one
  is missing. The chords stay at the coarse estimate.

We checked the fine flats alone first: the fine runs of bands 1 and 2 at tt, rerun with the new
flats into a copy of the tables of /tmp/runs/model_tt and set against its old chords, gave 7.3 %
at worst, at N = 16, where the old chord window held two edges.

## Results

Model figures, fitted on the extracted dco with the other blocks on the schematic, from the
model bench on the block runs of 6a864e7 (runs /tmp/runs/model_tt_3, model_ss_hot_4 and
model_ff_cold_3), against the clean-clone CI run of 3c455a0. The run /tmp/runs/model_tt on the
tree of 33ab1c3 gave the same figures at tt as that CI run.

| Figure | tt | ss_hot | ff_cold | 3c455a0, tt / ss_hot / ff_cold |
|---|---|---|---|---|
| `gain_error_pct` | 0.860 | 0.999 | 0.594 | 59.9 / 117 / 14.7 |
| `relock_us` | 0.46 | 99 | 0.86 | 1.12 / 99 / 0.94 |
| `logic_failures` | 0 | 2 | 4 | 0 / 2 / 0 |
| `lock_short_pct` | 0.820 | 0.767 | 0.702 | 0.663 / 0.918 / 0.780 |
| `droop_release_short_pct` | 1.716 | 1.175 | 1.195 | 1.22 / 1.36 / 1.90 |
| `r1_short_pct` | 1.675 | 0.9997 | 1.129 | 1.10 / 1.32 / 1.87 |
| `early_droop_short_pct` | 1.245 | 1.166 | 1.686 | 1.08 / 1.23 / 1.75 |
| `gap_short_pct` | 0.835 | 0.367 | 0.614 | 0.68 / 0.41 / 0.90 |
| `ramp_lock_losses` | 0 | 0 | 0 | 0 at tt (run model_tt) |
| `step_short_pct` | 2.24 | 7.48 | 1.98 | 2.25 at tt (run model_tt) |
| CPU of the bench, s | 523 | 561 | 560 | 292 at tt (run model_tt) |

The worst chord is now 1.0 % apart. At ss_hot and ff_cold every short-cycle row is lower than
before. At tt they are higher, and the four rows that name their case are set at N = 8. The
N = 8 lock code moved from 144.4 to 143.9 in the settled tables, and the model's gain at its
chord from 2.237 MHz a code (code 145) to 1.705 MHz a code (code 144, where the chord gives
1.702). The shortest locked cycle of each ratio moved both ways as the lock codes' fractions
changed, for example from 0.663 to 0.325 % at N = 10 and from 0.533 to 0.734 % at N = 11. We did
not trace the cases at N = 8 further. The figures before came from tables that were off by up to
0.4 % at the fine flats, so we do not take them as a baseline that the settled tables must
match.

The block runs of 9b5d7d4, without the flats at the final lock codes (runs model_tt_2,
model_ss_hot_3 and model_ff_cold_2), gave the same gain figures, within 0.05 points on the
short-cycle rows, relock 0.88, 99 and 0.90 us, logic_failures 0, 2 and 0, and one ramp loss at
ss_hot (below). The 4 failures at ff_cold are the code check of short_gap_n13_1 to _4, which
allows the code to move by 2 from its value just before the gap and saw 3, from 196 to 193. In
4,000 locked cycles at N = 13 on the tables of either run the code took 193 to 196 (scratch run,
about 3 % of cycles at each of 193 and 196), so the check's reference fell on an end of the
locked dither in this run and on 195 in the run before. The check is left as it is, and the miss
is listed.

## Other figures at ss_hot

The relock and logic_bench misses follow from the dco at ss_hot as the settled tables and the
transistor chords show it, and a dco change belongs to the dco's own work.

- relock stays at 99 (never within 0.5 %) in six cases, 14 to 15, 15 to 16 and 16 to 15 with K
  10 % low and high. We traced 14 to 15 with K 10 % low on the tables of model_ss_hot_3 (scratch
  program on the model library, not kept). The loop locks within 0.34 us and then dithers
  between codes 59 and 60, which the tables put 0.56 % fast and 0.09 % slow. From 7.94 us after
  the write the code sat at 59 for 15 cycles and the 16-cycle mean reached 0.518 %. The
  transistor chords give 4.49 MHz a code at code 61 (0.60 % of f) and 5.34 MHz a code at code 53
  (0.68 %), so one code at the top of the 3-stage band is more than the 0.5 % window there.
- logic_bench keeps its 2 failures, and both follow from band 2 reaching below 400 MHz at ss_hot
  (376.0 MHz at code 255, coarse flat of model_ss_hot_4). ratio_across is not run for that
  reason. In ratio_8_15 the walk before it had left N = 8 in band 2 at code 225, where the
  tables give K = 0.0196 counts a code. We traced the case with a scratch copy of the logic
  bench (not kept). With that K the feed-forward of the logic note (section Ratio change) is
  about 357 codes, under the floor, so FEED started a new band search. The trace went through
  FEED, BAND, DAC, GAIN, DISCARD and ACQUIRE and locked after 296 cycles (5.92 us) in band 2 at
  code 60. The bench expects 1.5 us because band 2 reaches N = 15.
  The feed now loads the floor in this case and the change relocks in 0.64 us (failure note on
  the ratio feed past the floor).
- ramp_lock_losses, a listed figure without a row, was 1 with the block runs of 9b5d7d4 and is 0
  now. Calibrated at 1.71 V at N = 16 (code 50, K register 118), the loop followed the ramp up
  to code 112 at 1.89 V, held code 112 for 2.4 us after the ramp turned, and dropped the lock
  flag at 1.857 V and code 108, where the tables give 0.086 counts a code against the 0.116 of
  K. With the flats at the final lock codes the model's gain at code 50 fell from 6.65 to
  6.17 MHz a code and the case holds its lock. We did not trace it further.
- step_short_pct, also without a row, rose from 1.79 % (run model_ss_hot_2, before the outer
  codes) to 7.48 %, set at N = 8, where it was 1.68 %. Band 1 at 1.62 V is now measured at code
  0 and reaches 403.2 MHz there, where the old tables extrapolated 438.5 MHz from codes 82 and
  112. We did not trace the case.

## Cost

The bench's CPU rose from 292 s at tt (run model_tt) to 523, 561 and 560 s at tt, ss_hot and
ff_cold, within the 10 CPU-minutes a corner of the note on the model bench's CPU budget. Its
block runs took 295 to 374 s of wall time against 193 s. The settling is most of it, because the
tuning runs now simulate about twice as long as before. It adds to the CI time, which is already
over its own budget.
