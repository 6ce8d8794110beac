# Upper-bit enable latched after the clock edge at ss_hot

## What failed

With local clocks the counter failed at ss_hot and 1.4 GHz on the schematic (hand run of the
counter bench). The latched enable for the upper bits rose 66 ps after the clk edge it was meant
to pass, so the gated pulse was too short and g2 missed its toggle.

## Cause

The enable path ran from the j0 flop, whose q also drove the g0 pin, through a NOR with two PMOS
in series and a latch with two inverters. At ss_hot this took about 780 ps from clk, more than
the 714 ps period.

## Fix

The enables are NAND gates of q and qb of the twisted pair, the latch drives the gate from its
first inverter, and the latch takes the active-low enable, removing the NOR and one inverter.
The first attempt took the enables from the slave node, which led to the failure in the note on
slave settling.
