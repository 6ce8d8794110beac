# Short cycles after a tracked sag

## What failed

A sag too small to fire the freeze is tracked by the loop, and its release leaves the ring fast
by the sag. The design review's test for D2 asks for at most 1 % after sub-threshold sags. On the
behavioural ring (0.37 % a code, N = 16) a 1.1 % sag held 200 cycles gave 1.34 % after the
release (freeze case sag_1p1pct, a listed miss).

## Cause

The freeze fires on a rise of e by 3 within W cycles, about 3 / (W N) of the frequency. Below
that the loop follows the sag, and the release is short by the sag plus up to one code of
dither. To stay under 1 % the trigger would have to catch sags of about 0.7 % at 0.3 % a code.

## Attempts

| Trigger at N = 16 | Largest sag tracked | Fast after its release | Side effect |
|---|---|---|---|
| 3 counts in 8 cycles (first round) | 1.8 % | 2.08 % | none |
| 3 counts in 16 cycles (kept) | 1.1 % | 1.34 % | froze the steep-band alias case until the window was halved for GAIN of 128 and up |
| 2 counts in 16 cycles | below 0.6 % | 0.22 % | false freezes in acquisition, loop-run ferr16 0.743 %, surge_5pct_200 lost its restore |
| 3 counts in 24 cycles | 0.9 % | 0.97 % | froze the steep-band alias case, error 0.618 %; no room for 48 cycles at N = 8 |

A sag that ramps in over 64 cycles is tracked to any depth (2 % gave 2.08 %, listed miss
ramp_2pct), because e never rises quickly enough for a rate trigger.

## Status

Open. The 16-cycle window is kept as the best trade between the sag bound and false freezes.
The figures are from the behavioural ring. A DCO with 0.3 % a code will give less dither than the
0.37 % here, which the model can show once it runs these cases.

## The model row

The model row droop_release_short (our own, at most 1 %) runs the same kind of sag on the
model: the deepest supply step that leaves the droop flag low over 40 cycles, found by halving, is
applied at 0.9 of its depth, held 200 cycles and released in 1 ns, at N = 8, 12 and 16. The
target is 1 % at every corner. Runs lead_model_* gave 1.30, 2.19 and 1.86 % at tt, ss_hot and
ff_cold (lead_model_*). The worst case is N = 8 at every corner: at tt a sag of 10.1 mV was
tracked (the freeze fires from about 12.7 mV) and gave 1.31 % (model_final_tt).

The narrow gear bounds what a rise of e can see. For a step deficit of d the narrow gear's
phase error peaks near 17 d N counts (a linear estimate of the narrow gear without its latency),
so e never rises by 3 for a deficit under about 3 / (17 N): 1.1 % at N = 16 and 2.2 % at N = 8,
whatever the window. A sag tracked below that leaves the ring fast by the sag, plus up to one code, on its
release. To keep the release under 1 % the freeze would have to catch deficits of about 0.55 %
at N = 8, a peak phase error of 0.75 counts, under the counter's resolution.

| Attempt | Change | droop_release_short_pct | Side effects |
|---|---|---|---|
| Model 1 | Narrow gear code held to the two codes around the integrator at every e (attempt 3 of the note on the locked short cycle), so the integrator alone tracks | 1.13 % at ss_hot, the freeze from 5.6 mV at N = 8 (tables of model_base_ss_hot) | relock never settles, step_error_pct 2.89, 3 of 6 ramps lose lock; not kept |

With the four trigger attempts above, the row stays open with its final figures (model_final_*).
