# DCO and output buffer

## Circuit

The dco is a ring of seven inverters on its own rail, vring, fed from vdd through a PMOS header
whose gate is the DAC output vg. Transmission gates return the outputs of stages 3, 5 and 7 to
the input of stage 1 (n1), each enabled by its select flop (sel2, sel1, sel0). The header gate is
referenced to vss, so a supply droop lowers the header's source-gate voltage at once and the ring
slows within a cycle. Code 0 (vg = 0) is the fastest setting of a band and code 255 the slowest.

### Header

The header is four slices in parallel. Each slice is a pfet on vg with a 5.9 kOhm res_high_po in
its source, and beside it a res_high_po floor from the slice's top to vring.

| Slice | Pfet on vg | Floor |
|---|---|---|
| A | pfet_01v8, 2 / 0.15 um | 0.5 / 46.5 um (32 kOhm) |
| B | pfet_01v8_hvt, two fingers of 2.5 / 0.25 um | 0.5 / 46.5 um and a pfet_01v8 of 0.42 / 2 um |
| C, D | pfet_01v8_hvt, 2 / 0.3 um | 0.35 / 46.5 um and a pfet_01v8 of 0.42 / 4 um |

The floor pfets have their gates at vss. At ff, 125 C and 1.89 V vg at code 255 (about 1.13 V)
leaves a standard-Vt pfet 0.76 V of source-gate voltage, so B, C and D take high-Vt pfets, which
stay off there, and narrower floors in C and D keep the 3-stage band's slow end under the 5-stage
band's top. A floor pfet's current falls more than a resistor's from -40 to 125 C, so the floor
pfets give the slow ends back in the cold (failure note on the band overlaps at ff, 125 C and
1.89 V).

- The source resistor makes the slice's current close to linear in vg, so one LSB moves the
  frequency by about the same share over the slow half of a band.
- The floor keeps the ring running at code 255, where the slice pfets are nearly off, and
  flattens the slow end, because its current rises as vring falls.
- Slice A always runs. Slices C and D join in the 3-stage band, switched at their tops by 4 um
  PMOS from q2. Slice B joins in the 5- and 3-stage bands, and it also stays on while either of
  those band gates is still enabled, through a level shifter from each gate enable to vdd. The
  header current thus steps 1 : 2 : 4 with the band. With vring from a source the 3-stage band
  runs only 1.6 times as fast as the 7-stage band, because the band gates, keeper and enables
  add a fixed delay at stage 1, and the switched slices move the bands apart to about 2.8 : 1
  at code 0 at tt (ring bench, clean-clone CI run of 9053cab).
- On a stop out of the 3-stage band the header falls from four slices to two before the gate
  opens, which slows the last cycles enough for the gate to turn off cleanly. Falling to one
  slice starved the enable logic at ff_cold, and holding all four left a runt at stage 1 (see
  the failure note on slice switching).

### Boost

The slices' source resistors cost the top of each band, and the 3-stage band needs about
1.33 GHz at ss_hot on the schematic to keep 800 MHz after extraction. A boost pfet is therefore
placed from vdd to vring beside the slices. It is a pfet_01v8_hvt of 144 um, enabled with
slices C and D, and it is eighteen 8 um fingers with shared drains (XMBY1 to XMBY18), each with
its own junction areas. Their sources share one res_high_po of 4 by 4 um (XRB), about 430 Ohm
at tt and 510 Ohm at ss_hot.

- Its gate (bgate) is driven by a standard-Vt pfet follower on vg, so bgate sits about one
  threshold above vg. The boost then conducts mainly while vg is low. At ss_hot the top of the
  band rises by about 45 %, and the boost adds 0.8 % at code 128 and 0.5 % at code 144, next
  to the lowest lock code of the 3-stage band (141). These are hand runs, build/hand/top/f2_*
  against t4nob_*, of the cell with and without the boost, both with standard-Vt pfets in every
  slice. With slices C and D on high-Vt pfets the 3-stage lock codes fall to 106 to 186 at
  ss_hot and 152 to 190 at tt (clean-clone CI run of 9053cab).
