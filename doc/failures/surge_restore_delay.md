# Fast cycles before the surge restore

## What failed

After a droop that outlasts FREEZE_MAX, the loop corrects the new supply level, and when the
supply returns the ring runs fast by as much as the loop corrected. The design review's test
for D2 asks that no cycle be more than 1 % short after such a release.

## Target and today's figure

- Target: fastest cycle after the release at most 1 % above N.
- Measured on the behavioural ring (`make test`, freeze cases surge_3pct_100 and
  surge_5pct_200): 2.46 % after a 3 % droop of 100 cycles and 5.06 % after a 5 % droop of 200
  cycles, with FREEZE_MAX 64.

## Cause

The kept pre-droop state is restored when e falls by 3 within the droop window, the mirror of
the freeze trigger. At a surplus of 3 to 5 % that takes 7 to 12 cycles, and the cycles before the
restore run at the corrected code. The restore itself is exact in both cases.

## Status

Not reworked yet. A faster trigger (a two-cycle count above 2 N + 1, for example) would cut the
delay but also fires on the wide gear's overshoot. droop_3pct_100 stays a listed miss.
