# Gray counter misses the g1 toggle at 1.8 GHz

## What failed

The first graycnt clocked all six flops from one shared clkb and clkp pair, decoded the toggle
enables with NOR gates and reached the pins through two more inverters. A scratch check of the waveform files of the counter
bench at tt (signoff sim, schematic) found every edge counted up to 1.6 GHz and the count lost at
1.8 GHz. A hand run at tt and 1.8 GHz showed the g1 flop missing its toggle, because its data
input settled 4 ps after clkb had fallen.

## Cause

The shared clock pair drove 24 TG gates, so clkb came 68 ps after clk and clkp another 86 ps
later. The enable for g1 then went through the flop, an inverter for j0b, a NOR with two PMOS in
series, an inverter and the toggle mux, all inside one cycle.

## Fix

g1 and the three upper bits were moved onto gated clocks, with their enables decoded from the
twisted pair and held in a latch that is transparent while clk is low. Their data inputs now
settle a whole count turn ahead, and only the enable decode is timed in one cycle.
