# DCO layout

The dco is drawn by `layout/dco.py` with klayout.db on the kit's GDS layers, from the device
sizes of cells/dco.spice. `make layout` (part of `make all`) writes build/gds/dco.gds, and the
bare ring build/gds/dco_bare.gds, which we extract on its own to measure what extraction costs
the ring. Neither GDS is committed.

## Drawing

Every device sits in one row with the tops of the diffusions aligned. Each device has its gate
contact above its diffusion and its source and drain pads below it, and every pad has a met2
stub up to a met1 track of its net in the channel above the devices. The channel gives each net
the lowest free track in the order that the script lists. The ring's nets come first, then ck
and cn of the latch window and the latches' nodes, then the other nets by length, then the
nets of the band priority, with the supplies on top. The ring's tracks keep the tracks on either
side free along their length, because neighbouring ring nodes switch in opposite directions.

- An inverter is an nfet with a mirrored pfet beside it. Their gates join on li1 above the
  diffusions and their drains on met1 below, so only the nfet's gate and drain reach the
  channel. Other pairs with a common drain (transmission gates, the keeper's and the window's
  input pairs, the band gates) are drawn the same way.
- The row holds, from left to right, the three select flops (vdd), the ring block (vring), and
  the level shifters, the NOR and inverter of the header switches, the header and the boost
  (vdd). n-wells of one net are joined by a band above the diffusions, 0.34 um clear of the n
  diffusion. Substrate and well taps sit every few devices, which keeps every diffusion within
  Magic's 15 um latch-up distance.
- In the ring block stage 1 sits between the stages that follow it (on its left, stage 7
  farthest) and the band gates (on its right, the 3-stage gate nearest), so that n1 and s1 stay
  short. The keeper, the tap driver and the window's input pair sit beside stage 1, and the
  enables' two devices on n1 beside the band gates. The enable latches sit at the left end of
  the stages, each with its two write stacks at its right end, nearest the window's NAND. A
  stack is drawn as a pair on its middle node, so that node has no track. The holds follow the
  devices on n1, and each hold contains the inverters that copy its en for the stop NOR and
  the level shifters (the 7-stage hold both, the others the first of the two).
- The band priority sits in the part of the row between the keeper and the keeper enables, in
  places that its own devices take over. The top device of each turn-on stack, with the band's
  latch output on its gate, stands where a single turn-on device would in its hold. The
  inverters of the 3- and 5-stage latch outputs (free2 and free1) end those two holds where
  their second copy inverters would be. The lower devices of the 5- and 7-stage stacks and the
  pull-ups that lift the 5- and 7-stage hold nodes stand where the stop NOR would be. The
  keeper's nodes kn and kp float on n1 while a band runs, and capacitance on them slows the
  ring more than on any other net outside it, so that part of the row keeps its length and the
  pitches of its devices.
- The stop NOR's two devices on en0_copy take the run inverter's places, which keeps en0_copy
  short, because the ring starts only once stop has fallen. The run inverter, the rest of the
  NOR and the copy inverters of the 3- and 5-stage bands follow the keeper enables and the
  discharge device.
- The channel ranks the nets on the row as drawn without the band priority, and the band
  priority's own nets take their tracks after all others. The ring's nets, kn and kp keep
  their tracks and their neighbours.
- Each select flop ends with its output buffer (0.42 / 0.84 um, then 1 / 2 um), whose output
  q0_drive to q2_drive runs to the latches, the band select and the boost.
