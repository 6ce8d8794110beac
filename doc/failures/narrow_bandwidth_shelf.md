# Narrow-gear bandwidth over 0.7 MHz at tt

## What failed

The bandwidth_narrow row (0.3 to 0.7 MHz) read 0.721 MHz at tt (model, run model_final_tt),
from N = 16. It read 0.389 MHz in run lead_model_tt, with 0.489 MHz at N = 16. The
target is 0.3 to 0.7 MHz at every ratio. ss_hot and ff_cold give 0.438 and 0.435 MHz
(model_final_ss_hot, model_final_ff_cold).

## Cause

The change of the freeze's restore depth does not touch this case, because run model_fix1_tt,
made without it, gave the same 0.721 MHz. The tuning tables changed (model_tuning_first_flat.md),
and the lock code of N = 16 moved from 188.27 to 188.26. The magnitude at N = 16 lies on a shelf just above
-3 dB from 0.5 to 0.7 MHz:

| MHz | 0.4 | 0.5 | 0.6 | 0.7 | 0.85 | 1.0 |
|---|---|---|---|---|---|---|
| model_base_tt tables, logic and model before this branch | 0.89 | 0.69 | 0.70 | 0.67 | 0.55 | 0.40 |
| model_final_tt | 0.85 | 0.76 | 0.74 | 0.72 | 0.62 | 0.55 |

A shelf at 0.67 to 0.76 puts the -3 dB point anywhere between 0.5 and 0.85 MHz for a change of a
few hundredths in magnitude. The modulation is held near 1.2 counts of rise over 16 cycles to
stay under the freeze, so the phase swings by under one count above 0.5 MHz and the count's
quantization adds gain there. The linear estimate of the RTL's gains is 0.500 MHz.

We checked that this is not the noise of one run: averaging the phasors of four start phases
(a scratch change to the case, not kept) gave 0.715 MHz at tt, 0.441 at ss_hot and 0.402 at
ff_cold, on the tables of the model_fix1 runs.

## Fix

The case now writes FREEZE_MAX = 0, which keeps the freeze out of the measurement, and modulates
the reference by three counts of phase at every frequency, well above the count's quantization.
The freeze is a trigger on the phase error and takes no part in the loop's small-signal
response, so the bandwidth measured without it is the narrow gear's own. With the same logic
and the tables of the model_final runs, the -3 dB point came out at 0.522, 0.530 and 0.481 MHz
(tt, ss_hot, ff_cold), against the 0.500 MHz of the linear estimate, and the loop stayed in the
narrow gear at every point (scratch builds of the case, not kept). With the freeze off but the
old 1.2-count amplitude the same tables gave 0.721, 0.454 and 0.677 MHz, so the shelf came from
the quantizer. Four counts gave 0.487, 0.518 and 0.491 MHz. The figures of the model bench
with this case are in the model note (runs lead_bw_tt, lead_bw_ss_hot and lead_bw_ff_cold).
