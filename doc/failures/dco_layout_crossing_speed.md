# Top of the 3-stage band at the slow and cold crossing, extracted

## What failed

Target (design review, E1): the top of the 3-stage band at least 10 % above 800 MHz on the
extracted dco at every corner and at the slow and cold crossing (ss with high R and C, -40 C,
1.71 V).

The three sign-off corners meet it on the drawing of 80df327: 1078.6 MHz at tt, 1054.5 MHz at
ss_hot and 1270.8 MHz at ff_cold (sign-off run of signoff/ring.toml at 018595a). At the crossing
the same drawing gives 630.1 MHz (run ring_x_ss_cold, see the note on the dco layout), against
881 MHz on the schematic with its estimated wire loads.

## Cause

- At the crossing the extracted dco keeps 0.72 of the schematic's top, against 0.77 and 0.78 at
  tt and ss_hot. In the cold the stages' own delay is longer and the boost, a high-Vt device,
  adds little, so the wiring weighs more.
- The nets of the 3-stage loop carry 11.5 fF (n1), 6.6 fF (s1), 2.9 fF (s2) and 7.0 fF (s3) of
  wiring against 2 to 3 fF each in the schematic. n1 reaches the band gates, the keeper and the
  enables' two devices on n1. s3 returns past stage 2, the window's pair and stage 1 to its band
  gate.
- The bare ring at ss and -40 C lost a little more than at tt and ss_hot as well (0.79 to 0.83
  against the schematic with wire loads at a fixed vring, and 0.81 to 0.84 at the corners).

## Status

Not met. The drawing already keeps the 3-stage loop shortest in its row. The rest must come
from the dco's sizing, for which the layout note gives the wiring per net.
