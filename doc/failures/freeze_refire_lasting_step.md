# A lasting step of 1 to 3 % never corrected

## What failed

With the droop window at 16 cycles, a lasting 2 % supply step left the ring 1.49 % slow after
800 cycles with lock set (freeze case step_2pct on the behavioural ring). The 8-cycle window had
the same fault for steps of about 2 to 3 %.

## Cause

At a deficit of 0.3 counts a cycle the two-cycle count reaches 2 N now and then, which ended the
freeze after two cycles. e rose by 3 again about 8 cycles later and the next freeze restored the
pre-droop integrator once more. No single freeze lasted FREEZE_MAX, so the timeout never came.
When we let the timeout count the whole droop, the lock qualifier re-armed the freeze 8 cycles
after the timeout, because a 2 % deficit gives counts within one of N, and the next freeze undid
the correction again.

## Fix

- A freeze within 2 W updates of the end of the last one belongs to the same droop. It restores
  the state saved by the droop's first freeze, and FREEZE_MAX counts every update from that
  first freeze.
- After a timeout the freeze is armed again only when a full 16-cycle count taken after the
  timeout is 16 N +/- 1 with |e| <= 1.

Lasting steps of 2, 3 and 5 % now come back to N and lock 111, 214 and 239 cycles after the
timeout (cases step_2pct, step_3pct, step_5pct with FREEZE_MAX 64).
