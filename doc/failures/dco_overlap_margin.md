# Margin of the 5-to-3 band overlap

## What failed

Target: an overlap of the 5- and 3-stage bands (overlap_53) of at least 20 % on the schematic
at tt, ss_hot and ff_cold and at every crossing, so that the drawn ring keeps the
specification's 10 %.

Today's figures are 25.20, 18.26 and 26.99 % at tt, ss_hot and ff_cold (clean-clone CI run of
9053cab), 11.31 % at ff, 125 C and 1.71 V (run dco3_ring_ff_hot) and 12.81 % at ss with low R and
C (hand run cross3_a3_ss_passive_low, note on the DCO crossings), all schematic.

## Cause

The 3-stage band's slow end is set by the four poly floors, whose current rises at low R and
high temperature, while the 5-stage band's top is set by slices A and B with their pfets on.

## Attempts

Each was a copy of the cell with the stage-1 lightening and gated stages of the note on the top
speed in the cold, run through bench/ring.sh by hand (runs in build/hand/runs, schematic).

| Attempt | Change | Result |
|---|---|---|
| 1 (cand1) | no floors in slices C and D, their pfets 4 / 0.3 um | overlap_53 65.5 % at tt and 33.4 % at ff, 125 C, 1.71 V, but fine steps of 0.65 % at tt and 0.67 % there, and a narrowest pulse of 39.19 % at tt (clk_int high in the 3-stage band at code 255) |
| 2 (cons2) | stage 4 not gated, slice B's floor 64 kOhm, C and D floors 48 kOhm | overlap_53 47.9, 36.7 and 25.7 % at tt, ss_hot and ff, 125 C, 1.71 V, overlap_75 54.7, 40.2 and 24.5 %, but fine steps of 0.55, 0.51 and 0.54 %, two changes out of the 3-stage band at code 0 that stopped again at tt, and a 3.6 % runt at stage 1 at ff, 125 C, 1.71 V |

Weaker floors lower the slow end, but the pfets' turn-on then carries a larger share of the
current in the slow half of the band, where the lock points lie, and the fine step grows past
0.5 %. The longer floor of slice B does the same to the 5-stage band. A boost in the 5-stage
band (two of the eighteen fingers, single points k2_*) lifted its top by 52 % at ff, 125 C and
1.71 V (1361 against 893 MHz), too steep a part of the band to hold lock points near it.

## Status

Not met. The cell is unchanged. The overlap needs the slow end of the 3-stage band to follow
the transistor corner rather than the resistor corner, for example a floor made of a long
transistor, which was not tried.
