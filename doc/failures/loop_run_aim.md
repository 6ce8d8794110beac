# Loop run above 0.3% when K is overestimated

## What failed

The loop-run testbench (N = 16, 1% slow, 3 counts behind, behavioural ring) meets 0.5% in all
13 cases, but the four cases with the true K at 0.58 of GAIN end at 0.320% to 0.401% against the
aim of 0.3%.

## Cause

At 0.58 of the design gain the wide gear runs at 0.93 MHz (linear estimate), and the 3-count
step is not paid back by cycle 25.

## Fix

Three integral gains were tried on patched copies of `rtl/pi.sv`, with K Kp at 0.140. The
lowest is kept, and the aim stays unmet for these four cases.

| K Ki | Phase margin (linear estimate) | Worst ferr16 of the 13 cases |
|---|---|---|
| 0.00307 | 59.7 degrees | 0.540%, two cases above 0.5% |
| 0.00210 | 62.5 degrees | 0.475% |
| 0.00105 | 65.6 degrees | 0.401% |

A higher proportional gain would help these cases but moves the wide gear well above 2 MHz.
