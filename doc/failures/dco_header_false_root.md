# False operating point with xhigh_po in the header

## What failed

The first version of the sliced header used res_xhigh_po for the source and floor resistors. In
the ring bench at tt (schematic, the deck that still held the bias and DAC, run
build/signoff/dco_ring_tt1) the point of the 7-stage band at code 64 never oscillated. Its
operating point had vring at -1.11 V, and a hand run of bias, dac, dco and outbuf at code 187
(build/hand/dbg187.sp, kept out of the tree) gave vring = -1.03 V with stop at -0.40 V. The same
deck at code 186 started normally.

The same header was also twice as slow to simulate: a 156 ns sweep of the dco and outbuf alone
took 76 s of CPU against 35 s with res_high_po.

## Cause

Newton from the default start settled on a root far outside the rails. res_xhigh_po carries a
voltage coefficient in its body resistance, and with eight of them between vdd and vring the
solver found a second solution. With gmin stepping (`.option noopiter`) the same deck converged
to vring = 0.93 V.

## Fix

The header resistors are res_high_po (300 Ohm per square, linear body). The hand run at code 187
then converged without gmin stepping, and the ring bench at tt runs every point. The DAC points
of the ring bench still go straight to gmin stepping, as the DAC bench does.
