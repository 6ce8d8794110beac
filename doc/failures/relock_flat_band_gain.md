# Relock with K from a flat part of band 1

## What failed

The relock row (at most 1.5 us) read 2.34 us at ss_hot (model, run model_base_ss_hot, as in the
run lead_model_ss_hot). One case of 28 failed: N = 11 to 10 in band 1 with K written 10 %
low. The 16-cycle error came within 0.5 % at 0.32 us and left it again until 2.34 us. With the
tuning tables corrected (model_tuning_first_flat.md) the same case gave 2.20 us (model_fix1_ss_hot).

The same correction moved the tt tables by a few hundredths of a code, and the case 14 to 13 with
K 10 % low at tt then took 6.38 us (model_fix1_tt), against 1.36 us before.

## Cause at ss_hot

At ss_hot band 1 flattens toward code 0. K is 0.0188 counts an LSB at code 90 (N = 11) and
0.0300 at code 131 (N = 10), so with GAIN written 10 % low the loop runs at 1.8 times its design
gain after the change. The warm start has no search points, so the feed-forward extrapolates with
that K and sets code 152 against the 131.7 needed. The wide gear locks by cycle 20. In the narrow
gear one count of e then moves the code by 2.3 codes, 0.7 % of frequency at N = 10, and the
16-cycle error swings between -0.9 and +0.6 % as e steps between 0 and 1 (scratch trace of the
model on the tables of model_fix1_ss_hot, not kept).

## Cause at tt, fixed

The trace of 14 to 13 showed the lock flag set while the ring still ran about 2 % slow, with a
count of 12 in every fourth cycle. The freeze is armed from the lock flag, the tail of the
acquisition raised e by 3 within the window, and the freeze restored the integrator of 18 updates
back, which was a code from before the lock flag (119 against the 106 needed). The same happened
every 20 cycles until FREEZE_MAX ran out after 255 cycles.

A freeze now restores the state of W updates back or the state left by the update that set the
lock flag, whichever is later (`depth` in `rtl/lockdet.sv`). A droop that starts W or more
updates after the lock flag is restored exactly as before. After the change the case took
1.44 us at tt (model_final_tt). The logic bench kept 0 failures of 136 and the freeze bench gave
the same 49 figures as before (runs model_final_logic and model_final_freeze, RTL on the model
and on the behavioural ring). The droop and loop benches on transistors were not rerun. In the
droop bench the droop comes 11 cycles after the lock flag, so its freeze may now restore a later
state than before, still one from before the droop.

## Attempts at ss_hot

The target is 1.5 us. Today's figure is 2.20 us (model_final_ss_hot).

| Attempt | Change | Result |
|---|---|---|
| 1 | Narrow gear: the code held to the two codes around the integrator while abs(e) is 1 or less | 1.26 us at ss_hot, but lock_short_pct 0.825 % and bw_narrow_mhz 0.313 with the freeze fired at N = 8 (tables of model_base_ss_hot); not kept, see the note on the locked short cycle |
| 2 | GAIN trimmed after each ratio change made in lock: 1024 abs(dN) / abs(dcode) from the integrator at the write to a code average (about 8 updates) at the gear change, serial divider in `rtl/feed.sv`, taken within a factor of 2 of GAIN | 1.30, 1.36 and 1.12 us at ss_hot, tt and ff_cold (GAIN went from 17 to 27 in the failing case), but the logic bench failed ratio_10_14 on the typical ring at 5.20 us; not kept |
| 3 | Attempt 2 taken only when it raises GAIN; attempt 2 as it was on top of the depth fix | ratio_11_14 failed the logic bench at 5.20 us; ratio_10_14 failed it at 4.90 us; not kept |
| 4 (kept) | After a feed the lock flag waits until the count is back at N, and any e left then goes into the integrator (note on the lock flag during the walk after a ratio feed) | 11 to 10 at ss_hot in 0.50 us; relock_us 0.96 us at ss_hot, 1.02 us at tt and 0.78 us at ff_cold (tables of logic_model_last_tt, logic_model_after_ss_hot and logic_model_after_ff_cold); 1.28 us at tt with the history restart of the reference-gap fix |

In attempt 2 the trim first used the integrator at the lock flag and gave GAIN 18. In the wide
gear the integrator sits up to 14 codes from the code, because the proportional path carries the
unpaid phase, so the code average is needed. Scaling GAIN by hand in the failing case showed that
the outcome is not monotonic in GAIN (last 16-cycle mean outside 0.5 % at cycles 18, 60, 51 and
20 for GAIN 19, 23, 26 and 29), so the narrow gear's limit cycle, not K alone, sets the figure.

## Status

Met with attempt 4. 11 to 10 at ss_hot is within 0.5 % from 0.50 us on, and the worst case of
the sweep at ss_hot is 9 to 8 with K 10 % low (0.96 us). We did not trace 11 to 10
with attempt 4. The trace of 12 to 11 at tt in the note on the lock flag during the walk shows
the mechanism that we expect here: the phase left at the end of the walk goes into the
integrator, so the narrow gear starts from the code that the loop held at N. The model bench
runs of this RTL are in the note on the model, section Results.
