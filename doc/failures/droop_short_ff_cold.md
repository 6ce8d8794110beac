# Droop short cycle above 1 % at ff_cold on the extracted dco

## What failed

- Target: droop_short at most 1 % at every corner, with drop_pct between the specification's
  2.5 % and our own 12 %.
- Today: short_pct 1.356 % at ff_cold, 117.8 ns after the release (run droop_ff_cold_0, extracted
  dco with the other blocks on the schematic, `signoff sim signoff/aclk.toml droop --corner
  ff_cold`). The same run gave drop_pct 8.90 % and settled_stretch_pct 14.55 % at preset code 137
  of the 3-stage band. The clean-clone CI run of 3c455a0 gave the same 1.36 %, and 0.74 % at tt
  and 0.26 % at ss_hot.

## Where the short cycle comes from

The logic trace of droop_ff_cold_0 shows the wide gear moving the code between 137 and 139 before
the droop (139 for cycles 18 to 23, 137 from cycle 24), and 137 through the droop, the release
and the end of the run. The locked mean over the 160 ns before the step (1252.05 ps) therefore
holds both codes, while the ring runs at about 1245 ps at code 137 after the release, 0.44 %
under that mean on average.

The rest is numerical. Single periods of that run scatter with a standard deviation of 0.52 %
before the step and 0.46 % from 40 ns after the release, so the shortest of the 80 cycles after
the release reads 1.36 %. Hand decks of the `aclk` top at code 137 of the 3-stage band at
ff_cold, with the supply steady (12 to 45 ns, no XSPICE devices), give this table:

| Largest step | Points | Mean period | Shortest and longest period against the mean | Standard deviation |
|---|---|---|---|---|
| 40 ps | 1219 | 1245.27 ps | -0.87 %, +1.04 % | 0.745 % |
| 25 ps | 1844 | 1244.31 ps | -0.16 %, +0.16 % | 0.124 % |
| 20 ps | 2281 | 1243.95 ps | -0.09 %, +0.19 % | 0.062 % |
| 10 ps | 4520 | 1243.52 ps | -0.04 %, +0.13 % | 0.034 % |

At 40 ps, about 31 steps a cycle, consecutive periods alternate by about 1.7 % at a fixed code,
which is the simulator and not the ring. The droop deck ran at the 40 ps of the loop deck, with
43 % of its steps at that limit in the window that droop_figures reads.

## Fix

The droop deck now takes steps of at most 20 ps. The loop deck and the ring points stay at
40 ps. With the filter capacitor of the DAC returned to vdd as well (note on the droop drop on
the extracted dco), the droop bench at ff_cold gives:

| Run | drop_pct | short_pct | Where | settled_stretch_pct | cell_stretch_pct | Transient (CPU-min) |
|---|---|---|---|---|---|---|
| droop_ff_cold_0 (40 ps) | 8.90 | 1.356 | 117.8 ns after the release | 14.55 | 9.17 | 13.47 |
| droop_ff_cold_1 (20 ps) | 10.11 | 0.502 | 183.5 ns after the release | 14.69 | 6.44 | 16.48 |

Both are on the extracted dco with the other blocks on the schematic. In droop_ff_cold_1 the
code again moves between 137 and 139 before the droop and stays at 137 after it. Single periods
after the release now scatter by 0.18 %, and the cycles at code 137 sit 0.33 % under the locked
mean, so what is left of short_pct is the wide gear's dither before the droop.

drop_pct rose because the step fell just before a ring edge in droop_ff_cold_0 and just after
one in droop_ff_cold_1 (the first edge after the step came 0.12 and 1.26 ns after it), so in
droop_ff_cold_1 the second period after the step starts about 1.1 ns further into the droop. The kit chain's stretch fell from 9.17
to 6.44 %. Its cells switch in 30 to 50 ps, so at 40 ps steps its delays were coarse, and the
settled_to_cell_ratio moves with it.

The other corners with both changes (extracted dco with the other blocks on the schematic):

| Corner | Run | short_pct | Where | Code before the droop, after the release |
|---|---|---|---|---|
| tt | droop_tt_1 | 0.669 | 183.2 ns after the release | 70 and 71, then 67; 67 |
| ss_hot | droop_ss_hot_1 | 0.006 | 182.1 ns after the release | 50; 50 |

At tt, as at ff_cold, the figure is the wide gear's dither in the locked window: the cycles
from 40 ns after the release run 0.61 % under the locked mean with a spread of 0.06 %. The row
is met at every corner.
