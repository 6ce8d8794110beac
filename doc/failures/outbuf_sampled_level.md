# Sampled tap level collapses

## What failed

A second threshold that follows vring was tried: a PMOS switch, gated by the restored output,
copied the tap high level onto a 20 fF node, an inverter on that node made the complement of
the tap, and a cross-coupled level shifter compared the two. In a hand run at tt (3-stage band,
vg = 0.85 V) the sampled level fell from 1.58 V to 0.9 V within three cycles, the complement
never rose high enough, and clk_int stayed high.

## Cause

The switch is still on when the tap starts to fall, because the output that gates it only
changes after the tap has fallen, so every falling edge discharges the sampled node.

## Fix

Dropped. The buffer is DC-coupled (see the note on the output duty cycle).