- The follower's load (0.42 / 0.5 um) must lift bgate as fast as vg rises. With a 0.42 / 4 um
  load bgate lagged a rising vg by more than 8 ns, so after a step up in code the ring stayed
  fast for several reference cycles (see the note on the top speed). With the present load a
  hand run of 8 ns flats of vg at ss_hot gave the same frequency within 0.1 % whether a code
  was reached from below or from above (deck build/hand/top/st_f1.sp).
- Outside the 3-stage band q2 disables the follower and a 2 um pfet pulls bgate to vdd. With a
  0.84 um pfet bgate rose half way in about 0.5 ns at ss_hot (hand run ch_w1c3_37). The 2 um
  pfet of the committed cell was not timed by hand.
- The boost is strongest at ss_hot, where the thresholds are lowest. The tuning curve of the
  3-stage band is steep between code 0 and code 64, but it stays monotonic.
- On the extracted dco at ss_hot the 750 and 800 MHz lock points fall inside those 64 codes,
  where the boost conducts in weak inversion and carries a large share of the ring's current.
  Without XRB the step there was 0.72 % a code and the settled droop stretch 21.34 %. XRB
  degenerates the boost, so the step falls to about 0.43 % and the band's top at ss_hot from
  1029 to 899 MHz (failure note on the fine step in the droop).

### Ring, band gates and select flops

The select flops are master-slave flops on vdd, clocked by clk_int on its rising edge, with an
asynchronous set from start AND sel. The flop keeps its state on q and drives the rest of the
dco through a buffer (q0_drive to q2_drive), because those nets run the length of the drawn dco
and carry up to 90 fF. The buffered state reaches the band gates through a latch in the vring
domain that takes a new state only while stage 1 is high (or while the ring is stopped),
followed by a hold that keeps a switched-off gate on until the next falling edge of n1. The ring
therefore stops with n1 low and clk_int and clk_out low.

The latch window ck is a NAND of s1 and run. Each latch is a pair of cross-coupled minimum
inverters that is only ever pulled low, by two nfet stacks of a low-Vt device on ck over a
device on the flop state or its inverse, so ck alone opens it and a ck that peaks near 1 V in
the 3-stage band still writes it. The stop NOR and the level shifters of the header switches
take buffered copies of en, so en and enb carry only the band gates and the holds.

Only the fastest band whose latch is set can turn its gate on. Each gate is turned on through
a stack of its own latch and the inverted latches of the faster bands, and a set latch of a
faster band lifts the hold of the slower ones, so a slower gate that is on turns off at the next
low of n1. Two gates on at once would hold the ring in a DC state with s1 high, which the
window cannot leave (failure note on the ring held in a DC state after power-up).

A keeper, enabled only while every gate is off, holds n1 low while stopped, and a diode load
enabled at the same time keeps vring near its running level, so the first cycles after a start
are not short.

The tap is an inverter of stage 1, so it is in phase with n1. The outbuf restores the tap
(0 to vring) to full swing with a low-Vt NMOS against a high-Vt PMOS, then drives clk_int
through one inverter and clk_out (50 fF) through three.

Every device in the cells carries the reason for its size beside it, and every device has
junction areas. The dco's nets carry no estimated wire loads, because every bench of the IP
simulates its extraction. The outbuf's internal nets keep estimates of 1 to 10 fF.

## Stop and start

1. sel goes to 000. The flop whose bit was set clears on the next rising edge of clk_int. If it
   was q2, slices C and D and the boost turn off at once.
2. The enable latch takes the cleared state while n1 is high, and the gate turns off after the
   next falling edge of n1. The keeper and the stop load turn on.
3. The new sel bit is set and start (at least 2 ns) sets that band's flop asynchronously. The
   latch is transparent while stopped, so the gate turns on and n1 rises.

## Measured bands

Ring bench on the schematic (`signoff sim signoff/aclk.toml ring --corner C`). The bench first
takes the DAC's vg at the nine sweep codes from operating points of the bias and DAC, then runs
the dco and outbuf alone with vg from a source through the DAC's output resistance (19 kOhm and
4.7 kOhm with 34 fF). Frequencies in MHz.

