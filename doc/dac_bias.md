# Header-gate DAC and bias

The header gate vg is set by an 8-bit current-steering DAC. Its PMOS unit sources mirror a
reference current I_ref from the bias, and the selected current runs into a poly resistor
R_g to vss. An R-MIM filter between R_g and the header gate smooths the code steps, with its
capacitor returned to vdd. I_ref is
a gate-source voltage of the bias divided by a resistor of the same poly as R_g, so the full
scale goes as V_ref R_g / R_ref and does not follow the sheet resistance or the mobility.

Every figure here comes from the schematic, with junction areas and estimated wire loads.
Neither block is drawn.

## Bias

The core is a threshold-referenced loop. XMN1 (nfet_01v8, 2 by 4 um) sets V_ref as its own
gate-source voltage on na, which sits across R_ref. The follower XMN2 (nfet_01v8_lvt,
16 by 1 um) carries the R_ref current, and the lvt mirror XMP3 and XMP4 (16 by 4 um)
return it to the drain of XMN1. XMN2 and the mirror are wide so that their gate-source
voltages leave room for V_ref at 1.71 V and -40 C, and the mirror is long because its
mismatch passes straight into I_ref.

The current density of XMN1 is close to its zero-TC point. In a hand dc sweep of temperature at tt, V_ref falls from 0.81 V at -40 C to 0.78 V at 125 C,
and vg(255) stays between 1.103 V and 1.110 V.

- R_ref is eleven xhigh_po strips of 1 by 9 um in series, each the same strip as R_g.
- Four copies of XMN1 on na (XMN8A to XMN8D) sink I_ref = 4 V_ref / R_ref from ibias. They
  need only their saturation voltage, because ibias sits at 0.5 to 0.65 V on the DAC's long
  PMOS diode.
- A 0.25 pF MIM capacitor on nb makes nb the dominant pole of the core. Without it the core
  oscillates near 40 MHz.
- The core start-up (XMP9, XMN10, XMN11) pulls pc down weakly while na is low. XMN11 is kept
  weak (0.42 by 4 um) because a strong one holds pc below na and locks the core in a false
  state.
- The gate kick (XMN12 with its sense mirror) pulls ibias down after a supply ramp until the
  DAC's mirror would carry half of its final current. The mirror gate carries about
  1300 um2 of gate area, and I_ref alone would take over 300 ns to pull it down from vdd.
  The sense mirror is 32 DAC units against an exact copy of XMN1, so the release point is
  the same fraction at every corner. XMN16 holds the sense node low while the core
  start-up is active.

## DAC

The four MSBs drive 15 thermometer segments of 16 unit sources each, through a row and
column decoder of static CMOS gates inside the cell. The four LSBs drive binary groups of 1,
2, 4 and 8 units. Every group has a pair of PMOS switches, one to the output node and one to
vss. The mirror diode is 64 units, so one LSB is I_ref / 64. Each group of units is netlisted as one kit
device with m and mult. That gives the current of the repeated units and the same mismatch, because the
kit divides its threshold sigma by sqrt(mult), and it cut the DAC bench at tt from about 80 s to 29 s of CPU
with the same figures (build/signoff/lead_dac, schematic).

| Item | Device | Size |
|---|---|---|
| Unit source | pfet_01v8 | 0.6 by 6 um |
| Mirror diode | 64 units | |
| Switches | pfet_01v8 | 0.42 by 0.15 um |
| R_g | res_xhigh_po | 1 by 9 um, about 19 kOhm |
| R_f | res_xhigh_po | 1 by 2.25 um, about 4.7 kOhm |
| XCG, ibias to vss | cap_mim_m3_1 | 8.5 by 8.5 um, about 150 fF |
| XCC, vdd to vg (the filter capacitor) | cap_mim_m3_1 | 7.4 by 7.4 um, about 115 fF |

The unit size comes from matching. With the kit's pfet threshold mismatch coefficient
(5.86 mV um) a unit of 3.6 um2 has a sigma of 3.1 mV, and at the unit's gm/Id of about
6.5 per volt its current sigma is about 2%. The DNL at a segment carry compares 16 units
with 15, so its sigma is about 0.11 LSB. These are estimates from the kit's coefficients,
and the mismatch run below is the measured check.

