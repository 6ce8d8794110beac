# DCO and output buffer

## Circuit

The dco is a ring of seven inverters on its own rail, vring, fed from vdd through a PMOS header
whose gate is the DAC output vg. Transmission gates return the outputs of stages 3, 5 and 7 to
the input of stage 1 (n1), each enabled by its select flop (sel2, sel1, sel0). The header gate is
referenced to vss, so a supply droop lowers the header's source-gate voltage at once and the ring
slows within a cycle. Code 0 (vg = 0) is the fastest setting of a band and code 255 the slowest.

### Header

The header is four equal slices in parallel. Each slice is a pfet_01v8 (2 / 0.15 um) on vg with
a 5.9 kOhm res_high_po in its source, and beside it a 32 kOhm res_high_po floor from the slice's
top to vring.

- The source resistor makes the slice's current close to linear in vg, so one LSB moves the
  frequency by about the same share over the slow half of a band.
- The floor keeps the ring running at code 255, where the standard-Vt device is nearly off, and
  flattens the slow end, because its current rises as vring falls.
- Slice A always runs. Slices C and D join in the 3-stage band, switched at their tops by 4 um
  PMOS from q2. Slice B joins in the 5- and 3-stage bands, and it also stays on while either of
  those band gates is still enabled, through a level shifter from each gate enable to vdd. The
  header current thus steps 1 : 2 : 4 with the band. With vring from a source the 3-stage band
  runs only 1.6 times as fast as the 7-stage band, because the band gates, keeper and enables
  add a fixed delay at stage 1, and the switched slices move the bands apart to 2.4 : 1 at
  code 0.
- On a stop out of the 3-stage band the header falls from four slices to two before the gate
  opens, which slows the last cycles enough for the gate to turn off cleanly. Falling to one
  slice starved the enable logic at ff_cold, and holding all four left a runt at stage 1 (see
  the failure note on slice switching).

### Ring, band gates and select flops

The select flops are master-slave flops on vdd, clocked by clk_int on its rising edge, with an
asynchronous set from start AND sel. Their outputs reach the band gates through a latch in the
vring domain that takes a new state only while stage 1 is high (or while the ring is stopped),
followed by a hold that keeps a switched-off gate on until the next falling edge of n1. The ring
therefore stops with n1 low and clk_int and clk_out low. A keeper, enabled only while every gate
is off, holds n1 low while stopped, and a diode load enabled at the same time keeps vring near
its running level, so the first cycles after a start are not short.

The tap is an inverter of stage 1, so it is in phase with n1. The outbuf restores the tap
(0 to vring) to full swing with a low-Vt NMOS against a high-Vt PMOS, then drives clk_int
through one inverter and clk_out (50 fF) through three.

Every device in the cells carries the reason for its size beside it. Every device has junction
areas, and every internal net has an estimated wire load of 1 to 10 fF.

## Stop and start

1. sel goes to 000. The flop whose bit was set clears on the next rising edge of clk_int.
2. The enable latch takes the cleared state while n1 is high, and the gate turns off after the
   next falling edge of n1. The keeper and the stop load turn on.
3. The new sel bit is set and start (at least 2 ns) sets that band's flop asynchronously. The
   latch is transparent while stopped, so the gate turns on and n1 rises.

## Measured bands

Ring bench on the schematic (`signoff sim signoff/aclk.toml ring --corner C`). The bench first
takes the DAC's vg at the nine sweep codes from operating points of the bias and DAC, then runs
the dco and outbuf alone with vg from a source through the DAC's output resistance (19 kOhm and
4.7 kOhm with 34 fF). Frequencies in MHz.

Runs build/signoff/dco_ring3_tt, dco_ring3_ss_hot and dco_ring3_ff_cold took 9.3, 9.2 and
11.0 minutes of CPU. With the band-change runs then timed from the slowest corner's periods
instead of lower guesses, dco_ring4_ss_hot and dco_ring4_ff_cold gave the same figures in 8.1
and 10.4 minutes, so ff_cold is still 0.4 minutes over our 10-minute budget. tt was not run
again after that change.

