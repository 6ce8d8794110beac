# Bias core oscillates near 40 MHz

## What failed

In the first full-scale settling transient of the DAC bench at tt, vg wandered by
about 12 LSB after the step instead of settling. The bias nodes na, nb and pc were
oscillating with a period of about 25 ns and a growing amplitude. The dc operating
point was correct, so only a transient showed it.

## Cause

The XMN2 follower and XMN1 form a high-gain loop through nb, which is a
high-impedance node. The only other pole is at na (R_ref in parallel with 1/gm of
XMN2, loaded by the gates of XMN1, the four output copies and the sense copy).
With two poles of similar frequency and a large loop gain the loop had no phase
margin.

## Fix

A 0.25 pF MIM capacitor (XCNB, 11 by 11 um) from nb to vss makes nb the dominant
pole. The same transient then settled with no ringing in na, nb or pc.
