# Gated clock pulse too short to flip the upper bits

## What failed

With the upper bits on a gated clock made by a NOR of clkb and the latched enable, followed by an
inverter, g2 did not toggle on the edge from count 11 to 12 at tt and 1.8 GHz (hand run of the
schematic). The count then ran 11, 10, 9, 8 and repeated.

## Cause

The NOR pulled gclkp up through two PMOS in series into three flops, and the inverter after it
drove twelve TG gates. gclkp was high for 184 ps but gclkb only followed 116 ps later, so both
slave devices were on together for 68 ps, too short to flip the slave.

## Fix

The gate became a NAND of the clock and the latched enable, which gives gclkb directly through
an NMOS stack, and each flop later got its own clkp inverter.
