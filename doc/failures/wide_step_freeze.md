# Wide-gear step fires the freeze at N = 8

## What failed

The model row bandwidth_wide (at most 5 MHz) printed no figure at ss_hot (run model_base_ss_hot,
as in run lead_model_ss_hot). At N = 8 the model's step test, a 2-count phase step of
the reference in ACQUIRE, fired the droop freeze, and the bench drops a response that the freeze
has touched. N = 12 and 16 gave 2.24 and 2.64 MHz. The target is a figure at every corner, at
most 5 MHz.

## Cause

The freeze is armed from the lock flag in either gear, and the lock flag comes during the step
response. A late step of 2 counts sets e to -2, and the loop pays it back by running the ring
slow, which is a count deficit. With the count's quantization and the wide gear's overshoot the
pay-back can read as a rise of 3 within the 32-cycle window of N = 8, which is the freeze's own
rule. The freeze therefore fired as specified, and the case was the wrong one for a small-signal
bandwidth: at N = 8 two counts are 5 ns, a quarter of a reference period.

## Fix

The case now uses steps of one count, the counter's resolution, late and early, at 16 start
phases each, and takes each response against a run from the same start without the step. A
one-count step leaves a rise of 2 to the freeze, with one count of margin for the overshoot. The
control run removes the warm start's own settling, which the old case subtracted as a straight
line fitted to one cycle before the step. The freeze is still checked over the whole step run,
and a run that fires it still drops the figure.

| Corner | Before (run) | After (run) |
|---|---|---|
| tt | 2.48 MHz (lead_model_tt) | 2.49 MHz (model_fix1_tt) |
| ss_hot | not printed (model_base_ss_hot) | 2.44 MHz (model_fix1_ss_hot) |
| ff_cold | 2.29 MHz (model_base_ff_cold) | 3.04 MHz (model_fix1_ff_cold) |

On the tables of runs model_base_tt, model_base_ss_hot and model_base_ff_cold, 2-count steps in
the new form gave 2.33 MHz at tt and 2.46 MHz at ff_cold and still fired the freeze at N = 8 at
ss_hot, and one-count steps gave 2.44, 2.44 and 3.01 MHz. The one-count figures scatter more from
ratio to ratio (1.99 to 3.01 MHz there) because the quantization is larger against the step.
Every figure is from the model.
