# Band gate that stays on at ss and -40 C

## What failed

Target: every band change of the ring bench stops and restarts (12 of 12), with no pulse at
stage 1 or clk_int narrower than 40 % of its band's period, at the slow and cold crossing
(ss devices, high R and C, 1.71 V, -40 C) as at tt, ss_hot and ff_cold (schematic).

Today's figure before the rework was 7 of 12 at that crossing (ring bench at ss_hot with
`--at temp=-40`, run cross_x_ss_cold, cell of commit 00c487a). The change from 3 to 5 stages
at code 255 gave "no stop longer than 3 old periods at clk_int", as it did before the top-speed
rework. Four more changes were not judged, because their sweep points gave fewer rising edges
than the ring figures need within the bench's run lengths (see the DCO crossings note).

## Cause

A hand run of the failing change (the bench's deck cut to that change, with the enable nodes
written out, deck build/hand/ssc_35_255.sp) shows the sequence:

- At code 255 in the 3-stage band vring sits between 1.10 and 1.27 V. At ss and -40 C that is
  well below the sum of the two thresholds, so the enable logic on vring runs on the current of
  one device at a time.
- q2 cleared at 14.1 ns. In each following latch window (ck high, about 1.3 ns) the latch node
  l of the 3-stage enable rose only to 0.65 to 0.81 V through the minimum transmission gate.
  The latch inverter's output a dipped from 1.14 to 1.06 V and never switched, and when the
  window closed the feedback pulled l back to 0.
- en2 stayed at vring, so the 3-stage gate stayed on. The ring kept running in 3 stages on
  slices A and B, at periods of 3.7 to 4.1 ns against 2.34 ns before, and never stopped.

With the latch made to switch (wider pass pfet and a 0.84 / 0.84 um latch inverter, variant C
below) the hold lifted enb2 only to 0.65 to 0.73 V while stage 1 was low. There both devices of
the en inverter are below threshold, en2 stayed near vring, and the ring kept running through
the half-open gate.

## Attempts

Hand runs of the same change at ss, -40 C and 1.71 V, each with the changed devices in all three
enables (decks build/hand/ssc_35_255_*.sp, schematic). Widths are in um. XTP is the latch's pass
pfet (gate on cb), Xla the latch inverter, XEN the nfet of the en inverter and XHP1 the hold's
top pfet.

| Variant | Change | Stopped |
|---|---|---|
| A | XTP 1.26 | no |
| B | Xla 0.84 / 0.84 | no |
| C | A and B | no, enb2 held near 0.7 V |
| D | C and XEN 2 | no |
| E | D and XHP1 4 | yes |
| F | XTP 1.26, XEN 2, XHP1 4 | yes |
| G | Xla 0.84 / 0.84, XEN 2, XHP1 4 | no |
| H | XEN 2, XHP1 4 | no |
| I | XTP 1.26, Xla 0.84 / 0.84, XHP1 4 | yes |
| J | XTP 1.26, XHP1 4 | yes |
| K | XTP 1.26, XEN 2 | no |
| L | XTP 0.84, XHP1 4 | no |
| M | L and XEN 2 | yes |
| N | L and Xla 0.84 / 0.84 | yes |
| O | XTP 0.84, XHP1 6 | yes |
| P | Xla with a low-Vt 0.84 nfet, XHP1 4, XEN 2 | yes |
| Q | P with XHP1 6 | yes |
| R | Xla with a low-Vt 0.84 nfet, XHP1 4 | yes, but a sat near 0.7 V for two windows |
| S | Xla with a low-Vt 0.84 nfet, XHP1 6 | yes |
| T | Xla with a low-Vt 0.84 nfet | no |
| U | T and XEN 2 | no |
| V | Xla with a low-Vt 0.42 nfet | no |

Two changes are needed together: a latch that switches while l is still short of vring, and a
hold that lifts enb past the en inverter's threshold within the low half of stage 1.

Variant J was put in the cell first. The ring bench at tt met every row, but every band ran 0.6
to 1.2 % slower and overlap_75 and overlap_53 moved by 0.2 and 1.5 % of their values. Its folder
was overwritten by the later run of the same name (cross_ring_tt), so only the printed figures
remain. The pass pfet's gate is on cb, which toggles every ring cycle, and its extra charge is
drawn from vring. Variants P to S leave ck and cb alone. The low-Vt latch nfet and the wider
XHP1 sit on nodes that switch only in a band change.

Variant S was also tried on the runt of the passives crossing (ff devices, high R and C, 1.8 V,
27 C, stop out of the 5-stage band at code 0, deck build/hand/ffph_57_0_*.sp). n1 rose to
0.64 V in the stop with the cell as it was, 0.36 V with J and 0.15 V with P, R and S.

## Fix

Variant S is in the cell. The latch inverter of each enable has a low-Vt nfet of 0.84 um, so a
falls while l is still below vring, and XHP1 is 6 um wide, three times XHP2, so enb rises
within a stage delay with vring near 1.1 V. The ring bench with the committed cell (runs
cross_ring_tt, cross_ring_ss_hot and cross_ring_ff_cold, schematic) against the clean-clone
sign-off run of commit 00c487a:

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| f_min_mhz | 217.395 | 217.351 | 192.356 | 192.303 | 263.606 | 263.470 |
| f_max_mhz | 1430.85 | 1429.64 | 1357.33 | 1355.62 | 1724.24 | 1722.64 |
| overlap_75_pct | 41.462 | 41.477 | 30.672 | 30.682 | 45.090 | 45.092 |
| overlap_53_pct | 23.534 | 23.480 | 13.938 | 13.960 | 25.958 | 25.827 |
| step_max_pct | 0.4559 | 0.4558 | 0.4118 | 0.4117 | 0.4835 | 0.4832 |
| change_restarts | 12 | 12 | 12 | 12 | 12 | 12 |
| change_min_pulse_pct | 42.91 | 43.10 | 41.49 | 41.55 | 40.16 | 40.25 |

The largest move of f_max, the overlaps and the largest fine step is 0.51 % of its value
(overlap_53 at ff_cold). Two timings moved as well. The heavier gate on a delays the
start, and the first edge of the 5-stage band at code 255 came 0.46 ns later at tt, 0.40 ns at
ss_hot and 0.53 ns at ff_cold. The old band's gate also turns off sooner, so some stops are
longer. The largest change is at ff_cold from 3 to 5 stages at code 255, where the select
clears at 12.0 ns and the last edge before the stop moved from 21.6 to 14.7 ns (stop of 11.1
against 18.3 ns). The model bench and the closed-loop benches were not run with the new cell. The results at the crossings are in the DCO crossings note.
