# Fine step and droop gain of the first-cut DCO

## What failed

Targets for the reworked DCO, at tt, ss_hot and ff_cold on the schematic:

- One LSB moves the frequency by at most 0.5 % (aim 0.3 %) at the code that locks each
  target from 400 to 800 MHz, in the band that the band search picks.
- A 90 mV supply step with a 1 ns edge slows the ring by 2.5 to 12 % at the 800 MHz lock
  point.

The first cut, measured by hand at tt before the rework (`build/hand/today_first_cut.sp`:
bias, dac, dco and outbuf, 3-stage band, codes from dc sources, frequency over 16 clk_out
cycles):

| Figure | Code 201 | Code 202 |
|---|---|---|
| vg (V) | 0.8750 | 0.8792 |
| Frequency (MHz) | 798.7 | 786.6 |

So one LSB is 1.52 % near 800 MHz. A 90 mV step at 40 ns with the code held at 201 gives
558.4 MHz over the 16 cycles from 50 ns, a drop of 30.1 %. The run took 70 s of CPU.

## Cause

One LSB of vg (4.3 mV) and one millivolt of supply move the same header source-gate voltage,
so the droop gain is about 21 LSB steps. The header is far wider than the current it passes
at 800 MHz, so it sits near weak inversion at the lock codes and both slopes are steep.

## Fix

