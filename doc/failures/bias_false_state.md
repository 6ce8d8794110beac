# Bias held in a false state by its start-up device

## What failed

The first dc operating point of the DAC bench at tt put the bias at na = 0.35 V and
nb at the rail, with the start-up node ns high, and vg(255) near 0 V. The same
netlist gave a correct point at ss_hot and ff_cold.

## Cause

The start-up transistor XMN11 (then 1 by 0.5 um) was strong enough to hold pc
below na. XMN2 was then in triode, na could not rise to the threshold of XMN10,
and the start-up never let go. The circuit had a second stable state.

## Fix

XMN11 was made weak (0.42 by 4 um), so it can only start the mirror and never
overpower the XMP3 diode. The operating point is now correct at the three corners,
and the two supply-ramp transients of the bias bench start at each of them.
