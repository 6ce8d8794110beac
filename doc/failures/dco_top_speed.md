# Top of the 3-stage band at ss_hot

## What failed

Target: f_max of the 3-stage band at code 0 of at least 1.33 GHz at ss_hot on the schematic, so
that an extracted ring, which runs at 0.45 to 0.8 of its schematic, still reaches 800 MHz with
margin. The limits of the ring bench must still hold at tt, ss_hot and ff_cold, and so must the
droop gain at 800 MHz.

Today's figure before the rework was 931.8 MHz (ring bench, runs dco_ring3_ss_hot and
dco_top_base_ss_hot, schematic).

## Cause

Hand runs at ss_hot of the dco and outbuf with vg from a source (decks in build/hand/top):

| Deck | Condition | 7 stages | 5 stages | 3 stages |
|---|---|---|---|---|
| b_ss3_0 | header as built, code 0 | | | 935.7 MHz, vring 1.39 V |
| i_ss3, i_ss5, i_ss7 | vring tied to vdd through 1 Ohm | 884.5 MHz | 1066.1 MHz | 1461.1 MHz |

- The slices' source resistors drop 0.32 V at code 0, which costs a third of the speed.
- With vring at vdd the periods give a fixed delay at stage 1 of about 350 ps a period, half the
  3-stage period. A faster stage 1 would move the whole 3-stage band up, code 255 with it, and
  the 5-to-3 overlap (13.0 %) has no room for that.
- So the top must come from the header, and only near code 0, where no lock point lies. The
  lock points of the 3-stage band sit at code 143 or above at ss_hot and 188 or above at tt.

## Attempts

A boost pfet from vdd to vring, enabled with slices C and D, has its gate driven by a pfet
follower on vg. Its gate then sits one threshold above vg, so it conducts only while vg is low.
Figures are MHz at ss_hot (hand runs, schematic). Attempts 1 to 3 had no junction areas on the
new devices and the old enable window.

| Attempt | Code 0 | Code 128 | Result |
|---|---|---|---|
| Before | 935.7 | 836.9 | |
| 1: standard-Vt boost 16 um, follower 0.84 um (b1) | 1111.7 | 840.8 | too slow at the top |
| 2: standard-Vt boost 48 um, follower 2 um (b2) | 1365.9 | 897.4 | 7.2 % fast at code 128, near the 800 MHz lock point |
| 3: high-Vt boost 96 um (c3) | 1373.5 | 849.3 | 1.5 % at code 128 |
| 4: high-Vt boost 144 um, junction areas, window NAND (t2) | 1365.2 | 834.4 | 0.65 % more than 96 um at code 128 (829.0, deck t1) |

Attempt 3 in the cell, with junction areas and the new enable window (see the note on the
enable window), gave 1334.2 MHz in the ring bench (run dco_top1_ss_hot), just over the target.
The window's NAND on s1 had slowed every band by 1 to 2 %. Attempt 4 gave 1360.0 MHz (run
dco_top2_ss_hot), but the slower bands 5 and 7 moved two lock points of the logic bench's
typical ring into other code ranges, and two of its cases missed (relock from N = 12 to 14,
shortest cycle after a reference loss at N = 8).

The keeper's two inputs on s1 were then shortened from 0.5 to 0.15 um. Their enables stay at
0.5 um, so the keeper is as weak as before. That gave back the speed of bands 5 and 7, and the
ring bench gave the figures below (runs dco_top3_*, schematic), with the committed cell.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_max_mhz, 3 stages at code 0 | 1616.2 | 1388.9 | 1835.0 |
| 3 stages at code 128 (MHz) | 1007.8 | 844.9 | 1271.7 |
| 3 stages at code 255 (MHz) | 615.9 | 524.1 | 776.9 |

The target is met at ss_hot with 4 % to spare. A wider boost gains little, because vring at
code 0 is already within 40 mV of vdd, and the rest is the fixed delay of stage 1.

The model bench at ss_hot with that cell (run dco_top3_model_ss_hot) then gave a gain error of
371 % at code 159 of the 3-stage band. Its tuning run steps vg in 8 ns flats, and the follower's
0.42 / 4 um load lifted the boost's gate so slowly after a step up in vg that the ring was still
fast at the end of the flat: 796 MHz at code 160 after code 128, against 758 MHz reached from
above. The same lag would keep the ring fast for several reference cycles after the loop raised
the code.

Attempt 5 made the follower's load 0.42 / 0.5 um and the follower 8 um wide. A hand run of
8 ns flats (deck build/hand/top/st_f1.sp) then gave the same frequency within 0.1 % from either
side, at the cost of some of the top. The ring bench gave these figures with the committed cell
(runs dco_top4_*, schematic):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_max_mhz, 3 stages at code 0 | 1430.8 | 1357.3 | 1724.2 |
| 3 stages at code 128 (MHz) | 1007.5 | 833.1 | 1271.7 |
| 3 stages at code 255 (MHz) | 616.3 | 524.0 | 776.8 |

The target is met at ss_hot with 2 % to spare. The model bench at ss_hot (run
dco_top4_model_ss_hot) gave a gain error of 12.5 %, at code 90 of the 5-stage band, against
13.98 % before the rework. At tt (run dco_top4_model_tt) it gave 24.3 % at code 110 of the
7-stage band, where the boost is off, against 7.62 % in the model note. That tuning point comes
from the first flat of its run, measured from 7 ns, soon after the start pulse (1.1 to 3.6 ns).
Its cause was not found.

The droop gain at 800 MHz still meets its rows: 10.52 % at ss_hot with the committed cell
(run dco_top4_droop_ss_hot, lock code 142 in the 3-stage band) and 11.84 % at tt with the cell
of attempt 4 (run dco_top3_droop_tt, lock code 183, where the boost is off). ff_cold locks at
800 MHz in the 5-stage band, where the boost is off, and was not run.