The figures are from the ring bench of the clean-clone CI run of 9053cab, whose cell has
slices C and D on high-Vt pfets (commit 61c0d6e). The ring runs dco3_ring_tt, dco3_ring_ss_hot
and dco3_ring_ff_cold of the same cell gave the same figures to the digits below. The CI run
records no time for each bench. The runs dco_top4_* of the earlier cell took 3.0 to 3.9 minutes
of elapsed time each with one ngspice thread, within our 10-minute budget.

| Band | tt code 0 / 255 | ss_hot code 0 / 255 | ff_cold code 0 / 255 |
|---|---|---|---|
| 7 stages | 509.6 / 217.3 | 407.1 / 192.3 | 646.4 / 263.5 |
| 5 stages | 761.1 / 360.2 | 596.9 / 311.5 | 978.0 / 445.3 |
| 3 stages | 1408.6 / 607.9 | 1354.8 / 504.7 | 1687.1 / 770.1 |

The 3-stage band at the other sweep codes, with the boost (MHz, from f_hi and the chords that
the run prints):

| Code | 0 | 64 | 96 | 128 | 160 |
|---|---|---|---|---|---|
| tt | 1408.6 | 1079.0 | 988.9 | 881.3 | 775.6 |
| ss_hot | 1354.8 | 950.0 | 829.1 | 740.1 | 657.0 |
| ff_cold | 1687.1 | 1383.8 | 1263.8 | 1119.7 | 982.9 |

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| f_min_mhz | 217.3 | 192.3 | 263.5 | at most 400 |
| f_max_mhz | 1408.6 | 1354.8 | 1687.1 | at least 800 |
| overlap_75_pct | 41.5 | 30.7 | 45.2 | at least 10 |
| overlap_53_pct | 25.2 | 18.3 | 27.0 | at least 10 |
| span_7 | 2.34 | 2.12 | 2.45 |  |
| span_5 | 2.11 | 1.92 | 2.20 |  |
| span_3 | 2.32 | 2.68 | 2.19 |  |
| change_restarts | 12 | 12 | 12 | 12 |
| change_min_pulse_pct | 42.9 | 41.5 | 40.2 | at least 40 |
| step_max_pct | 0.456 | 0.408 | 0.483 | at most 0.5 |

With the boost split into fingers (commit 27ca8b2) the ring bench at tt (run cmt_ring_tt,
schematic) gave f_max of 1425.8 MHz against 1408.6 MHz above, and f_lo_3 of 608.1 MHz. Every
other figure moved by under 0.05 %, and every ring row was met. At ss_hot (run cmt_ring_ss_hot)
it gave f_max of 1356.3 MHz, overlap_53 of 18.24 %, a narrowest pulse of 41.54 % and a largest
step of 0.408 %, with every ring row met. ff_cold was not run with this cell.

Against the cell with standard-Vt pfets in every slice (clean-clone CI run of 6e27024), the
high-Vt slices lower the top of the 3-stage band by 1.5 % at tt and 2.1 % at ff_cold (1429.6 and
1722.6 MHz before) and its code 255 by 1.4, 3.6 and 0.9 % at tt, ss_hot and ff_cold (616.3,
523.7 and 777.2 MHz before). Bands 5 and 7 move by less than 0.05 %.

The boost was measured on the earlier cell. In runs dco_top4_* it lifted the top of the 3-stage
band by 19 % at tt, 46 % at ss_hot and 9 % at ff_cold against the cell before it (runs
dco_ring3_*: 1206.2, 931.8 and 1575.1 MHz). No pulse at stage 1 or clk_int comes from a stop
any more.

- At ss_hot the narrowest pulse (41.5 %) is the low half of stage 1 while the 3-stage band runs
  at code 0.
- At tt (42.9 %) and ff_cold (40.15 %) it is the high half of clk_int in the 3-stage band at
  code 255, which is the outbuf's duty. At ff_cold that leaves 0.15 % of margin against the
  band_change_pulse row.

## Lock points

For each target the ring figures take the band that the band search picks (the fastest whose
code 255 runs at 0.9 of the target or below), the lock code, and the mean step a code between
the two sweep codes around it. The step is a mean over 16 to 64 codes, so the DAC's DNL is not in
it.

Ring bench of the clean-clone CI run of 9053cab, as above.