- The eight header resistors (res_high_po) stand upright together under one resistor implant.
  The poly resistor mark covers exactly the schematic's length, and Magic extracts w and l as
  in the schematic (1 / 17 um, 0.5 / 46.5 um, and 0.35 / 46.5 um for the floors of C and D,
  which it names res_high_po_0p35, the kit's model for that width). Each head has one 0.19 by
  2.0 um contact. The slice pfets follow, slice B's as two fingers on one diffusion, and then
  the three floor pfets.
- The boost is eighteen 8 um fingers on one diffusion with sources on the even columns; the
  follower is two 4 um fingers. The boost's source resistor (4 by 4 um) stands just left of the
  fingers, under its own resistor implant.
- q0 to q2, en0 to en2, the latch nodes l0 to l2, n1 and vring carry text labels in the top
  cell besides the ports, so that a bench can set or probe them in an extraction that fails LVS
  (a layout fault). The latch nodes, the latch outputs a0 to a2 and the hold nodes h0 to h2
  are drawn with the schematic's names.

![Layout of the dco](plots/dco_layout.png)

The picture is made by `python3 doc/plots/dco_layout.py build/gds/dco.gds
doc/plots/dco_layout.png`. The long strip is the row with its channel, and the block that hangs
below it is the header's resistors.

## Cost of extraction (bare ring)

The bare ring was drawn before the rest, with the band gates left of stage 1 and the stages in
order on its right. The whole dco orders its ring block differently (see above). The bare ring
is cell dco_bare: the seven stages, the three band gates, the tap driver, the keeper's input
pair and the latch window's input pair, all at the sizes of cells/dco.spice.
Its test schematic is tests/cases/dco_bare.spice and its configuration
tests/cases/dco_bare.toml. The cell passes the kit's KLayout deck and Magic's full rules, and
LVS matches its 26 devices and 21 ports (`signoff run tests/cases/dco_bare.toml --only drc,lvs`).

The bench tests/cases/dco_bare_ring.sp holds vring at a source of 1.2 V or 1.6 V, enables one
band gate and measures ten periods at the tap. It completes the keeper and latch window as
while running, and loads the tap with the outbuf's input pair. Its second set of figures adds
the estimated wire loads that cells/dco.spice puts on n1, s1 to s7 and the tap (2 to 3 fF
each). The runs are `signoff sim tests/cases/dco_bare.toml bare --corner C` (extracted, with
capacitance only) and the same with `--schematic`. The corner ss_cold is ss devices with high
R and C at 1.71 V and -40 C. The configuration also holds ff_cold, because signoff asks for two
process extremes, and ff_cold was not run for this study.

Frequencies in MHz. "Bare" is the schematic without wire loads, "wired" the schematic with the
estimated loads, and the two ratios are the extracted frequency against each (drawing of
commit 8632b4c, runs bare_x_C and bare_s_C in build).

| Corner | vring | Band | Bare | Wired | Extracted | Extracted / bare | Extracted / wired |
|---|---|---|---|---|---|---|---|
| tt | 1.2 V | 3 | 988.4 | 797.3 | 648.2 | 0.656 | 0.813 |
| tt | 1.2 V | 5 | 738.7 | 584.3 | 482.4 | 0.653 | 0.826 |
| tt | 1.2 V | 7 | 625.2 | 483.2 | 389.7 | 0.623 | 0.807 |
| tt | 1.6 V | 3 | 2142.6 | 1743.6 | 1431.5 | 0.668 | 0.821 |
| tt | 1.6 V | 5 | 1584.1 | 1263.8 | 1056.0 | 0.667 | 0.836 |
| tt | 1.6 V | 7 | 1337.8 | 1043.3 | 855.1 | 0.639 | 0.820 |
| ss_hot | 1.2 V | 3 | 894.7 | 732.3 | 604.6 | 0.676 | 0.826 |
| ss_hot | 1.2 V | 5 | 671.6 | 539.3 | 451.8 | 0.673 | 0.838 |
| ss_hot | 1.2 V | 7 | 568.7 | 447.1 | 365.9 | 0.643 | 0.818 |
| ss_hot | 1.6 V | 3 | 1755.2 | 1443.9 | 1198.2 | 0.683 | 0.830 |
| ss_hot | 1.6 V | 5 | 1298.0 | 1047.2 | 884.1 | 0.681 | 0.844 |
| ss_hot | 1.6 V | 7 | 1095.0 | 865.1 | 716.2 | 0.654 | 0.828 |
| ss_cold | 1.2 V | 3 | 587.4 | 465.1 | 371.2 | 0.632 | 0.798 |
| ss_cold | 1.2 V | 5 | 433.0 | 336.7 | 273.2 | 0.631 | 0.811 |
| ss_cold | 1.2 V | 7 | 364.3 | 276.5 | 219.4 | 0.602 | 0.794 |
| ss_cold | 1.6 V | 3 | 1807.2 | 1451.7 | 1178.5 | 0.652 | 0.812 |
| ss_cold | 1.6 V | 5 | 1330.6 | 1049.6 | 867.1 | 0.652 | 0.826 |
| ss_cold | 1.6 V | 7 | 1119.9 | 863.7 | 699.5 | 0.625 | 0.810 |

- Against the schematic with its estimated wire loads the extracted ring keeps 0.79 to 0.84 of
  the frequency, and against the bare schematic 0.60 to 0.68. The factor is lowest at ss and
  -40 C and in the 7-stage band, whose returns are the longest.
- These are at a fixed vring. In the whole dco, where the header sets vring, the top of the
  3-stage band kept 0.77 (tt) and 0.78 (ss_hot) of the schematic with wire loads (see below),
  less than the bare ring, because n1 carries more wiring there.
- Extracted wiring per net (Magic, tt): 2.0 fF on s2, s4 and s6, 6.0 fF on s1, 6.5 fF on s3,
  8.0 fF on s5, 7.5 fF on s7 and 6.8 fF on n1. The estimates in cells/dco.spice are 2 to 3 fF.
  Stage 1's loads and the returns of the band gates make up the difference.

## Whole dco

The drawn dco passes the kit's KLayout deck and Magic's full rules with no marker, and LVS
matches its 260 devices and 9 ports against cells/dco.spice (`signoff run signoff/ring.toml
--only drc,lvs`, drawing of commit b8e7bb8). Its bounding box is 24,030 um2, most of it empty
beside the resistors, and Magic's capacitance-only extraction holds 1038.6 fF of wiring (run
window_a9_tt).

