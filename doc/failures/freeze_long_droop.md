# Ring fast after a droop longer than FREEZE_MAX

## What failed

In the freeze testbench, a 3% droop held 100 cycles at the default FREEZE_MAX of 64 left the ring
2.46% fast after the release, against 1% for the shortest cycle. The droops of 10 to 40 cycles
stayed at 0.22%. The ring is the testbench's behavioural model.

## Cause

This follows from the timeout rule. After 64 frozen cycles the droop is taken as a new supply
level, the freeze is disarmed and the loop corrects for it (here it lost lock and relocked in
the wide gear). When the supply comes back the corrected code runs the ring fast. Before the
timeout rule the freeze fired again and again, which protected this case but never corrected a
lasting step.

## Fix

None in the logic keeps both behaviours with one FREEZE_MAX. With FREEZE_MAX = 128 the same
droop stays at 0.22%. The case stays in `tests/cases/freeze_cases.txt` as a listed miss, next to
the same droop at FREEZE_MAX 128.
