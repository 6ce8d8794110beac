# Slow relock at a flat band top

## What failed

Six ratio changes of the logic bench on the typical ring relocked late against the relock row's
1.5 us: 8 to 10 in band 0 in 2.96 us, and 8, 9, 10, 11 and 12 to 15 in band 1 in 3.88 to 5.14 us
(model, typed-in rings, run build/signoff/logic3_1 on this branch after merging main). Every
other check passed, 130 of 136.

The target is the relock row, 1.5 us from the RATIO write to the first of 16 locked cycles that
hold 16 N +/- 2 ring edges. The figure before the fix was 5.14 us, the worst of the six.

## Cause

We traced 12 to 15 cycle by cycle with a scratch copy of the logic bench that printed the code
and the ring edges of each cycle (not kept in the project). The search at N = 12 recorded points
of band 1 only down to about code 130, so the feed-forward extrapolated past them with the GAIN
measured there (K of 0.043 counts an LSB) and set code 61. The ring runs at N = 15 near code 15,
where K is 0.014.

- From code 61 the ring ran short by about half a count a cycle, so e rose while the wide gear
  walked the code down. The count held at 15 from about cycle 40 on, when the code had come
  down to 18. By then the ring had collected 18 counts of phase.
- With e near 15 the proportional path of the wide gear (3.3 codes a count at K = 0.043) held
  the code about 50 codes below the integrator. Lock needs |e| of 2 or less, so that phase had
  to be paid back, and the integrator had to take over those 50 codes at the wide gear's
  integral rate, 0.024 codes a cycle for each count of e.
- The code then hunted between 10 and 15 with the count at N and e falling by about 0.05
  counts a cycle. 8 counts of phase were still left at cycle 259.

So the ring reached the right frequency within 1 us, and the rest of the time went into paying
back phase that had no meaning for the new ratio. The flat band makes both parts worse, because
the feed-forward misses by more codes and the loop runs at a third of its design gain.

Sending these changes through a band search would not help. The bench holds a band that reaches
the target to the relock row, and a search takes 5 to 6 us.

## Fix

After a feed, the sequencer watches the count. Once it has been N on eight updates in a row
and |e| is above 2, it asserts phase_drop for one update. pi then loads the integrator with the
unrounded code of that update (I - Kp e), clears e and fills the droop history with the new
integrator, so the code does not move and the wide gear goes on from there. It happens at most
once a feed and never with the lock flag set, so the freeze and the lock rule are left alone.

After the fix the six changes relock in 0.68 to 0.98 us and the bench prints `failures = 0`, 136
checks (model, run build/signoff/logic3_3). In the trace of 12 to 15 after the fix the code
settled at 18 on cycle 40 and the lock flag came on cycle 46. The other relock figures moved by at most 0.02 us.

The sequence testbench has a case for it, ratio_flat: band 2 of the behavioural ring flattens
to a third of its slope below code 190 and the ratio goes from 14 to 16. Built from the RTL
before the fix, it gave the lock flag 4.80 us after the write, and with the fix 1.00 us.