The long units have a threshold near 1 V, so the mirror diode sits about 1.2 V below vdd.
In a hand operating point at ss_hot and code 255, a unit source has a saturation voltage of
0.27 V, and vg is 0.27 V below vdd - 0.09 V - Vdsat. The output switches (0.42 by 0.15 um)
drop 80 mV at that point.

The current sources drive the filter through R_g, so the time constant at vg is
(R_g + R_f)(C_CC + C_load), where XCC counts in full because vdd is a small-signal ground. The
80 fF header gate and XCC are most of that capacitance.

## Results

The DAC bench steps all 256 codes as dc operating points, with the code pins driven by kit
buffers (sky130_fd_sc_hd__buf_2) and vg loaded by 80 fF. DNL and INL are taken from the
end-point line. settle_ns is the time after a full-scale step (0 to 255 and back) until vg
stays within 1 LSB of the dc level of the new code, and tau_ns is the time from the code
edge to 63% of the rising step, buffer and decoder delay included. The bias bench ramps
the supply from 0 V in 1 us and in 10 ns, and start_ns is the worse time from the end of
the ramp until the current of a saturated copy of the DAC's mirror stays within 10% of its
final value.

Runs are `signoff sim signoff/aclk.toml dac --corner CORNER --samples 0 -j 1` and likewise
for the bias bench. The DAC figures were measured again on the netlist with grouped units
(build/signoff/lead_dac, lead_dac_ss_hot, lead_dac_ff_cold) and came out the same. After the
DCO rework, with only comments changed in these cells, the runs build/signoff/dco_dac_ss_hot,
dco_dac_ff_cold, dco_bias_tt, dco_bias_ss_hot and dco_bias_ff_cold gave the same figures again
(1.2, 1.1, 0.8, 0.8 and 0.9 minutes of CPU).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| dac.dnl_min_lsb | -0.016 | -0.020 | -0.015 |
| dac.inl_max_lsb | 0.38 | 0.49 | 0.35 |
| dac.vg_zero_v | 0.000 | 0.000 | 0.000 |
| dac.vg_full_v | 1.108 | 1.084 | 1.129 |
| dac.tau_ns | 5.75 | 4.68 | 3.14 |
| dac.settle_ns | 44.7 | 50.4 | 26.3 |
| dac.power_uw | 131 | 106 | 165 |
| bias.start_ns | 255 | 290 | 204 |
| bias.iref_ua | 14.6 | 12.4 | 17.5 |
| bias.power_uw | 22.3 | 17.7 | 28.8 |

The tt column of tau_ns and settle_ns is from run droop_dac_tt_capE, with XCG and XCC (see
Supply steps). Before them tt gave 3.85 and 33.8 ns. The ss_hot and ff_cold figures are from
the cells before XCG and XCC.

The DAC power is taken at its own supply pin at code 255 and includes I_ref, which flows
through the mirror diode. The bias power excludes it. Both budgets (0.2 mW and 0.05 mW at
tt) are met.

### Mismatch

The run is `signoff sim signoff/aclk.toml dac --corner tt --samples 10 -j 2` (build/signoff/lead_dac_mc),
with the kit's mismatch models and the seeds that signoff draws, on the netlist with grouped
units. It took 6.8 minutes of CPU time. The same command with the nominal run included
(build/signoff/dco_dac_tt) gave the same figures in 12.6 minutes of CPU.

| Figure | Lowest | Highest | Sigma |
|---|---|---|---|
| dac.dnl_min_lsb | -0.238 | -0.084 | 0.048 |
| dac.inl_max_lsb | 0.46 | 0.67 | 0.07 |
| dac.vg_full_v | 1.089 | 1.163 | 0.024 |
| dac.tau_ns | 3.79 | 3.94 | 0.05 |
| dac.settle_ns | 32.1 | 40.9 | 2.8 |
| dac.power_uw | 129 | 137 | 2.5 |

