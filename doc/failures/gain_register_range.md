# K above the GAIN register at ff_cold

## What failed

The first loop bench at ff_cold (schematic, `signoff sim signoff/aclk.toml loop --corner ff_cold`)
stopped before the closed-loop run: the ring measured K = 0.276 counts per reference cycle per
LSB at code 221 of the 3-stage band, and GAIN holds K in units of 1/1024 up to 255, so at most
0.249.

## Cause

The DCO's tuning curve is steep at the slow end of each band, where 800 MHz falls. The frequency
plan expects K near 0.06 there, and the register was sized for a range of about 0.02 to 0.15.

## Fix

The bench now writes the largest value GAIN holds, 255, and prints gain_written beside the
measured K, as host software would. The loop divides its gains by a K that is then 10 % low,
inside the 0.58 to 1.73 times that the logic tests cover, and it locked at ff_cold in 25 cycles
with 0.036 % error over cycles 25 to 40. The lasting fix is the flatter DCO tuning curve listed
in the DCO note.