| Band | tt code 0 / 255 | ss_hot code 0 / 255 | ff_cold code 0 / 255 |
|---|---|---|---|
| 7 stages | 508.3 / 217.1 | 405.6 / 191.9 | 645.7 / 264.0 |
| 5 stages | 761.6 / 361.0 | 596.7 / 311.8 | 980.2 / 447.7 |
| 3 stages | 1206.2 / 632.0 | 931.8 / 528.3 | 1575.1 / 808.3 |

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| f_min_mhz | 217 | 192 | 264 | at most 400 |
| f_max_mhz | 1206 | 932 | 1575 | at least 800 |
| overlap_75_pct | 40.8 | 30.1 | 44.2 | at least 10 |
| overlap_53_pct | 20.5 | 13.0 | 21.3 | at least 10 |
| span_7 | 2.34 | 2.11 | 2.45 |  |
| span_5 | 2.11 | 1.91 | 2.19 |  |
| span_3 | 1.91 | 1.76 | 1.95 |  |
| change_restarts | 12 | 12 | 12 | 12 |
| change_min_pulse_pct | 43.5 | 19 | 41.7 | at least 40 |
| step_max_pct | 0.457 | 0.413 | 0.484 | at most 0.5 |

At tt the bands sit at 2.4 : 1.5 : 1 at code 0 and each spans about 2 : 1, so the spans no longer
carry the range alone. The narrowest pulse at ss_hot (19.0 %) is a runt high pulse at stage 1 in
the stop out of the 3-stage band at code 0 (change to 7 stages), as the band gate turns off with
the ring at speed. The same stop into 5 stages gave 43.3 % in the same run, so the margin there is
a matter of the ring's phase when sel clears.

## Lock points

For each target the ring figures take the band that the band search picks (the fastest whose
code 255 runs at 0.9 of the target or below), the lock code, and the mean step a code between
the two sweep codes around it. The step is a mean over 16 to 64 codes, so the DAC's DNL is not in
it.

Same runs as above.

| Target (MHz) | tt band, code, step (%) | ss_hot band, code, step (%) | ff_cold band, code, step (%) |
|---|---|---|---|
| 400 | 7, 110, 0.377 | 5, 190, 0.409 | 7, 161, 0.484 |
| 450 | 5, 195, 0.438 | 5, 161, 0.409 | 7, 135, 0.436 |
| 500 | 5, 171, 0.457 | 5, 131, 0.352 | 5, 221, 0.455 |
| 550 | 5, 150, 0.417 | 5, 89, 0.140 | 5, 200, 0.455 |
| 600 | 5, 129, 0.417 | 3, 219, 0.413 | 5, 181, 0.461 |
| 650 | 5, 105, 0.336 | 3, 200, 0.413 | 5, 163, 0.461 |
| 700 | 5, 75, 0.209 | 3, 181, 0.398 | 5, 146, 0.416 |
| 750 | 3, 203, 0.420 | 3, 164, 0.398 | 5, 129, 0.416 |
| 800 | 3, 188, 0.442 | 3, 143, 0.284 | 5, 111, 0.352 |

The largest step is 0.484 % at ff_cold (400 MHz in the 7-stage band), against the 0.5 % of
the fine_step row and the 0.3 % we aimed for. The steps are largest in the slow half of a
band, where the floor and the switching device carry similar currents.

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

## Open items

- f_max is 932 MHz at ss_hot (ring bench), which meets the specification's 800 MHz but not
  our own 1.0 GHz, nor the 1.33 GHz that would keep 1.0 GHz after extraction slows the ring to
  0.75 of its schematic. The source resistors that flatten the tuning curve cost the top of each
  band. Less fixed delay at stage 1, or an undegenerated path in the 3-stage band that turns on
  only near code 0, are the ways to get it back. Neither was tried.
- The droop gain settles at 14.0 % at tt in the hand run above, above our 12 % ceiling (the
  second cycle, which the rows judge, is inside it). The hand runs were not repeated with XCG
  and XCC, and the droop was not run by hand at ss_hot.
- The 5-to-3 overlap is 13.0 % at ss_hot, above the specification's 10 % but below our 20 %.
- The stage devices stay at the minimum length of 0.15 um, because the 3-stage band has no
  speed to spare for the longer devices that flicker noise favours. Jitter has not been
  estimated.
- Power was not measured by a bench. In the hand sweep at tt (3-stage band, vg = 0.8 V,
  816 MHz) the dco and outbuf together drew 308 uA from vdd, 0.55 mW, against the 0.8 mW of
  their two budgets. The split between them was not measured.
- The outbuf duty cycle was measured on the first cut only (hand runs at tt: 55.8 % at code 0,
  48.5 % near 900 MHz and 43.2 % at code 255 of the 3-stage band).
- The crossings (slow and cold, fast and hot at low supply, passives against transistors) were
  not run for the dco and outbuf.
- The ring bench takes 10.4 minutes of CPU at ff_cold, over our 10 minutes. Its runs are sized
  for the slowest corner, so the fast corner simulates more cycles than it needs.