An earlier run of ten samples on the netlist with one instance per unit gave a worst DNL of
-0.320 LSB. Grouping the units changes which random draws fall where, so the samples differ,
but not the statistics. The worst DNL is two to three times the 0.11 LSB sigma estimated above,
so the margin to -0.5 LSB is thin. The mismatch run covers tt only, as the row asks.

### Crossings

The bias and DAC benches were also run once by hand, outside signoff, at four crossings of
the specification's ranges. The decks were the benches with the kit's model sections
swapped by hand in the header, so these runs are not signoff's own. The DAC runs used the
64 ns settling windows, and the longest settle_ns was 60.8 ns (third crossing). The margin is
vdd - 0.09 V - Vdsat - vg(255), from a separate operating point at code 255.

| Crossing | dnl_min_lsb | vg_full_v | tau_ns | start_ns | Margin (V) |
|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, high R and C | -0.020 | 1.076 | 4.61 | 300 | 0.35 |
| ff, 1.71 V, 125 C, low R and C | -0.019 | 1.102 | 3.46 | 206 | 0.23 |
| ss, 1.71 V, 125 C, low R and C | -0.036 | 1.133 | 3.38 | 198 | 0.17 |
| ff, 1.89 V, -40 C, high R and C | -0.014 | 1.082 | 4.44 | 248 | 0.54 |

The first crossing found the bias core out of headroom (vg(255) was 0.864 V) before XMN2
and the lvt mirror were widened. The table is from the final netlist. INL reaches
0.77 LSB at the third crossing, where the margin is smallest.

## Supply steps

I_ref falls 1.6 % when the supply drops 90 mV at tt (dc operating points at 1.80 and 1.71 V).
Of that, 1.2 % is XMP4, whose source-drain voltage (vdd - nb) is only 0.41 V and loses the
whole step, and 0.4 % is the output conductance of the XMN8 sinks. The DAC's mirror then
needs a source-gate voltage 2.2 mV lower, and vg falls from 0.8143 to 0.8010 V. The same shift
is 3.1 mV at ss_hot and 1.6 mV at ff_cold.

The mirror gate carries about 1300 um2 of gate area against the gm of the 64-unit diode, so it
reaches a new source-gate voltage only over tens of ns. Before the change below, vg sat up to
7 mV under its old level for about 30 ns after a droop's release, and that made the ring's
shortest cycle. XCG (150 fF from ibias to vss, sized in hand runs at tt) holds the
static fraction of the step off the gate, so the gate settles at the step. A capacitor to vss
also takes away most of the fast fall of vg at a droop (40 mV within 1.5 ns at tt), which
holds the ring's second-cycle drop down, so XCC from vdd to vg gives it back. The runs and the
attempts are in the note on the dip of vg after the release.

The filter capacitor was first 34 fF from vg to vss beside 81 fF in XCC. On the extracted dco
the second-cycle drop at ss_hot reached 12.21 %, over our own 12 %, so the 34 fF moved into XCC,
which now is the only filter capacitor (115 fF). The time constant for code steps stays the
same, because the total capacitance at vg is unchanged, while more of a supply step reaches vg
for the first few ns. At code 50 and ss_hot vg now falls by up to 69 mV in the first 10 ns of a
90 mV step, against 52 mV before (hand decks on the extracted dco). The runs are in the note on the droop drop on the extracted dco.

With both capacitors the DAC bench at tt (run droop_dac_tt_capE, schematic) gives tau_ns 5.75
and settle_ns 44.7. DNL, INL, full scale and power at tt did not change. The DAC bench was not
run again at ss_hot and ff_cold.

## Open items

- settle_ns is longer than the filter alone gives. After the fast exponential part, vg
  creeps by about 1 LSB with a time constant of about 60 ns, and ibias moves by about
  0.6 mV at the step and recovers at the same rate (seen in a hand run at tt). The likely
  path is the gate-drain capacitance of the unit sources, whose drains jump when they are
  steered, and the gate line recovers at its capacitance over the diode's gm. Cascodes on
  the unit sources would isolate the gate line. They were not tried. No row of the
  specification bounds settle_ns.
- The filter time constant was measured only with the 80 fF load.
