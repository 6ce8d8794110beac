# Settled droop stretch above 12 %

## What failed

The droop bench judged the drop in the second period after the 90 mV step (8.7 to 10.1 % in the
clean-clone CI run of 9053cab), but the ring goes on slowing after it. The mean period from
40 ns after the step to the release stretched 12.9 to 14.9 % at the three corners in that run's
waveforms, against 8.1 to 10.0 % for the kit chain on the same step. The plan asks for a droop
response of 2.5 to 12 %, near the slow-down of the logic that the clock times.

The droop bench now prints the settled stretch as settled_stretch_pct, beside cell_stretch_pct
and their ratio, and our own row droop_settled_high holds it to 12 %.

| Corner | Run | drop_pct | settled_stretch_pct | cell_stretch_pct | Ratio |
|---|---|---|---|---|---|
| tt | new2_droop_tt (4fcde1f) | 10.20 | 14.77 | 7.36 | 2.01 |
| ss_hot | new2_droop_ss_hot (4fcde1f) | 9.27 | 14.14 | 9.79 | 1.44 |
| ff_cold | new2_droop_ff_cold (4fcde1f) | 9.36 | 12.69 | 8.90 | 1.43 |

All figures are from the droop bench on the schematic. The row misses at every corner. It is a figure of
the dco and DAC, which this round of the benches did not change.

## Cause

A side-by-side deck at tt (run vg_drive_ab, described in the note on the ring bench with vg
through lumped parts) shows where the difference between the second period and the settled one
comes from. The DAC's capacitance to vdd carries 56 mV of the step onto vg at once, which keeps
the header stronger for the first 10 ns. vg then settles to 17 mV below its level at 1.8 V with
the DAC's time constant, and the ring slows from 715 MHz in the first 5 ns to 700 MHz, a
stretch of 14.3 %. With vg held by a source the same ring drops to 689 MHz (16.1 %) at once.
The settled stretch is therefore the header's own supply sensitivity, less the 17 mV that vg
loses, and the early drop is softened by the coupling.

## Status

Not fixed here. Meeting the row means a header whose drive follows the supply less, for example
more degeneration, or a vg that follows vdd by part of a step in the settled state. Both are
changes to the dco or the DAC.

## On the extracted dco

- Target: settled_stretch_pct (our own row droop_settled_high) at most 12 % at every corner.
- Today: 21.63 % at ss_hot (run droop_ss_hot_0, extracted dco with the other blocks on the
  schematic), against a kit chain stretch of 10.07 % in the same run. The clean-clone CI run of
  3c455a0 gave 12.96 % at tt and 14.55 % at ff_cold.

### Where the stretch comes from at ss_hot

Hand decks of the `aclk` top with the code held at 50 of the 3-stage band, the lock code of run
droop_ss_hot_0, and the bench's 90 mV step with 1 ns edges (extracted dco, ss_hot, step at
60 ns, release at 160 ns, about 75 s of CPU each) give the same figures as the bench: drop
11.19 % and settled stretch 21.46 % (deck h_ss50, kept outside the tree with the other hand
decks). The drop here is against the period just before the step, at a ring phase other than
the bench's.

| Node at 1.71 V and in the droop, settled (V) | 1.71 V | 1.62 V |
|---|---|---|
| vg | 0.213 | 0.208 |
| vring | 1.451 | 1.338 |
| bgate, the boost's gate | 0.971 | 0.943 |
| Source of slice A (5.9 kOhm from vdd) | 1.534 | 1.439 |

- vg falls only 6 mV in the settled droop, so the DAC adds little to the settled stretch at
  this corner.
- At code 50 the slices sit deep in triode (83 mV from source to drain in slice A, which
  carries 25 uA), and vring has 259 mV of headroom under vdd.
- The 3-stage band's boost, the eighteen 8 um high-Vt pfets from vdd to vring, is on. Its gate
  follows vg up by one threshold, so its source-gate voltage is vdd - 0.97 V. A dc point of one
  boost device at the two settled states gives 4.68 and 2.12 uA, so the eighteen carry about 84
  uA at 1.71 V and 38 uA in the droop. The boost is meant to stay weak at the lock codes, but
  the extracted ring runs at about 0.78 of the schematic's speed, and at ss_hot 800 MHz needs
  it: with its gates held at vdd the band tops out at 677 MHz (code 0).

With the boost's source-gate voltage held at its 1.71 V value through the droop by an ideal
source (deck h_ss50_h2), the settled stretch falls from 21.46 to 8.70 % and the drop from 11.19
to 7.22 %. The boost, a gate referenced to vss in weak inversion, therefore sets most of the
miss at ss_hot. The fix belongs in the dco, which this track does not change.

### Attempts on the extracted dco

All are hand decks at ss_hot as above, each at the code that gives about 800 MHz. They have no
XSPICE devices, so they run at ngspice's trtol of 7 with steps of at most 40 ps, and serve to
compare the attempts with each other.

| Attempt | Lock code | Drop | Settled stretch |
|---|---|---|---|
| today's cells (h_ss50) | 50 | 11.19 % | 21.46 % |
| 1. DAC filter capacitor returned to vdd, 115 fF from vdd to vg (h_ss50_a1) | 50 | 9.68 % | 21.46 % |
| 2. as 1, and 200 kOhm from vdd to the DAC output so vg follows vdd by R_g / (R_g + 200 kOhm) (h_ss11_t200) | 11 | 9.52 % | 20.87 % |
| 3. copy of the dco with 1 kOhm in the common source of the boost (h_ss20_b1k) | 20 | 8.82 % | 14.93 % |
| diagnosis, boost source-gate voltage held by an ideal source (h_ss50_h2) | 50 | 7.22 % | 8.70 % |
| copy of the dco with the slice resistors at 4 kOhm instead of 5.9 (ring point only) | about 55 | | |