Wiring of the nets that set the ring's speed and the enables' timing (Magic, tt, same drawing,
read from the netlist of run window_a9_tt):

| Net | Wiring | Estimate in the schematic before the layout |
|---|---|---|
| n1 | 11.5 fF | 3 fF |
| s1 | 6.6 fF | 2 fF |
| s2, s4, s6 | 2.6 to 2.9 fF | 2 fF |
| s3, s5, s7 | 7.0, 9.0 and 8.4 fF | 3 fF |
| tap | 1.5 fF | 3 fF |
| ck | 15.1 fF | 2 fF |
| latch nodes (l, m) | 4.0 to 6.1 fF | 1 fF |
| latch outputs (a) | 26.5 to 29.4 fF | 2 fF |
| en2, enb2 | 11.1 and 10.4 fF | 2 fF |
| en1, enb1, en0, enb0 | 16.2 to 18.5 fF | 2 fF |
| q2_drive, q1_drive, q0_drive | 94.4, 61.9 and 10.2 fF | 2 fF |

n1 is longer than in the bare ring because the enables' two devices on n1 sit beside the band
gates.

### Ring bench on the extracted dco

`signoff/ring.toml` holds the dco alone, with its layout, against the locked rows of its limits
file. Its bench (bench/ring_dco.sp) feeds vg from the DAC with the bias cell, loads the tap with
the outbuf, whose clk_int clocks the select flops, and starts every run from stopped through
sel and start. It runs each band at codes 0 and 255 and measures eight periods of clk_int. The
bias, DAC and outbuf come from their schematics as fixtures of the deck. Figures in MHz and %,
from the extracted dco (run build/signoff/ring of `signoff run signoff/ring.toml -j 1` on the
cell and drawing of commit b8e7bb8). The run ended SIGNOFF PASS, the layout fault included, in
about 11 minutes of wall time, 373 s of it for the rows and 304 s for the fault.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| 7 stages, code 0 / 255 | 365.8 / 154.1 | 297.8 / 139.2 | 458.7 / 184.8 | |
| 5 stages, code 0 / 255 | 558.3 / 260.0 | 446.6 / 230.4 | 707.4 / 316.3 | |
| 3 stages, code 0 / 255 | 1057.5 / 442.9 | 1026.0 / 374.2 | 1242.2 / 557.5 | |
| f_min_mhz | 154.1 | 139.2 | 184.8 | at most 400 |
| f_max_mhz | 1057.5 | 1026.0 | 1242.2 | at least 800 |
| overlap_75_pct | 40.7 | 29.3 | 45.0 | at least 10 |
| overlap_53_pct | 26.0 | 19.4 | 26.9 | at least 10 |

On the drawing of 80df327 the same bench gave 1078.6, 1054.5 and 1270.8 MHz for the top of the
3-stage band (run build/signoff/ring at commit 018595a). The window NAND's s1 devices, doubled
for the drawn ck, cost 2 to 3 % of it. The slow ends rose by about 4 %, first seen in the hand
run of attempt 5 of the failure note on band changes, which removed cb and its inverter.

Against the schematic with its wire loads (the ring bench of the clean-clone CI run of 9053cab,
with vg from a source rather than the DAC) the top of the 3-stage band of the drawing of
80df327 fell from 1408.6 to 1078.6 MHz at tt and from 1354.8 to 1054.5 MHz at ss_hot, 0.77 and
0.78 of the schematic.

