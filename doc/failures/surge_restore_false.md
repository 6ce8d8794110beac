# Surge restore during the pay-back of a lasting step

## What failed

With the surge trigger taken over the droop window W, a lasting 5 % step at N = 8 (W = 32) was
restored to the pre-droop state 79 cycles after the timeout while the supply was still low
(freeze case step_5pct at N = 8 on the behavioural ring). The ring then ran 5 % slow until the
next freeze timed out.

## Cause

After a timeout the narrow gear pays back e by running fast by 0.0388 counts a cycle for each
count of e. e fell from 7 to 4 within 32 cycles, which the trigger took for a returning supply.

## Attempts

- Restore only with e below 0: the restore after a real release then came 31 cycles late at
  N = 16, because e was still being paid back, and the 12 % case was never restored.
- Fall of 3 within 8 cycles at every ratio (kept): 0.375 counts a cycle, above the pay-back's
  0.31 at e = 8. The lasting steps at N = 8, 12 and 16 gave no restore, and the N = 16 surge
  cases kept their figures.

## Status

Fixed for the cases run. A surplus under 0.375 counts a cycle is now restored late or not at all
(surge_3pct_100_n8, a listed miss).
