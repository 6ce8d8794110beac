# Short cycles after a reference gap

## What failed

The model row reference_gap_short (our own, at most 1 %) is the shortest ring cycle after a
reference gap against the locked mean before it. The model's case locks at N = 8, 12 and 16,
removes 1, 1.5, 2, 3, 5, 10.5, 20, 40.25 and 60 reference periods and runs 500 cycles, 27 cases
a corner. On the tables of the clean-clone CI run of 66ad380 with the logic of 66ad380,
`aclk_model cases` gave these figures (model):

| Corner | gap_short_pct | Cases over 1 % |
|---|---|---|
| tt | 1.606 % | N = 8, gap 20 |
| ss_hot | 1.631 % | N = 8, gaps 20 and 60 (1.631 %), N = 12, gap 60 (1.059 %) |
| ff_cold | 1.445 % | N = 8, gaps 1 to 20 (1.445 %), N = 12, gaps 1, 1.5 and 2 (1.007 %) |

The target is 1 % at every corner.

## Cause

Every short cycle is the wide gear's proportional answer to a single count of N - 1 in
ACQUIRE, within 13 updates of the return, before the lock flag's settled test has passed. One
count moves the code by the wide Kp (0.140 / K), which is 1.75 % of the frequency at N = 8 and
1.17 % at N = 12, plus the code's rounding. The count of N - 1 comes because the loop resumes
at a code slower than its lock code, and two things put it there.

- Before the gap the narrow gear sat with e = 1 and the code at round(I - Kp e). Clearing e
  dropped Kp e (1.2 to 1.3 codes at N = 8) from the code, so the loop resumed one or two codes
  slow.
- With e = 0 at the gap, the code held is one of the two codes that the narrow gear dithers
  between, up to 0.7 code slow of the lock code. In lock the ring's phase sits at a count
  boundary, so a count of N - 1 can come on the first update after the return.

We traced each miss with a scratch build of the model (not kept) that printed the state, lock
flag, gear, count, e, integrator and code on every reference edge. All runs below are on the
tables of the clean-clone CI run of 66ad380.

| Corner, case | Before the gap | After the return | Short cycle |
|---|---|---|---|
| tt, N = 8, gap 20 | LOCKED, e = 1, I = 111.27, code 110 (lock code 110.43) | lor, 1 cycle LOST, 2 DISCARD, code 111 from the first update | count 7 on the 9th update, lock flag set one update before, GAIN 30, code 111 to 106 for 3 cycles, 1.606 % |
| ss_hot, N = 8, gaps 20 and 60 | LOCKED, e = 1, I = 190.51, code 189 (lock code 189.70) | lor, LOST, 2 DISCARD, code 191 | count 7 on the 7th (gap 20) or 6th (gap 60) update, lock flag low, GAIN 34, code 191 to 186, 1.631 % |
| ss_hot, N = 12, gap 60 | LOCKED, e = 1, I = 217.38, code 217 | lor, LOST, 2 DISCARD, code 217 | count 11 on the 13th update, lock flag set, settled test not yet passed, code 217 to 214, 1.059 % |
| ff_cold, N = 8, gaps 1 to 20 | LOCKED, e = 0, I = 161.85, code 162 (lock code 161.33) | gap 1: count 16 implausible, 2 DISCARD; gap 20: lor, LOST, 2 DISCARD; code 162 | count 7 on the 1st (gap 1) or 9th (gap 20) update, GAIN 38, code 162 to 158, 1.445 % |
| ff_cold, N = 12, gaps 1 to 2 | LOCKED, e = 0, I = 179.84, code 180 (lock code 179.76) | count 24 implausible, 2 DISCARD, code 180 | count 11 on the 3rd update, lock flag low, GAIN 57, code 180 to 177, 1.007 % |

The integrator, the freeze and the sequencer behave as designed in every case. The freeze is not
involved, because the lock flag is low or only just set.

## Attempts

Each attempt is an RTL change in `rtl/pi.sv` (attempts 6 and 7 also in `rtl/lockdet.sv` and
`rtl/aclk_logic.sv`), run with `aclk_model cases` at tt, ss_hot and ff_cold on the tables of the
clean-clone CI run of 66ad380. Every figure is from the model. The target is gap_short_pct of
1 % at each corner, from 1.606, 1.631 and 1.445 %.

