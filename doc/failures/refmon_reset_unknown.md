# refmon flops unknown after reset in Icarus

## What failed

With refmon added, the reset test counted one unknown register bit (lor in STATUS), and the
first warm start of the logic testbenches never updated the filter, because update was
unknown.

## Cause

refmon's sampling flops are clocked by g[4] and reset asynchronously by rst_n. The testbenches
held rst_n at 0 from time 0, which gives Icarus no negative edge, and g[4] does not toggle while
the ring is stopped in reset. The flops kept their initial unknown value, which the reference
domain then retimed.

## Fix

The reset test and the logic testbenches now start rst_n unknown and drive it to 0 at 1 ns, so
the asynchronous reset sees an edge, as a level does in silicon. The reset test then gave
unknown_outputs = 0 and the warm starts locked at cycle 13.