At the design review's slow and cold crossing (ss with high R and C, -40 C, 1.71 V), with the
runs stretched three times (`signoff sim signoff/ring.toml ring --corner ss_hot --at temp=-40
--at run_scale=3`, run build/ring_x_ss_cold, drawing of 80df327, not run again on the drawing
of b8e7bb8), the extracted dco gave:

| Band | Code 0 | Code 255 |
|---|---|---|
| 7 stages | 247.9 | 94.5 |
| 5 stages | 396.1 | 170.6 |
| 3 stages | 630.1 | 320.2 |

The top of the 3-stage band is 630.1 MHz there, against 881 MHz on the schematic (design review,
E1), so the extracted dco keeps 0.72 of it and misses 800 MHz at the crossing by 21 %. The
overlaps there are 45.3 % and 23.7 %.

### In the IP's benches

signoff/aclk.toml gives the dco its layout, so every bench that simulates the dco takes the
extracted one, and cells/dco.spice no longer carries wire loads on the dco's nets. The other
blocks keep theirs. The ring bench of aclk.toml on the cell and drawing of commit b8e7bb8
(`signoff sim signoff/aclk.toml ring --corner C`, runs window_a9_ring_tt, window_a9_ring_ss_hot
and window_a9_ring_ff_cold) gave:

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| range_low | 154.1 MHz | 139.3 MHz | 184.9 MHz | at most 400 MHz |
| range_high | 1057.5 MHz | 1028.5 MHz | 1243.5 MHz | at least 800 MHz |
| overlap_7_5 | 40.8 % | 29.3 % | 45.2 % | at least 10 % |
| overlap_5_3 | 26.1 % | 19.5 % | 27.1 % | at least 10 % |
| band_change_restart | 12 | 12 | 12 | at least 12 |
| band_change_pulse | 43.96 % | 43.58 % | 40.91 % | at least 40 % |
| fine_step | 0.443 % | 0.557 % | 0.472 % | at most 0.5 % |

fine_step stays missed at ss_hot, in the 3-stage band at the 750 and 800 MHz lock codes. On the
drawing of 80df327 the same rows gave 0.430, 0.575 and 0.471 % (clean-clone CI run of 3c455a0).
The narrowest pulse at ff_cold is the high half of clk_int in the 7-stage band at code 255,
the outbuf's duty at low vring. The failure note on band changes on the extracted dco has the
attempts that led to this cell.

On the drawing of b8e7bb8 the loop bench at tt (`signoff sim signoff/aclk.toml loop --corner
tt`, run window_loop_tt) locked in 22 reference cycles with 0.229 % error, held the narrow gear
for 24 cycles, started 1.026 % slow and drew 1.332 mW, and the model agreed within 12.5 %.
Every row of that bench was met. Every bench at every corner ran on this drawing in the
clean-clone CI run of 5f3a91f, and on the drawing with the boost's source resistor in the
clean-clone CI run of a784a05, whose figures are in the README and the dco note.

On the drawing of 80df327 at tt the loop bench (`signoff sim signoff/aclk.toml loop --corner tt`,
run aclk_loop_tt) locked in 22 reference cycles at 799.57 MHz with 0.227 % error, held the
narrow gear for 24 cycles, started from code 71 at 1.052 % slow and drew 1.321 mW, and the
model agreed within 14.5 %. Every row of that bench was met. The droop bench at tt (run
aclk_droop_tt) gave a drop of 9.92 % and a shortest cycle of 0.693 %, both met. The model
bench and the other corners of the loop and droop benches were not run on the extracted dco.

## Layout fault

signoff/ring.toml plants tests/cases/dco_band_gate_tap.patch in a copy of layout/dco.py: the
3-stage band gate is drawn on the output of stage 7 instead of stage 3, a slip of one net name.
The 3-stage select then closes a 7-stage ring on the full header and the boost. In the sign-off
run on the drawing of b8e7bb8 range_high caught it at tt (739.3 MHz) and ss_hot (653.9 MHz) and
still passed at ff_cold (869.8 MHz). The patch was moved to the lines of that drawing.

The same slip onto stage 5 was tried first and is not caught by these rows: the 5-stage ring on
the full header still reached 875.8, 814.9 and 1027.3 MHz at tt, ss_hot and ff_cold (fault run
band_gate_tap of `signoff run signoff/ring.toml` at commit 9ab5326). A slip that moves the
5-stage gate onto stage 3 was not caught either, because the overlaps only have lower limits
and grow (24.3 % and 49.5 % at tt, fault run band_gate_return at commit 2e9b014).
