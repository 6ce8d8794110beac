# DCO layout

The dco is drawn by `layout/dco.py` with klayout.db on the kit's GDS layers. `make layout`
writes the GDS into build/gds. The script also draws the bare ring (cell dco_bare), which we
extract on its own to measure what extraction costs the ring.

## Drawing

Every device sits in one line with the tops of the diffusions aligned. Each device has its gate
contact above its diffusion and its source and drain pads below it, and every pad has a met2
stub up to a met1 track of its net in the channel above the devices. The channel gives each net
the lowest free track in the order that the script lists, so the ring's nets, listed first, sit
nearest the devices. The ring's tracks keep the tracks on either side free along their length,
because neighbouring ring nodes switch in opposite directions.

- An inverter is an nfet with a mirrored pfet beside it. Their gates join on li1 above the
  diffusions and their drains on met1 below, so only the nfet's gate and drain reach the
  channel. The keeper's and the latch window's input pairs and the band gates are drawn the
  same way.
- The three band gates sit left of stage 1 with the 3-stage gate nearest, and the keeper, the
  tap driver and the latch window's inputs sit beside stage 1. The 3-stage loop is then the
  shortest, and the returns from stages 5 and 7 are the long wires.
- n-wells of one net are joined by a band above the diffusions, 0.34 um clear of the n
  diffusion. Substrate and well taps sit at the ends and every few stages, which keeps every
  diffusion within Magic's 15 um latch-up distance.

## Cost of extraction (bare ring)

The bare ring is cell dco_bare: the seven stages, the three band gates, the tap driver, the
keeper's input pair and the latch window's input pair, all at the sizes of cells/dco.spice.
Its test schematic is tests/cases/dco_bare.spice and its configuration
tests/cases/dco_bare.toml. The cell passes the kit's KLayout deck and Magic's full rules, and
LVS matches its 26 devices and 21 ports (`signoff run tests/cases/dco_bare.toml --only drc,lvs`).

The bench tests/cases/dco_bare_ring.sp holds vring at a source of 1.2 V or 1.6 V, enables one
band gate and measures ten periods at the tap. It completes the keeper and latch window as
while running, and loads the tap with the outbuf's input pair. Its second set of figures adds
the estimated wire loads that cells/dco.spice puts on n1, s1 to s7 and the tap (2 to 3 fF
each). The runs are `signoff sim tests/cases/dco_bare.toml bare --corner C` (extracted, with
capacitance only) and the same with `--schematic`. The corner ss_cold is ss devices with high
R and C at 1.71 V and -40 C.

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
- These are at a fixed vring. In the dco the header sets vring, and a slower ring draws less
  current, so vring rises a little and the loss at a given code should be somewhat smaller.
  That is not measured here. The whole dco's ring bench gives it.
- Extracted wiring per net (Magic, tt): 2.0 fF on s2, s4 and s6, 6.0 fF on s1, 6.5 fF on s3,
  8.0 fF on s5, 7.5 fF on s7 and 6.8 fF on n1. The estimates in cells/dco.spice are 2 to 3 fF.
  Stage 1's loads and the returns of the band gates make up the difference.
