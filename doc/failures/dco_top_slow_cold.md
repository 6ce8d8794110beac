# Top of the 3-stage band at ss and -40 C

## What failed

Target: f_max of the 3-stage band of at least 880 MHz on the extracted dco at every corner and
at the slow and cold crossing (ss devices, high R and C, 1.71 V, -40 C). The extracted bare ring
of the layout work keeps 0.79 to 0.84 of the schematic with its estimated wire loads, and 0.80
to 0.81 in the 3-stage band at ss and -40 C, so we aim for 1100 MHz on the schematic there.

Today's figure is 841.6 MHz on the schematic (hand run base_sscold_long in build/hand, cell
before the boost was split into fingers). tt, ss_hot and ff_cold keep 1.43, 1.36 and 1.69 GHz.

## Cause

Single-point runs of the 3-stage band at code 0 (dco and outbuf, vg from a source through the
DAC's resistance, 30 ns, decks in build/hand/pts, schematic):

| Deck | Change | Frequency | vring |
|---|---|---|---|
| sscold_b3_c0 | none | 841.4 MHz | 1.405 V |
| sscold_b3_c0_tie | vring tied to vdd | 1488.5 MHz | 1.71 V |
| bg_ss_cold | light2 below, boost gate read | 926.3 MHz | 1.365 V |

- The ring itself is fast enough. The header is not, because the boost is off in the cold. Its
  gate sits at 1.04 V at code 0 at ss and -40 C (0.81 V at ss_hot, 0.90 V at tt), because the
  follower's threshold is near 1 V there, and the high-Vt boost needs more than the 0.67 V left.
  A boost twice as wide and a standard-Vt boost gave the same 927 MHz (decks l2w2_sscold_b3c0
  and l2svt_sscold_b3c0). A follower with its well on its source lowered the gate by only 0.08 V.
- The boost cannot be turned on harder in the cold without turning it on at the 3-stage lock
  codes at ss_hot (from code 106). Its turn-on point is the sum of two thresholds, which moves
  by about 0.5 V between -40 and 125 C, while the codes it must separate are about 0.45 V apart.

## Attempts

The ring is current-starved near the top, so every node that toggles on vring costs speed, not
only the loads on stage 1. Single-point runs at ss and -40 C, code 0:

| Deck | Change | Frequency |
|---|---|---|
| l1_sscold_b3c0 | tap driver moved to s5 | 881.7 MHz |
| l2_sscold_b3c0 | as l1, and the holds' n1 input from an inverter on s1 | 926.3 MHz |
| l2b_sscold_b3c0 | holds and tap driven from two inverters on s1, tap in phase with n1 | 891.0 MHz |
| l4_sscold_b3c0 | as l2b, and stages 4 and 6 gated off when their band does not use them | 1038.9 MHz |
| l4cd4_sscold_b3c0 | as l4, with slices C and D on 4 um pfets | 1075.2 MHz |

Gating stages 4 to 7 off in the 3-stage band comes closest, but it raises the whole 3-stage
band, its slow end with it (single points at ff, 125 C and 1.71 V with vg at 1.1 V: 777.9 MHz
for l2b, 909.8 MHz with the gating and the second latch of the stop note), which takes the 5-to-3 overlap below zero, and it shortens the enable latch's window
until the stop out of the 3-stage band fails at ss and -40 C (note on the late stop window).
The band overlap note has the attempts to restore the overlap.

## Status

Not met. The cell is unchanged, and f_max at the slow and cold crossing stays 841.6 MHz on the
schematic, about 0.77 of what the extracted ring needs.
