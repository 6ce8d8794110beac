# Kit chain slow-down from two launches

## What failed

The droop bench's cell_stretch_pct, the slow-down of ten kit inverters on the drooping supply,
rested on the two launches of the first 2 ns after the supply reached its low, against 18
launches before the step. A single launch scatters by several percent, and a 60 mV step at
N = 12 at ff_cold printed 1.44 %. The figure is the yardstick that drop_pct and the settled
stretch are read against, so it must not turn on one or two edges.

## Cause

The chain's delay is 300 to 530 ps over ten cells of 31 to 48 ps each, resolved by steps of up
to 40 ps. In the droop run at tt (run new2_droop_tt below) single launches before the step read
364 to 403 ps (standard deviation 8 to 9 ps) and in the droop 396 to 425 ps (6 ps). The
same waveform of beba246 gave 8.21 % from its two droop launches and 6.98 % when read with the
third launch that the tool now takes in.

## Fix

The chain's source launches an edge every 2 ns from 160 ns before the step to the release, and
`droop_figures` averages every launch in the 160 ns before the step (79) and every launch from
the supply's arrival within a tenth of the step of its low to 2 ns before the release (238),
rising and falling apart. Both counts are printed (chain_launches, chain_droop_launches). The
mean over 79 launches holds the locked delay to about 1 ps, or 0.3 % of the stretch.

Droop bench, schematic (`signoff sim signoff/aclk.toml droop --corner CORNER`):

| Corner | Run | Launches before and in the droop | cell_stretch_pct |
|---|---|---|---|
| tt | beba246 (before) | 18, 2 | 8.21 |
| tt | new_droop_tt (d3b5d46, launches from 40 ns before the step) | 19, 238 | 7.39 |
| tt | new2_droop_tt (4fcde1f) | 79, 238 | 7.36 |
| ss_hot | clean-clone CI run of 9053cab (before) | 18, 2 | 10.03 |
| ss_hot | new2_droop_ss_hot (4fcde1f) | 79, 238 | 9.79 |
| ff_cold | clean-clone CI run of 9053cab (before) | 18, 2 | 8.09 |
| ff_cold | new2_droop_ff_cold (4fcde1f) | 79, 238 | 8.90 |

The chain's launches change the time steps of the whole deck, so single periods of the ring
move as well. drop_pct read 10.07 % before and 10.21 and 10.20 % after, and short_pct 0.43 %
before and 0.33 and 0.38 % after, at tt. The settled stretch moved by less than 0.01 %. At
ff_cold short_pct rose from 0.62 to 0.98 % against the row's 1 %, at the release, which we have
not traced further.
