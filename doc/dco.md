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
- Slice A always runs. Slice B joins in the 5- and 3-stage bands and slices C and D in the
  3-stage band, switched at their tops by 4 um PMOS from the select flop outputs (B on q1 or q2,
  C and D on q2). The header current thus steps 1 : 2 : 4 with the band. With the ring alone
  the 3-stage band is only 1.6 times as fast as the 7-stage band at equal vring, because the
  band gates, keeper and enables add a fixed delay at stage 1, and the switched slices move the
  bands apart to 2.4 : 1 at code 0.

The flops change only while the ring is stopped, so the slices switch with no ring running.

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

RING_TABLE

## Lock points

For each target the ring figures take the band that the band search picks (the fastest whose
code 255 runs at 0.9 of the target or below), the lock code, and the mean step a code between
the two sweep codes around it. The step is a mean over 16 to 64 codes, so the DAC's DNL is not in
it.

LOCK_TABLE

## Droop

Hand run at tt of the bias, dac, dco and outbuf with the code held at 187 (803.7 MHz) and a
90 mV supply step with 1 ns edges, held 480 ns (24 reference cycles) and then released
(deck build/hand/rel_tt_187.sp, 640 ns, 535 s of CPU). Periods are taken at clk_out.

| Figure | Value |
|---|---|
| Drop of the second cycle after the step | 11.6 % |
| Drop averaged over the droop | 14.0 % |
| vg before, in the droop | 0.8143 V, 0.8010 V |
| Shortest cycle after the release, against the period before the droop | 0.745 % short, 9.4 ns after the release |
| Mean period 10 to 30 ns after the release | 0.37 % short |

The droop gain meets the specification's 2.5 % with a wide margin, and the second cycle is
inside our own 12 % ceiling, but the settled drop is above it. The header's source-gate
voltage follows the supply one for one, and the floor resistors add about a third again,
because their current is (vdd - vring) / R (see the note on fine step and droop gain). The DAC
helps: its vg falls by 13 mV in the droop, because the unit sources lose some current with
their headroom.

After the release vg rises by 4 mV within 2 ns and then dips 6 mV below its old level for about
20 ns, which gives the short cycles. The first cut had +21 mV and -7 mV.

## Open items

OPEN_ITEMS
