# AC-coupled output buffer misses pulses after a start

## What failed

To make the switching point follow the tap swing, the tap was coupled through a 50 fF MIM
capacitor onto an inverter biased by a replica about 0.15 to 0.19 V below its switching point
through 670 kOhm. In steady state the duty cycle was 46 to 51 % over the whole 3-stage band.
After a start at vg = 0 (tt, hand run) the low pulses of clk_int were 5 to 13 % of the period
for the first cycles, and clk_int stayed above 1 V through most low phases 10 ns later.

## Cause

While the ring is stopped the coupled node rests at the bias, so after a start it swings from
the bias upwards and the switching point sits at the bottom of the swing. It recentres only with
the coupling time constant (about 38 ns), which cannot be short because it must hold the level
over a half period of the slowest band (about 3 ns).

## Fix

Dropped. The buffer is DC-coupled (see the note on the output duty cycle).
