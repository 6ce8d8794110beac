# One-count kick of the wide gear in lock

## What failed

The droop bench's row droop_short asks that no cycle be more than 1 % shorter than the locked
mean period. In the clean-clone sign-off run of 90f1f25 it gave short_pct = 1.82 % at ff_cold
(schematic). The model's case 3 (90 mV held 24 cycles, 0 to 40 cycles after the lock flag, after
a warm start and after a ratio change) printed early_droop_short_pct 1.64 % at tt, 1.55 % at
ss_hot and 1.09 % at ff_cold in the same run (model).

Our target is every cycle within 1 % of the locked mean while the lock flag is set, in either
gear, at every corner and every ratio from 8 to 16. We aim at 0.8 % or less with the code's
rounding included. The wide gear must keep what it is for: cold lock within 10 us, relock within
1.5 us, a wide-gear bandwidth of at most 5 MHz, lock within 40 cycles from a preset 1 % slow in
the loop bench, and the narrow gear only after the transient has settled (R3 of the design
review).

## Cause

The freeze is armed from the lock flag, so the droop bench's droop (cycle 24, lock flag at cycle
13) comes in the wide gear. In the trace of the sign-off run the freeze ends at cycle 52 with e
cleared, the count reads 15 at cycle 53 because the ring's phase sits at a count boundary (the
count read 17 at cycle 25 for the same reason), and e = 1 moves the code from 109 to 106 for
three cycles. K is 0.054 counts an LSB there, so the wide Kp (0.140 / K) is 2.6 codes, rounded
to 3.

One count of e moves the frequency by K Kp / N, plus up to half a code of rounding:

| Gear | K Kp | N = 16 | N = 8 |
|---|---|---|---|
| Wide | 0.140 | 0.88 % | 1.75 % |
| Narrow | 0.0388 | 0.24 % | 0.49 % |

The wide gear with the lock flag set therefore cannot hold 1 % whenever e wobbles by one count,
and only the narrow Kp fits under 0.8 % at N = 8. The model shows the same. In case 3 at tt,
ratio 8 after a ratio change, a count of 7 forty cycles after the lock flag moved the code from
111 to 106 at GAIN 30 and made a cycle 1.64 % short (hand trace on the tables of the sign-off
run of 90f1f25, not kept).

## Attempts

Each attempt was an RTL change, run with `aclk_model cases` on the model tables of the sign-off
run of 90f1f25 at all three corners and with the loop-run and freeze testbenches (behavioural
ring). The figures are early_droop_short_pct at tt, ss_hot and ff_cold (model).

| Attempt | Change | early_droop_short_pct | Side effects |
|---|---|---|---|
| Before | main at 90f1f25 | 1.64, 1.55, 1.09 | |
| 1 | Dead band in the wide gear with the lock flag: Kp acts on e less one count, the integrator on every count | 1.57, 2.11, 1.47 | the one-count phase step of bw_wide fired the freeze at every ratio, so bw_wide_mhz was not printed; r1_misses 18, 18 and 20 |
| 2 | Narrow Kp, wide Ki in the wide gear from the first update with e' = 0 after the lock flag | 1.29, 1.55, 1.01 | loop-run case gain20_low (K at 0.58 of GAIN, phase step at cycle 11) gave ferr16 -0.539 % and never took the narrow gear; step_5pct_n12 ended 0.119 % off |
| 3 | As 2 with the narrow Ki as well | 1.29, 1.55, 1.01 | gain20_low -0.559 %, no narrow gear |
| 4 | As 2, taken only once the gear rule's 16-cycle test has passed (kept) | 1.64, 1.55, 1.09 | step_5pct_n12 ended 0.119 % off |
| 5 | As 4, and also set by every freeze | 1.29, 1.55, 1.01 | gain20_low -0.539 %, no narrow gear |

A dead band removes the proportional answer to a one-count step, which the wide gear is for.
In gain20_low the lock flag sets at cycle 13, before the 1 % preset is paid back at 0.58 of the
gain. The phase step then fires the freeze at cycle 14, and its restore puts back code 128, the
preset of the lock flag's update (scratch copy of the loop-run testbench with the kept logic).
In attempts 2, 3 and 5 the narrow Kp takes over from there and leaves the rest of the transient
to the integrator, which is the hand-over that R3 rules out.

## Fix

We kept attempt 4. With the lock flag set, the wide gear takes the
narrow Kp once the last 16 counts sum to 16 N +/- 1 with |e'| <= 1 (lockdet's `settled`, the
gear rule's test), on the first such update with e' = 0, and keeps its own Ki until the gear
change. The change of Kp goes through the bumpless rule and moves the integrator by nothing,
because e' is 0. Lock loss returns the wide Kp, bumpless as well.

In the droop bench's run the count held 16 from cycle 6, so the settled test passes at about
cycle 21, before the droop at cycle 24, and a one-count wobble after the release moves the
code by 0.72 codes (one code after rounding) instead of 3.