| Target (MHz) | tt band, code, step (%) | ss_hot band, code, step (%) | ff_cold band, code, step (%) |
|---|---|---|---|
| 400 | 7, 110, 0.378 | 5, 189, 0.408 | 7, 161, 0.483 |
| 450 | 5, 194, 0.438 | 5, 161, 0.408 | 7, 134, 0.437 |
| 500 | 5, 171, 0.456 | 5, 131, 0.353 | 5, 219, 0.456 |
| 550 | 5, 149, 0.417 | 5, 89, 0.142 | 5, 198, 0.456 |
| 600 | 5, 128, 0.338 | 3, 186, 0.350 | 5, 179, 0.461 |
| 650 | 5, 104, 0.338 | 3, 163, 0.350 | 5, 162, 0.461 |
| 700 | 3, 190, 0.347 | 3, 143, 0.373 | 5, 144, 0.416 |
| 750 | 3, 170, 0.347 | 3, 124, 0.355 | 5, 128, 0.353 |
| 800 | 3, 152, 0.400 | 3, 106, 0.355 | 5, 109, 0.353 |

Against the cell with standard-Vt pfets in every slice (clean-clone CI run of 6e27024) the
3-stage lock codes fall. 700, 750 and 800 MHz locked at codes 214, 198 and 183 at tt, and 600 to
800 MHz at codes 217, 197, 179, 162 and 141 at ss_hot. The 5- and 7-stage lock codes move by
less than 0.02 codes.

The largest step is 0.483 % at ff_cold (400 MHz in the 7-stage band), against the 0.5 % of
the fine_step row and the 0.3 % we aimed for. In the earlier cell the boost added 0.5 % at code
144, next to the 800 MHz lock at ss_hot (code 141 then), and 0.8 % at code 128, so the step at
800 MHz grew from 0.284 % to 0.305 %. The 800 MHz lock at ss_hot is now at code 106 with a step
of 0.355 %, and the boost's share at the lock codes of today's cell was not measured at any
corner. The steps are largest in the slow half of a band, where the floor and the switching
device carry similar currents.

## Droop

Hand run at tt of the bias, dac, dco and outbuf with the code held at 187 (803.7 MHz) and a
90 mV supply step with 1 ns edges, held 480 ns (24 reference cycles) and then released
(deck build/hand/rel_tt_187.sp, 640 ns, 535 s of CPU). The run used the header before the
level shifters were added, which is the same circuit while the ring runs in one band. Periods
are taken at clk_out.

| Figure | Value |
|---|---|
| Drop of the second cycle after the step | 11.6 % |
| Drop averaged over the droop | 14.0 % |
| vg before, in the droop | 0.8143 V, 0.8010 V |
| Shortest cycle after the release, against the period before the droop | 0.745 % short, 9.4 ns after the release |
| Mean period 10 to 30 ns after the release | 0.37 % short |

A shorter hand run at ff_cold (build/hand/dn_ff_111.sp, 5-stage band, code 111, 802.2 MHz,
100 ns, 94 s of CPU) gave 11.2 % in the second cycle and 11.5 % over 50 to 100 ns. The same deck
at ss_hot stopped in ngspice's model parameter check (Pclm of the bias's 20 um pfet not
positive), although the signoff runs of the same cells at ss_hot pass that check. It was not
pursued, so there is no hand droop figure at ss_hot.

The droop gain meets the specification's 2.5 % with a wide margin, and the second cycle is
inside our own 12 % ceiling, but the settled drop is above it. The header's source-gate
voltage follows the supply one for one, and the floor resistors add about a third again,
because their current is (vdd - vring) / R (see the note on fine step and droop gain). The DAC
helps: its vg falls by 13 mV in the droop, because I_ref falls 1.6 % with the supply (mostly in
XMP4 of the bias). It also falls by about 40 mV within 1.5 ns of the step and recovers within
5 ns, which holds the second cycle's drop down.

After the release the DAC's mirror gate takes tens of ns to reach its old source-gate voltage,
and until then vg sat up to 7 mV low, which made the shortest cycles. Two MIM capacitors in the
DAC now handle it (see the note on the dip of vg after the release): XCG from ibias to vss
makes the mirror settle at the step, and XCC from vdd to vg restores the fast fall of vg at the
droop that XCG takes away. On the droop bench (closed loop, schematic):