The header is now four slices, each a pfet_01v8 with a poly resistor in its source and a poly
floor resistor beside it, switched 1 : 2 : 4 with the band (see the DCO note). Hand sweeps of
the dco and outbuf alone at tt, with vg stepped from a source, compared these candidates for
the 3-stage band (largest step per 4.35 mV LSB over vg = 0 to 1.15 V, and the band's span):

| Header (per whole header) | Largest step | Span |
|---|---|---|
| first cut, pfet_01v8 8 / 0.15 and pfet_01v8_lvt 2 / 0.35 | 1.86 % (vg near 1 V) | over 3.5 |
| pfet_01v8_lvt 8 / 0.35 with 2 kOhm in its source | 1.32 % | 2.9 |
| pfet_01v8 8 / 0.15 with 1 kOhm, floor 12 kOhm | 0.71 % | 2.6 |
| pfet_01v8 8 / 0.15 with 1.5 kOhm, floor 8 kOhm | 0.47 % | 2.0 |
| pfet_01v8 8 / 0.15 with 2 kOhm, floor 4.7 kOhm | 0.28 % | 1.5 |
| as the row above, floor from a pfet current source (gate at vss, or mirrored from a local bias) | 0.53 to 1.06 % | 2.1 to 3.1 |

A resistor floor flattens the slow end better than a current-source floor of the same span,
because its current rises as vring falls. The 1.5 kOhm and 8 kOhm header was kept, split into
four slices. Its spans near 2 : 1 only cover the range because the switched slices move the
bands apart.

The droop gain did not come down as far as the fine step. Measured at tt with the dco alone and
vg held at 0.815 V (803 MHz), a 90 mV step slows the ring by 15.3 %. With the floor resistors
returned to a fixed 1.8 V it is 9.7 %, so the floor's own dependence on vdd adds about a third.
With the real DAC, whose vg falls by about 13 mV in the droop, the figure is 11.6 % within two
cycles and 14.0 % settled (see the DCO note).

## On the extracted dco at ss_hot

The extracted ring runs at about 0.78 of the schematic's speed, and at ss_hot 800 MHz lies at
code 50 of the 3-stage band, where the boost is on in weak inversion (failure note on the
settled droop stretch). The boost's gate follows vg, so the boost steepens the fine step and the
droop gain together, as the first cut's header did. Ring points of the hand decks at ss_hot
(extracted dco, 12 to 32 ns of each run):

| Copy of the dco | Codes | Frequencies (MHz) | Mean step a code |
|---|---|---|---|
| as drawn (ring points of run droop_ss_hot_0) | 45, 55 | 827.7, 771.2 | 0.7 % |
| 1 kOhm in the boost's common source | 20, 30 | 801.4, 776.4 | 0.3 % |

The same copy settles 14.93 % in the droop against 21.46 % as drawn, with the band's top at
ss_hot at 849 against 1049 MHz. The dco is not changed in this track.

## A resistor in the boost's common source

Target, on the extracted dco at tt, ss_hot and ff_cold: fine_step at most 0.5 %, with
range_high at least 800 MHz and the 3-stage band's top at ss_hot near 850 MHz or above for
margin. overlap_5_3 must stay at least 10 %, band_change_restart at 12 of 12 and
band_change_pulse at least 40 %.

Today, in the clean-clone CI run of 5f3a91f (ring bench of the aclk configuration, extracted dco
with the other blocks on the schematic), fine_step is 0.444 % at tt, 0.558 % at ss_hot and
0.472 % at ff_cold. The miss lies at the 750 and 800 MHz lock points of the 3-stage band at
ss_hot. range_high is 1026 to 1242 MHz over the corners in the ring configuration, overlap_5_3
is 19.4 % at ss_hot, and the settled droop stretch is 21.34 % there.

### Hand sweeps at ss_hot

The decks take the header and netlists of run boost_base_ss_hot (aclk ring bench at ss_hot on
today's cells) and run the 3-stage band alone at fixed codes, with the bias and DAC on the
schematic and the dco extracted. A resistor goes between vdd and the eighteen boost sources. The
frequency is the mean over 10 periods from 14 ns. The step a code at a lock point is the mean
ratio between the two sweep codes around it, and the last column is the ring bench's own figure
for those lock points, the mean ratio from code 0 to code 64.

| Source resistor | f at code 0 (MHz) | 800 MHz lock code | Step there | 750 MHz lock code | Step there | Mean step, codes 0 to 64 |
|---|---|---|---|---|---|---|
| none (today) | 1027 | 47.7 | 0.72 % | 57.3 | 0.63 % | 0.556 % |
| 250 Ohm, ideal | 951 | 39.3 | 0.54 % | 51.7 | 0.50 % | 0.464 % |
| 500 Ohm, ideal | 899 | 31.2 | 0.42 % | 46.4 | 0.42 % | 0.396 % |
| 1 kOhm, ideal | 836 | 15.7 | 0.28 % | 36.5 | 0.32 % | 0.309 % |
| res_high_po, 4 by 4 um | 898 | 31.0 | 0.43 % | 46.3 | 0.42 % | 0.394 % |

Note that the bench's figure averages over codes 0 to 64, where the boost is near strong
inversion at the low codes, so today's local step at the 800 MHz lock point (0.72 %) is well
above the 0.556 % that the bench reports. With 500 Ohm both the local step and the bench's
figure fall under 0.5 %, and the top stays near 900 MHz. 250 Ohm still misses locally at
800 MHz, and 1 kOhm brings the top under 850 MHz. The res_high_po of 4 by 4 um gives about
510 Ohm at ss_hot and was taken into the dco.

### In the dco

XRB (res_high_po, 4 by 4 um) now sits between vdd and the boost's sources in cells/dco.spice and
in the drawing. `signoff run signoff/ring.toml` ends in SIGNOFF PASS on it: DRC and LVS clean
with 261 devices, the layout fault caught, and the range rows met with the 3-stage band's top at
974 MHz at tt, 898 MHz at ss_hot and 1194 MHz at ff_cold.

The aclk ring bench, extracted dco with the other blocks on the schematic, against run
boost_base_ss_hot and the clean-clone CI run of 5f3a91f:

| Figure | tt, before | tt (boost_ring_tt) | ss_hot, before | ss_hot (boost_ring_ss_hot) | ff_cold, before | ff_cold (boost_ring_ff_cold) |
|---|---|---|---|---|---|---|
| fine_step (%) | 0.444 | 0.425 | 0.558 | 0.396 | 0.472 | 0.470 |
| 3-stage band at code 0 (MHz) | 1058 | 974 | 1029 | 899 | 1243 | 1195 |
| overlap_5_3 (%) | 26.2 | 26.1 | 19.5 | 19.5 | 27.0 | 27.0 |
| Band changes that restart, of 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| Narrowest band-change pulse (%) | 43.9 | 43.9 | 43.6 | 44.1 | 40.9 | 40.9 |

The "before" figures at ss_hot are from run boost_base_ss_hot, which matches the CI run, and
those at tt and ff_cold from the CI run. At ss_hot the largest step now lies at the 700 to
800 MHz lock points (0.396 %), at tt at 400 MHz (0.425 %) and at ff_cold at 450 MHz
(0.470 %), where the boost is off, so the last two are the slices' own.

The other benches at ss_hot on the same drawing (extracted dco with the other blocks on the
schematic, or the model fitted on it), against the clean-clone CI run of 5f3a91f:

| Figure at ss_hot | Before | With XRB | Run |
|---|---|---|---|
| Settled droop stretch (%) | 21.34 | 16.93 | boost_droop_ss_hot |
| Drop in the second cycle after 90 mV (%) | 8.14 | 9.33 | boost_droop_ss_hot |
| Shortest cycle in the droop (%) | 0.65 | 0.36 | boost_droop_ss_hot |
| Lock from a preset 1 % slow (cycles) | 23 | 22 | boost_loop_ss_hot |
| Mean frequency error, cycles 25 to 40 (%) | 0.181 | 0.149 | boost_loop_ss_hot |
| Preset offset (% slow) | 1.26 | 1.20 | boost_loop_ss_hot |
| Model against transistors, phase (%) | 7.6 | 4.1 | boost_loop_ss_hot |
| Shortest locked cycle (%, model) | 0.552 | 0.544 | boost_model_ss_hot |
| Shortest cycle after released droops and sags (%, model) | 1.46 | 1.35 | boost_model_ss_hot |
| Shortest cycle after frequency drops (%, model) | 1.48 | 1.09 | boost_model_ss_hot |
| Shortest cycle after droops early in lock (%, model) | 1.15 | 1.15 | boost_model_ss_hot |
| Relock after a ratio change of one (us, model) | 0.44 | 0.78 | boost_model_ss_hot |
| Model gain against a two-code chord (%) | 6.95 | 2.25 | boost_model_ss_hot |
| Logic bench failures | 5 | 2 | boost_model_ss_hot |

The 800 MHz lock point of the droop bench moved from code 50 to code 30 (preset_code). The
settled stretch fell by 4.4 points but stays over our 12 %. The remaining logic bench misses at
ss_hot are ratio_8_15 (a full band search, relock in 5.92 us against 1.5 us) and ratio_across,
not run because the 3-stage band still reaches down to 374 MHz. The code checks of
short_gap_n8_2 to short_gap_n8_4 now pass.

The droop bench at the other two corners (extracted dco with the other blocks on the
schematic), against the clean-clone CI run of 5f3a91f:

| Figure | tt, before | tt (boost_droop_tt) | ff_cold, before | ff_cold (boost_droop_ff_cold) |
|---|---|---|---|---|
| Settled droop stretch (%) | 12.94 | 12.20 | 15.27 | 14.69 |
| Drop in the second cycle after 90 mV (%) | 9.05 | 8.07 | 7.92 | 8.90 |
| Shortest cycle in the droop (%) | 0.05 | 0.62 | 0 | 0.50 |
| Lock code of the 3-stage band | | 60 | | 131 |

At tt and ff_cold the boost is nearly off at the lock code, so these moves are mostly those of
a different lock code and ring phase at the step. The settled stretch misses at every corner.
The model bench at tt and ff_cold (model fitted on the extracted dco, runs boost_model_tt and
boost_model_ff_cold), against the clean-clone CI run of 5f3a91f:

| Figure | tt, before | tt | ff_cold, before | ff_cold |
|---|---|---|---|---|
| Shortest locked cycle (%) | 0.672 | 0.674 | 0.705 | 0.706 |
| Shortest cycle after released droops and sags (%) | 1.67 | 1.66 | 1.58 | 1.05 |
| Shortest cycle after frequency drops (%) | 1.63 | 1.63 | 0.965 | 1.459 |
| Shortest cycle after droops early in lock (%) | 0.69 | 0.68 | 1.60 | 1.60 |
| Relock after a ratio change of one (us) | 0.70 | 0.72 | 1.04 | 0.74 |
| Logic bench failures | 0 | 0 | 0 | 0 |

Note that frequency_drop_short at ff_cold now misses (1.459 % against 1 %), where it met
before. The ring at ff_cold moved little (fine step 0.472 to 0.470 %, top 1243 to 1195 MHz),
and the cause was not analysed.

The loop bench met every row at tt and ff_cold (runs boost_loop_tt and boost_loop_ff_cold):
lock in 22 and 21 cycles, mean frequency error 0.214 and 0.027 %, preset offset 1.04 and
1.13 %, 24 and 25 cycles held in the narrow gear, power 1.33 and 1.46 mW, and model agreement
10.6 and 8.8 % (5.9 and 8.1 % before).

### What is left

- The settled stretch at ss_hot needs a stiffer boost still. One kOhm gave 14.93 % in the hand
  copy of the settled-stretch note but costs the top at ss_hot (836 MHz in the sweep above). A
  boost with more fingers behind a larger resistor, or a gate referenced to vdd, was not tried.
- At ss, -40 C and 1.71 V the top of the 3-stage band was already under 800 MHz (note on the
  dco crossings). XRB was not run at that crossing.
