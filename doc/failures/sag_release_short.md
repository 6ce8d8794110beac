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