| Run | Corner | drop_pct | short_pct |
|---|---|---|---|
| droop_tt_base, before the change | tt | 11.55 % | 1.23 % |
| droop_tt_capE | tt | 11.17 % | 0.46 % |
| droop_ss_hot_capE | ss_hot | 9.05 % | 0.91 % |

In droop_tt_capE no cycle within 60 ns of the release is shorter than the locked mean. The
0.46 % left at tt is the ring at code 187 against a locked mean that also holds cycles at 189,
from the wide gear's dither before the droop. At ss_hot the cycles after the release run up to
0.35 % long for about 80 ns, the first count after the freeze read 15, and the wide gear moved
the code by three. The 0.91 % there is the ring at the new code.

### Closed-loop benches with the split boost

With the boost split into fingers (commit 27ca8b2) the droop and loop benches were run once at
tt (`signoff sim signoff/aclk.toml droop --corner tt` and `loop`, runs cmt_droop_tt and
cmt_loop_tt, schematic, model rows from the model fitted to the bench's own block runs).

| Figure | Run | Value | Clean-clone CI run of 9053cab |
|---|---|---|---|
| drop_pct (droop_drop, droop_drop_high) | cmt_droop_tt | 10.22 % | 10.07 % |
| short_pct (droop_short) | cmt_droop_tt | 0.378 % | 0.433 % |
| Kit inverter chain's stretch in the droop | cmt_droop_tt | 9.50 % | 8.21 % |
| Lock code, transient CPU | cmt_droop_tt | 152, 6.9 min | 152 |
| lock_cycles, lock_ferr | cmt_loop_tt | 24, 0.0400 % | 24, 0.0407 % |
| loop_preset_offset | cmt_loop_tt | 1.306 % | 1.312 % |
| loop_narrow_held | cmt_loop_tt | 22 | 22 |
| model_agreement | cmt_loop_tt | 8.00 % | 6.82 % |
| power | cmt_loop_tt | 0.940 mW | 0.940 mW |

Every row of the two benches was met at tt. The settled stretch (mean from 40 ns after the
step to the release) is not printed by this droop bench and was not measured here.

### Closed-loop droop bench with the boost

The droop bench (`signoff sim signoff/aclk.toml droop --corner C`, schematic, closed loop at
800 MHz) was run at ss_hot with the cell of commit 79d3904 ("committed" below), and at tt and
ss_hot with the cell before the follower's load was strengthened. It was not run at ff_cold,
where the bench then gave no figure for reasons outside the dco, and not at tt with that cell,
for lack of time. Every run below is of a cell before slices C and D moved to high-Vt pfets. The
clean-clone CI run of 9053cab ran the droop bench with today's cell at every corner: drop_pct
10.07, 9.38 and 8.73 % and short_pct 0.43, 0.18 and 0.62 % at tt, ss_hot and ff_cold, locked
at code 152 and 105 of the 3-stage band at tt and ss_hot and at code 109 of the 5-stage band at
ff_cold (closed-loop note, Results).

| Run | Cell | Lock band, code | drop_pct | short_pct | Transient CPU (min) |
|---|---|---|---|---|---|
| dco_top4_droop_ss_hot | committed | 3, 142 | 10.52 | 0.87 | 9.95 |
| dco_top3_droop_ss_hot | weak follower load | 3, 144 | 9.42 | 1.14 | 12.92 |
| dco_top3_droop_tt | weak follower load | 3, 183 | 11.84 | 0.82 | 14.99 |

The 1.14 % of run dco_top3_droop_ss_hot is not a faster release. In that run the loop held code
147 for four reference cycles during acquisition, inside the 160 ns before the step over which
the bench takes the locked period. That period (1251.8 ps) is 0.5 % longer than the period at
code 144 (1245.6 ps between 560 and 600 ns), against which the shortest cycle after the release
is 0.65 % short. At tt the boost is off at code 183, so the follower's load does not change that
run's ring, but the tt droop has not been repeated with the committed cell. The drop at tt
(11.84 %) is 0.16 % under the droop_drop_high row.

## Drawn and extracted

The dco is drawn by `layout/dco.py` (note on the dco layout). A bare ring of the seven stages,
the band gates and stage 1's loads, drawn and extracted first, keeps 0.79 to 0.84 of the
schematic's frequency with its estimated wire loads and 0.60 to 0.68 of the bare schematic, at a
fixed ring supply at tt, ss_hot and ss at -40 C and 1.71 V (bare-ring runs of the layout note,
drawing of 8632b4c). The lowest factors are at ss and -40 C and in the 7-stage band.

The whole dco against its schematic, by corner. Schematic figures are from the clean-clone CI
run of 9053cab (estimated wire loads, ring bench with vg through lumped parts), extracted figures
from the clean-clone CI run of a784a05 (capacitance-only extraction of the drawing with XRB,
ring bench with vg from the dac cell). The fine step is the largest at the lock points of 400 to
800 MHz, and the droop gain the drop in the second cycle after a 90 mV step at 800 MHz.

| Figure | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | ff_cold schematic | ff_cold extracted |
|---|---|---|---|---|---|---|
| 7-stage band at code 255 (MHz) | 217 | 154 | 192 | 139 | 264 | 185 |
| 3-stage band at code 0 (MHz) | 1409 | 974 | 1355 | 899 | 1687 | 1195 |
| Overlap of the 7- and 5-stage bands (%) | 41.5 | 40.9 | 30.7 | 29.4 | 45.2 | 45.1 |
| Overlap of the 5- and 3-stage bands (%) | 25.2 | 26.1 | 18.3 | 19.5 | 27.0 | 27.0 |
| Largest fine step at the lock points (%) | 0.456 | 0.425 | 0.408 | 0.396 | 0.483 | 0.470 |
| Drop in the second cycle after 90 mV (%) | 10.07 | 8.07 | 9.38 | 9.33 | 8.73 | 8.90 |
| Settled stretch after 90 mV (%) | not run | 12.20 | not run | 16.93 | not run | 14.69 |
| Band changes that restart, of 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| Narrowest band-change pulse (%) | 42.9 | 43.9 | 41.5 | 44.1 | 40.2 | 40.9 |

The schematic has no XRB, so its top is not comparable with the drawing's. Without XRB the
extracted top was 0.75 to 0.76 of the schematic's (clean-clone CI run of 5f3a91f), and XRB takes
it down a further 8, 13 and 4 % at tt, ss_hot and ff_cold. At ss, -40 C and 1.71 V the drawing of
80df327 reached 630 MHz (0.72 of 881 MHz), where the boost stays off, and the drawing with XRB
(f0777bd) 612 MHz, with XRB carrying no current there (crossing runs outside CI). The band changes restart at every corner with the latch, flop buffers and
enable copies of commit b8e7bb8 (failure note on band changes on the extracted dco).

## Open items

- The settled droop stretch misses at every corner on the extracted dco (figures above). At
  ss_hot the undegenerated boost set most of it, and XRB brought it from 21.34 to 16.93 %. A
  larger resistor with a wider boost, or a gate referenced to vdd, was not tried.
- At ss, -40 C and 1.71 V the extracted top of the 3-stage band is 612 MHz, under 800 MHz, and
  2 of 12 band changes (out of the 3-stage band at code 255) do not restart cleanly there; the
  fine step is 0.528 % at ff, 125 C and 1.71 V (note on the dco crossings, section Extracted
  dco, runs on the drawing of f0777bd).
- At ss_hot the 3-stage band with XRB no longer reaches 800 MHz 90 mV below the corner's
  1.71 V, so the model's lasting 90 mV step at N = 16 loses lock there (3.67 % slow after 800
  cycles, clean-clone CI run of a784a05). That supply lies below the specification's range, and
  no row is set on it.
- The stage devices stay at the minimum length of 0.15 um, because the 3-stage band has no
  speed to spare for the longer devices that flicker noise favours. At ss_hot the stages'
  flicker is 31 % of the ring's phase noise at 1 MHz, and the flicker of the header, boost and
  follower under 1 % (note on the jitter estimate).
- The outbuf's duty cycle sets the narrowest pulse at ff_cold (40.9 %, the high half of clk_int
  in the 7-stage band at code 255 at low vring), 0.9 points above our 40 %.