1. The filter capacitor to vdd moves the fast fall of vg at the step, which decays with the
   filter's time constant of a few ns, so it helps the drop and leaves the settled stretch
   alone. It is kept for the drop (failure note on the droop drop on the extracted dco).
2. A resistor from vdd to the DAC output makes vg follow the supply in the settled state. About
   60 mV more fall of vg would be needed at code 50 (0.17 % of frequency a millivolt there), but
   the resistor also lifts vg at code 0 to vdd R_g / (R_g + R_t), 0.148 V here. The 200 kOhm
   gave 8 mV and moved the lock code from 50 to 11. A current I_ref that follows the supply
   would need a 30 % change of I_ref for the 5 % step at code 50. Neither fits the DAC's range,
   so the DAC and bias cannot meet the row at ss_hot.
3. One kOhm in the boost's common source brings the settled stretch to 14.93 %, with the lock
   code at 20 and the band's top at ss_hot down from 1049 to 849 MHz. Between codes 20 and 30
   that copy also steps about 0.3 % a code. Larger resistors, or the boost's gate referenced to vdd,
   were not tried. The slice resistors at 4 kOhm moved code 50 only from 798 to 822 MHz, since
   the slices are in triode, so the slices cannot take over from the boost.

At ss_hot the dco's boost needs a degenerated or vdd-referenced gate drive, or a ring fast
enough that 800 MHz lies below the boost. This is reported to the dco's owner.

### At ff_cold

At ff_cold the lock code is 137 of the 3-stage band (run droop_ff_cold_0), vg sits at 0.61 V and
the boost's gate at 1.42 V, so the boost is off and the stretch is the slices' own. In a hand
deck at code 137 (h_ff137, as the decks above) vring falls 53 mV and vg 10 mV in the settled
droop, and the stretch is 14.90 %. There one millivolt of vg moves the frequency about 0.1 %, so
about 28 mV more fall of vg would bring the stretch to 12 %.

4. A current that follows the supply, added to I_ref: 70.6 kOhm from the DAC's mirror diode to
   vss, about half of I_ref at ff_cold, with R_g cut from 9 to 6 um to keep the full scale (hand
   deck h_ff142_ix, code 142 for 800 MHz). vg now falls 31 mV in the droop and the settled
   stretch is 12.84 %, still over 12 %. The shortest cycle after the release becomes 1.97 %
   short, 9.7 ns after it, because XCG no longer matches the mirror's shift. The extra current
   also moves the full scale with the corner's supply and the diode's threshold, which the ring,
   loop and model benches would all see. It is not kept.

### At tt

At tt the lock code is 67 of the 3-stage band (run droop_tt_1), with vg at 0.29 V and the
boost's gate at 1.13 V. A dc point of one boost device gives 0.21 uA at 1.8 V and 0.06 uA in the
droop, about 4 uA for the eighteen, so the boost is nearly off. In a hand deck at code 67
(h_tt67) the settled stretch is 12.67 %, and 11.78 % with the boost's source-gate voltage held
by an ideal source (h_tt67_h2), so at tt the slices and floors set most of it. vg falls 7 mV in
the settled droop.

### Droop bench after the changes of this round

The DAC's filter capacitor is returned to vdd and the droop deck takes steps of at most 20 ps
(failure notes on the droop drop on the extracted dco and on the droop short cycle at
ff_cold). At ss_hot and ff_cold the settled stretch moved by 0.11 and 0.14 points against runs
droop_ss_hot_0 and droop_ff_cold_0. At tt it fell from 12.96 % in the clean-clone CI run of
3c455a0 to 12.22 %. In droop_tt_1 the wide gear held codes 70 and 71 for six of the eight cycles
of the locked window and code 67 through the droop, so the locked mean is about 0.35 % longer
than the period at code 67, and the stretch reads lower by about that much. Droop bench,
extracted dco with the other blocks on the schematic:

| Corner | Run | settled_stretch_pct | cell_stretch_pct | settled_to_cell_ratio |
|---|---|---|---|---|
| tt | droop_tt_1 | 12.22 | 9.43 | 1.30 |
| ss_hot | droop_ss_hot_1 | 21.74 | 10.41 | 2.09 |
| ff_cold | droop_ff_cold_1 | 14.69 | 6.44 | 2.28 |

The row stays open at every corner. At ss_hot the boost sets most of it and the fix belongs in
the dco. At tt and ff_cold the slices' own supply sensitivity sets it, and the DAC would need
vg to follow about a third of a supply step in the settled state, which attempt 4 shows costs a
short cycle after the release and a full scale that moves with the supply.

## With slice B on high-Vt pfets

The header change that mends the band overlaps at ff, 125 C and 1.89 V (commit 299da16) moved
the row further from its limit at every corner. The floor pfets see the whole supply as their
source-gate voltage, and a high-Vt pfet runs nearer its threshold, so both may follow a supply
step more than the parts they replace, but which part adds the most was not separated. Droop bench in the clean-clone CI run of 0e99135,
extracted dco with the other blocks on the schematic:

| Corner | settled_stretch_pct | Before (CI run of f388e7e) | cell_stretch_pct |
|---|---|---|---|
| tt | 13.28 | 12.49 | 9.69 |
| ss_hot | 16.87 | 16.68 | 10.39 |
| ff_cold | 15.97 | 14.70 | 6.72 |

The overlaps are the specification's at every crossing and this row is our own, so the header
change stands and the row stays open.