Model figures, `aclk_model cases` on the model tables of the sign-off run of 90f1f25, before
(main at 90f1f25) and after (this branch), by hand:

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after | Limit |
|---|---|---|---|---|---|---|---|
| cold_lock_us | 6.665 | 6.665 | 5.925 | 5.925 | 6.405 | 6.405 | at most 10 |
| relock_us | 1.16 | 1.00 | 2.22 | 2.26 | 1.20 | 1.08 | at most 1.5 |
| bw_wide_mhz | 2.563 | 2.563 | 2.492 | 2.492 | 2.997 | 2.997 | at most 5 |
| bw_narrow_mhz | 0.491 | 0.492 | 0.522 | 0.524 | 0.486 | 0.486 | 0.3 to 0.7 |
| ferr_mean_pct | 0.0157 | 0.0175 | 0.0120 | 0.0143 | 0.0166 | 0.0190 | at most 0.05 |
| lock_short_pct | 0.537 | 0.538 | 0.719 | 0.717 | 0.665 | 0.658 | own, at most 0.5 |
| early_droop_short_pct | 1.641 | 1.641 | 1.549 | 1.549 | 1.087 | 1.087 | own, at most 1 |
| droop_release_short_pct | 1.717 | 1.639 | 1.817 | 1.748 | 1.448 | 1.099 | own, at most 1 |
| r1_short_pct, r1_misses | 1.323, 5 | 1.244, 4 | 1.695, 6 | 1.631, 8 | 1.006, 3 | 0.989, 0 | every cycle within 1 % |
| gap_short_pct, gap_misses | 1.323, 1 | 1.606, 1 | 1.695, 9 | 1.631, 3 | 1.462, 12 | 1.445, 10 | every cycle within 1 % |
| step_error_pct | 0.110 | 0.064 | 0.074 | 0.072 | 0.087 | 0.037 | none set |
| step_short_pct | 2.454 | 2.022 | 2.534 | 2.087 | 2.204 | 2.186 | none set |
| band_change_relock_us | 0.34 | 0.34 | 99 | 99 | 0.40 | 0.42 | none set |
| ramp_lock_losses | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

`aclk_model chords` printed the same lines before and after. The case 3 misses that are left are
of two kinds:

- Droops 0 to 10 cycles after the lock flag at N = 8 (1.64 % at tt after a ratio change, 1.15 %
  at ss_hot and 1.09 % at ff_cold after a warm start) come before the settled test has passed.
  The freeze then restarts the history, so the wide Kp acts for at least 16 updates after the
  release, and a one-count wobble there gives the old kick.
- Droops after a ratio change to 16 (1.29 % at tt, 1.55 % at ss_hot, 1.01 % at ff_cold, 0 to 40
  cycles after the lock flag) restore an integrator about a code under the lock code, and
  the model's release alone makes cycles 0.7 to 0.8 % short at N = 16 (the D2 droops of the same
  runs). At tt the restore gives code 182 against a lock code of 183.03, which runs 0.48 % fast.
  This is the restore's own rounding and the integrator's distance from the lock code, not the
  kick. Before the change the bumpless gear change happened to lift the integrator by a code
  there, so droops 30 and 40 cycles after the lock flag passed at tt and 40 at ff_cold.

The R1 and gap figures move because the loop enters the narrow gear from a different integrator
fraction. Their misses at N = 8 are narrow-gear cycles after a tracked frequency drop, which this
change does not touch.

The logic testbenches pass with one more listed miss. The lasting 5 % step at N = 12
(step_5pct_n12, FREEZE_MAX 64) ends 0.119 % off over its last 64 cycles against the test's
0.1 %, where it read 0.090 % before. In a scratch copy of the freeze testbench its 64-cycle error
swings from -0.137 to +0.109 % over about 170 cycles in the narrow gear, so where the last
window falls decides the case, as for step_2pct_n8. The loop-run cases keep a worst |ferr16| of
0.392 %, lock by cycle 34 and the narrow gear by cycle 58. The logic bench (run
build/signoff/wide_logic, model) printed 136 checks and `failures = 0`, with relock 0.22 to 1.00
us within a band and 5.08 to 6.00 us across bands.

## Status

Open for droops that come before the settled test has passed and for the restore's rounding at
N = 16.

In the clean-clone CI run of 66ad380, with the fix, the droop bench gave short_pct 0.34, 0.14
and 0.70 % at tt, ss_hot and ff_cold (schematic, met), and the model's case 3 gave
early_droop_short_pct 1.64, 1.55 and 1.09 % (model, open under our own row early_droop_short).
With slices C and D of the dco's header on high-Vt pfets, the clean-clone CI run of 9053cab gave
short_pct 0.43, 0.18 and 0.62 % (schematic, met) and early_droop_short_pct 1.65, 1.15 and 1.09 %
(model, open). Its case 3 misses after a ratio change to 16 come at ff_cold only.
