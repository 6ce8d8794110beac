# Behavioural ring ran at half speed in Icarus

## What failed

In the first loop-run testbench the ring counted 7.9 edges a reference cycle where 15.8 were
expected, and every case failed with e saturated at 127.

## Cause

No file had a timescale, so Icarus used its default unit. The 0.5 ns step of the ring model
rounded to one unit while the half period of the clock stayed at 10 units, which gave 20 steps a
cycle instead of 40.

## Fix

`tests/logic/timescale.sv` sets 1 ns units and comes first in every Icarus build of the
testbenches. The reset testbench carries its own timescale.
