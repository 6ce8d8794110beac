# Counter bench stops with a timestep too small at 500 MHz

## What failed

The first counter bench stopped its 500 MHz transient at 131 ns with "Timestep too small" at
every corner it was run at (tt in signoff, ff_cold by hand). The other nine frequencies ran.

## Cause

The largest time step was exactly one hundredth of the clock period, the same as the print step,
and the run stopped at the 64th clock edge. We take the cause to be a source breakpoint that
rounding placed a tiny step away from a step boundary, but we did not trace it inside ngspice.

## Fix

The largest step is a hundred-and-first of a period, which still gives more than 50 steps a
cycle. The 500 MHz run then finished at tt, ss_hot and ff_cold.
