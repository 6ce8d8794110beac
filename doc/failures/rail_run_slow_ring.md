# Rail run too short for a slow ring

## What failed

The loop bench at N = 8 (tt) and at N = 10 (ss_hot), run outside CI, ran its closed-loop
transient to lock and then failed in the model's block tables. The rail run lasted 45 ns with the
supply step at 20 ns, and `model_tables rail` wanted 20 ring edges after 5 ns, which a ring under
about 500 MHz does not give.

## Cause

The run and the tool's windows were fixed in time (8 ns before the step, the last 10 ns of the
run), sized for the N = 16 lock point at 800 MHz, which is where the model bench's own rail run
sits. The loop bench measures the rail at its own preset, in the band of its own ratio.

## Fix

The rail run is sized in cycles of the frequency expected at its code, from the ring point of
the loop bench or the coarse tables of the model bench. The step comes 10 cycles after the first
8 ns, and the run ends 22 cycles after the step's 1 ns edge, 49.5 ns at 790 MHz and about 90 ns
at 400 MHz. `model_tables rail` takes its windows in edges, the last 8 rising edges before the
step and the last 9 of the run, and fails unless at least 8 more edges lie between the step and
that end window. Its test now holds a 400 MHz ring with a 1.6 ns lag, and a run that ends too few
cycles after the step, which must fail.
