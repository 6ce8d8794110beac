# Fast cycles before the surge restore

## What failed

After a droop that outlasts FREEZE_MAX, the loop corrects the new supply level, and when the
supply returns the ring runs fast by as much as the loop corrected. The design review's test
for D2 asks that no cycle be more than 1 % short after such a release.

## Figures

Measured on the behavioural ring (`make test`, freeze cases with FREEZE_MAX 64):

| Droop | Fastest after release | Cycles over 1 % fast |
|---|---|---|
| 3 % for 100 cycles | 2.83 % | 9 |
| 5 % for 200 cycles | 5.06 % | 5 |
| 12 % for 100 cycles | 13.25 % | 5 |

The first round measured 2.46 % and 5.06 % with the 8-cycle window.

## Cause

The retimer, the filter register and the DAC put at least three windows between a supply step
and the code that answers it, and a 3 % surplus needs about six more windows to show as a fall
of 3 counts. Every one of those cycles runs at the retrimmed code. No trigger can make the first
three cycles right, so a droop that was retrimmed by more than 1 % always gives short cycles.

## Fix

- FREEZE_MAX is reset to 255, so every droop of the tests (up to 200 cycles) is held frozen and
  the release finds the pre-droop code. The 12 droops of 24 to 200 cycles at 2.5, 5 and 12 %
  gave at most 0.60 % fast.
- A two-cycle count of 2 N + 2 also restores the kept state. It took the 5 % case from 7 to 5
  cycles over 1 % fast and the 12 % case from 6 to 5, and fired in none of the lasting-step cases.
- A droop longer than FREEZE_MAX still gives short cycles. droop_3pct_100 with FREEZE_MAX 64
  stays a listed miss.