Because attempts 2 to 7 soften the proportional path after a pause, we also ran a scratch case
(not kept) for what that could cost. At N = 8, 12 and 16 the locked ring was slowed or sped up
by 1, 2 and 4 % at the start of a 50-period gap or a 50-cycle hold. We then measured the relock
(the last 16-cycle mean outside 0.5 % of the target) and the shortest cycle against the target
period after a slowdown, which is the overshoot of the pull-in. That makes 36 cases a corner.

| Attempt | Change | gap_short_pct at tt, ss_hot, ff_cold | Other model figures | Scratch case: relocks over 1.5 us, worst relock, worst overshoot (tt, ss_hot, ff_cold) |
|---|---|---|---|---|
| Before | logic of 66ad380 | 1.606, 1.631, 1.445 (1, 3 and 10 misses) | | 2, 5, 5; 4.66, 5.48, 2.94 us; 1.47, 1.64, 1.52 % |
| 1 (kept) | A clear of e moves Kp e into the integrator, so the code held over the pause stays | 0.512, 1.460, 1.445 (0, 1 and 10 misses) | all unchanged | 0, 0, 5; 1.42, 1.38, 2.94 us; 1.01, 0.99, 1.52 % |
| 2 | As 1, and the narrow Kp kept after a pause from a narrow-Kp update while abs(e') <= 2 | 0.512, 0.789, 0.533 (no misses) | all unchanged | 18, 16, 16; 7.56 us, no settling within 500 cycles, 7.62 us; 1.33, 1.24, 1.96 % |
| 3 | As 2 with abs(e') <= 1, and the settled test's narrow Kp kept apart from it | 0.512, 0.789, 0.533 | all unchanged | 11, 16, 10; no settling within 500 cycles at tt and ss_hot, 7.72 us; 1.79, 1.64, 1.95 % |
| 4 | As 3, with the return to the wide Kp not bumpless | 0.512, 0.789, 0.533 | all unchanged | 4, 0, 4; 2.50, 1.40, 5.02 us; 1.79, 2.05, 2.35 % |
| 5 | As 1, and after a pause from lock the proportional term is Kp_narrow on the first count of e' and Kp_wide on the rest, until the settled test or the narrow gear | 0.512, 0.789, 0.533 | relock_us 1.94 at ss_hot and 1.04 at ff_cold, band_change_relock_us 0.36 at tt and 0.50 at ff_cold | 6, 6, 10; 7.02, 5.82, 7.22 us; 1.47, 1.64, 1.52 % |
| 6 | As 5, with the freeze not armed until that term has ended | 0.512, 0.789, 0.533 | as 5 | 4, 5, 8; 2.20, 2.86, 3.82 us; 1.77, 1.64, 1.52 % |
| 7 | As 6, the term taken only after a pause from a narrow-Kp update, never after a load | 0.512, 0.789, 0.533 | all unchanged | 4, 5, 8; 2.20, 2.86, 3.82 us; 1.77, 1.64, 1.52 % |

Attempts 2 to 7 meet the row at all three corners, and attempts 2 to 4 and 7 leave every other
figure and informational line of `aclk_model cases` as it was. They fail on the scratch case. The
first count of e after a pause cannot be told from the start of a real frequency change, so a
softer answer to it delays the pull-in. The lock flag then comes during the pull-in (its
qualifier passes with abs(e') <= 2), the freeze takes the rest of the pull-in for a droop and
restores the integrator saved at the lock flag every few cycles. In attempt 3 at tt (N = 12,
2 % slower during a gap) it fired every 11 updates from the lock flag on. Attempt 2 also kept
the narrow Kp from the lock flag on without the settled test, which is what R3 of the design
review rules out. Attempt 4 jumps the code by 2 Kp_wide - Kp_narrow when it leaves the narrow Kp, which at
ff_cold and N = 8 made a cycle 2.35 % short against the target after a 1 % slowdown (0.55 %
before). In attempts 5 and 6 the relock figures moved as well. By our reading of the RTL
the pause flag was also set after every ratio change, from the copy of the gear that the load
leaves. That was a fault of those builds rather than of the idea. Attempt 7 removes it, and the
relock figures are back at their values before the change.

Attempt 7 is the nearest to a fix, and it still makes the pull-in worse than the logic of
66ad380 on the scratch case. It leaves cycles more than 1 % short against the target where
there were none before: 1.23 % at tt for N = 16 slowed by 2 % (0.33 % before), 1.46 % at
ff_cold for N = 8 slowed by 1 % (0.55 %), and 1.12 and 1.33 % at ff_cold for N = 12 slowed by 2
and 4 % (0.67 and 0.88 %). It also takes 2.0 to 2.9 us to relock in eight N = 8 cases and one
N = 12 case where the logic of 66ad380 took 0.4 to 1.7 us, though it brings the two slowest
relocks of that logic (4.66 us at tt and 5.48 us at ss_hot) under 2 us. It trades the gap
cases for gaps with a frequency change, so we did not keep it.

Attempt 1 made one case worse. At ss_hot, N = 12, gap 60, the integrator now sits 0.83 codes
lower, so the same wide-Kp kick reaches code 213 instead of 214 and the cycle is 1.460 % short
(1.059 % before). It is the one miss left at ss_hot.

For attempt 1 the logic bench (`bench/logic_bench.sh`, model) printed 136 checks and
`failures = 0`, and its log was the same line for line as with the logic of 66ad380. `make test`
passed with the same listed misses. The only line that moved is refloss_short_n12 of the
sequence testbench (behavioural ring), whose fastest cycle after the return went from 0.71 to
0.00 %. For attempt 2 both gave the same results as for attempt 1. Attempts 3 to 7 were not run
through the logic bench or `make test`.

## Attempts with the lock flag held off

Attempts 2 to 7 failed because the lock flag came during the pull-in and the freeze then fought
it. The walk that fixed the relock after a ratio feed (note on the lock flag during the walk
after a ratio feed) holds the lock flag off until the count is back at N, so we tried the same
after a reference loss that came in lock. Every figure is from the model, run by hand through
`aclk_model cases` and `build/bin/logic_bench tables` on the tables of runs
logic_model_last_tt, logic_model_after_ss_hot and logic_model_after_ff_cold. The logic before
these attempts is that of commit f616be7 (the walk after a feed), whose figures are those of
8fc2ef9 apart from relock_us.

We rebuilt the scratch case of a frequency change during a pause (not kept). At N = 8, 12 and 16
the locked ring is slowed or sped up by 1, 2 and 4 % at the start of a 50-period gap or a
50-cycle hold, 36 cases a corner. Here the relock is taken from the start of the pause to the last
16-cycle mean outside 0.5 % of the target, so it holds the 1 us of the pause and, for a gap, the
loss detection, and no relock of a gap comes under about 1.44 us. The overshoot is the shortest
cycle against the target period after a slowdown. The hold cases gave the same lines in every
attempt, so the table gives the gap cases' mean relock and the number over 1.6 us, and the worst
figures of all 36.

| Attempt | Change | gap_short_pct (tt, ss_hot, ff_cold) | Logic bench misses | Scratch case: mean relock of the gaps, gaps over 1.6 us (tt, ss_hot, ff_cold) | Worst relock, worst overshoot, cases with the droop flag |
|---|---|---|---|---|---|
| Before | logic of f616be7, whose scratch-case lines are those of 8fc2ef9 | 0.515, 0.790, 1.446 (2 misses) | 0, 3, 0 | 1.62, 1.58, 1.82 us; 5, 4, 6 | 2.44, 2.64, 3.96 us; 1.32, 1.24, 1.53 %; none |
| 8 | After a loss in lock, the narrow Kp while abs(e') <= 1, changes of Kp bumpless. The lock flag waits for the 16-cycle count at 16 N +/- 1 with abs(e') <= 2, or 64 updates | 0.515, 0.790, 0.534 | 0, 0, 0 | 2.06, 2.08, 2.53 us; 7, 7, 10 | 3.74, 3.74, 5.52 us; 1.48, 1.64, 1.96 %; 1 at ff_cold |
| 9 | As 8 with the change into and out of the narrow Kp not bumpless | as 8 | 0, 0, 0 | 1.71, 1.67, 1.80 us; 8, 6, 7 | 2.50, 2.64, 4.08 us; 1.80, 2.05, 2.35 %; none |
| 10 | As 8, but the first count of e' either way at the narrow Kp and the rest at the wide one, until the narrow Kp takes over in lock | as 8 | 0, 0, 0 | 1.72, 1.73, 1.99 us; 3, 3, 5 | 3.14, 3.16, 4.88 us; 1.48, 1.64, 1.53 %; none |
| 10 without the wait | As 10 with the lock flag as before | not run | not run | 7.40, 2.02, 2.06 us; 6, 4, 6 | no settling within 500 cycles at tt, 6.66 and 4.88 us; 1.48, 1.64, 1.53 %; 3, 1, 0 |
| 11 | As 10, and at the end of the wait any e left goes into the integrator, as after a feed | as 8 | 0, 0, 0 | 1.53, 1.53, 1.58 us; 2, 1, 4 | 1.80, 2.64, 2.92 us; 1.45, 1.24, 1.53 %; 6, 4, 5 |
| 12 (kept) | As 11, and the lock detector's error history starts again at that drop | as 8 | 0, 0, 0 | 1.53, 1.53, 1.55 us; 2, 1, 3 | 1.80, 2.64, 2.92 us; 1.45, 1.24, 1.53 %; none |

- In attempt 8 the bumpless change to the wide Kp at abs(e') = 2 moved the integrator by
  (Kp_wide - Kp_narrow) e' the wrong way, and the wide gear's integral path took microseconds to
  pay it back. At N = 8 and 1 % fast the integrator sat 6.8 codes on the fast side.
- Attempt 9 jumps the code instead, which is the wide gear's answer to two counts at once. That
  gave the overshoot that attempt 4 had shown (2.35 % at ff_cold, N = 8, 1 % slow).
- The first build of attempt 10 kept the wide Kp in the bumpless rule, so the gear change with
  e' = 1 stepped the code by Kp_wide - Kp_narrow, 3.5 codes at N = 8. The figures above are of the
  build that moves the integrator only by the step in Kp times e' beyond its first count.
- Without the wait the freeze fired in four cases, and at tt N = 8 sped up by 2 % never settled.
  The wait is what attempts 2 to 7 lacked.
- In attempt 10 a pull-in that ends with e at 3 or 4 and the ring at N leaves e to the wide
  gear's integral path, as after a feed before the phase drop. At ff_cold, N = 12 slowed by 4 %,
  that took 3.96 us (1.50 us before). Attempt 11 drops that phase as after a feed.
- The drop left the lock detector's history at the old e, so the first update after the lock
  flag saw a rise of 3 from a negative e and the freeze fired (droop flag in 15 cases of attempt
  11, all with the ring sped up). Attempt 12 starts the history again at the drop, as a freeze
  does.

Attempt 12 meets the row at every corner on these tables and leaves every other figure of
`aclk_model cases` as it was, except relock_us at tt, 1.02 us with attempt 3 of the walk after a
feed and 1.28 us with the history restart (9 to 10 with K written 10 % high). In the scratch case
its gaps relock sooner on average than the logic of f616be7 at every corner, and its worst gap
relock is 1.80, 1.86 and 1.80 us against 2.44, 2.36 and 3.96 us with the logic of f616be7. One gap case overshoots more
than before, tt at N = 8 slowed by 2 % (1.446 % against 0.370 %), and five that overshot by 1.14
to 1.53 % now stay within 0.79 %. The worst overshoot of all 36 cases is 1.45 % at tt against
1.32 % before, and the same as before at ss_hot and ff_cold.

## Fix

After a reference loss that came with the lock flag set:

- pi answers the first count of e' either way with the narrow Kp and the rest with the wide Kp
  (`pause_quiet`, the pause relief in `rtl/pi.sv`), until the narrow Kp takes over in lock, a
  loss of lock, a search or a warm start.
- The sequencer runs the same walk as after a feed, so the lock flag waits until the count is
  back at N and any e left then goes into the integrator.
- lockdet's error history starts again at that drop.

A loss that comes before the lock flag resumes as before.

## Status

Met at every corner on the tables above (model, hand runs): 0.515 %, 0.790 % and 0.534 % at tt,
ss_hot and ff_cold, no miss of 27. The model bench runs of this RTL are in the note on the model,
section Results.
