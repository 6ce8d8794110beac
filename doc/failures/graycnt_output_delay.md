# Gray outputs changing more than a period after the clock

## What failed

After the gated-clock fix the counter counted every edge but the outputs came late. At ss_hot
and 1.2 GHz on the schematic (hand run of the counter bench) g2 changed up to 806 ps after the
clk edge against an 833 ps period, and at tt and 1.8 GHz 8 of 76 samples taken just before the
next edge still held the old count.

## Cause

From clk the gated bits passed clkb, clkp, the gate, its inverter, the slave, q, qb and an output
inverter, eight stages in all.

## Fix

The clock gate takes clk ahead of the clock buffer, and the pins are driven straight from a
buffered q with no output inverter. The worst output delay at ss_hot fell to about 430 ps in the
same hand run.
