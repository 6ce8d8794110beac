# Band overlaps at ff, 125 C and 1.89 V

## What failed

Target: both band overlaps at least 10 % at ff, 125 C and 1.89 V with the passives of ff_cold
(rows overlap_7_5_ff_hot and overlap_5_3_ff_hot), with the top of the 3-stage band at ss, -40 C
and 1.71 V (612 MHz) no lower and the fine step at ff_cold no larger (0.470 % against 0.5 %).

The ring configuration's bench on the drawing of 6d590b7 gave 6.92 % and 2.98 % there (run
ovl_base_ffhot, extracted dco):

| Band | Code 0 (MHz) | Code 255 (MHz) |
|---|---|---|
| 7 stages | 484.9 | 280.3 |
| 5 stages | 722.8 | 453.6 |
| 3 stages | 1544.6 | 701.8 |

The three corners pair fast devices with -40 C, and the crossings run by hand took fast and hot
only at 1.71 V, where the 5-to-3 overlap is 11.66 %, so no bench had run this crossing.

## Cause

vg at code 255 is about 1.13 V whatever the supply. At 1.89 V the slices' pfets still see
0.76 V of source-gate voltage and conduct at 125 C, and the floors' current, (vdd - vring) / R,
grows with the supply too. Each band's slow end therefore rises with supply faster than the top
of the band below it. Slice A alone feeds the 7-stage band and A with B the 5-stage band, so the
standard-Vt pfets of A and B set both slow ends that miss.

## Trials on copies of the extracted netlist

Each trial edits the devices of the extracted netlist of 6d590b7 in a copy of the bench's deck
and reruns it (runs under x23). The slow and cold column is a run of the 3-stage band at code 0
alone at ss, -40 C and 1.71 V with six times the bench's run length (run x23/sc_base for the
drawing as it is). None of these is in the cell yet.

| Trial | 7 to 5 (%) | 5 to 3 (%) | 3-stage top, ss, -40 C (MHz) |
|---|---|---|---|
| As drawn | 6.92 | 2.98 | 612.2 |
| A and B on high-Vt pfets, 2 / 0.15 um | 21.0 | 9.60 | |
| A and B on high-Vt pfets, 2 / 0.3 um | 20.8 | 6.32 | |
| B alone on a high-Vt pfet, 2 / 0.15 um | 14.6 | 5.98 | 608.0 |
| B high-Vt 2 um, floors of C and D 0.35 um wide | 14.5 | 13.8 | 598.0 |
| B high-Vt 3 um, floors of C and D 0.35 um wide | 13.8 | 15.1 | 604.6 |
| B high-Vt 4 um, floors of C and D 0.4 um wide | 14.3 | 12.5 | 611.8 |
| B high-Vt 3 um, floors of C and D 0.35 um, C and D pfets 3 um | 13.8 | 14.9 | 618.5 |

A high-Vt pfet in slice B takes the 5-stage band's slow end down without touching the 7-stage
band, which slice A feeds alone. Narrower floors in C and D take the 3-stage band's slow end
down, but they cost its top in the cold, which wider pfets in C and D give back. The last trial
meets both overlaps and the slow and cold top, but the aclk ring bench at ff_cold on it gave a
fine step of 0.529 % against 0.470 % as drawn (runs x23/ring_v7_ff and x23_ring_base_ff), at
the lock points of 700 and 750 MHz, so it is not yet a fix.
