# Closed-loop runs over their CPU budget

## What failed

The CI run of the landed loop (f9c1032) took 40 minutes on 8 cores and 218 CPU-minutes, against
30 minutes and 180. Its loop transients took 18 to 21 CPU-minutes a corner and its droop
transients 24 to 30, against 15.

The target is 15 CPU-minutes for each closed-loop transient at each corner.

## Where the time went

One loop run at tt with the bench as landed (schematic, `signoff sim signoff/aclk.toml loop
--corner tt --out build/signoff/loop_tt_base`), timed from the trace and the process's CPU time
while four sessions shared the machine. It hit the bench's 40-minute limit at cycle 11, so the
rest is extrapolated at the measured rate.

| Part | Simulated | CPU | Share |
|---|---|---|---|
| 8 ring points, 40 ns each, default solver, 20 ps steps | 320 ns | 11.2 min (60 to 102 s a point) | 17 % |
| RESET and BIAS, ring stopped, 39 reference cycles | 790 ns | 18.3 min (28 s a cycle) | 27 % |
| Warm start to cycle 52, ring running | 53 cycles | 38 min at 43 s a cycle (extrapolated) | 56 % |

The same deck ran 2.8 times slower here than in the CI run, so the shares matter more than the
minutes. Two things were not expected:

- A stopped cycle costs two thirds of a running one. The step is held at the 20 ps limit
  whether the ring runs or not, and every device is evaluated at every step.
- The step in the running loop is set by the truncation error and the breakpoints, not by the
  limit. A 300 ns piece of the closed loop at a 40 ps limit took 10,898 accepted and 2,786
  rejected steps (27 ps on average).

## Fix

- KLU and device bypass (`.options klu bypass=1`). A 40 ns ring point at code 200 took 82 s
  with the default solver and 55 s with both, and its frequency moved by 0.03 %.
- A 40 ps step limit in every deck of the bench. The same ring point took 37 s and ran 0.15 %
  slower (810.7 against 809.5 MHz), with a period spread of 5.9 ps against 2.6 ps.
- Ring points of 24 ns, measured from 8 ns. The frequency from 6 to 24 ns and from 24 to 40 ns
  differ by 0.03 %.
- BIAS of 20 cycles in place of 32, because every deck starts the bias at its DC operating
  point, and a 200 MHz reference up to the warm start while the ring is stopped.
- The droop comes 20 cycles after the warm start instead of 44, because the freeze is armed
  from the lock flag in either gear.
