# Jitter estimate

The random period jitter of the clock is an estimate from sensitivities and device noise, not a
measurement. We kick each node of the extracted ring with a small charge at 20 phases of one
cycle and read the phase shift, which gives the impulse sensitivity of every node. We then take
each device's current noise, thermal and flicker, from ngspice's noise analysis at 48 bias points
over the same cycle, and the DAC's noise on vg from its own noise analysis. The sensitivities
weight the noise into period jitter and phase noise. A transient without noise sources has no
random jitter, so no transient period spread is ever given as random jitter here.

Two deterministic parts are given beside the random estimate: the period spread of the loop's
locked dither, from the model, and the period's sensitivity to the supply, from a supply step on
the extracted ring.

The bench is `bench/jitter.sh`, with `jitter_figures` (meas/) for the shifts, the bias points and
the combination. The model bench calls it at ss_hot only, the one corner of the specification's
jitter row, on the tables it measured in the same run. A failed kick, noise or combination run
fails the model bench.

## Operating point

The ring runs in band 2 (3 stages) at the N = 16 lock code of the model bench's full tables, which
at ss_hot is code 31. vg is the DAC's value at that code from the same tables (0.1324 V),
applied through 20 kOhm as in the model's tuning runs, and the ring runs at 800.5 MHz there. The
outbuf drives 50 fF and clk_int carries the counter's 10 fF.

## Method

### Impulse sensitivity

Every kick run has the same sources as a reference run without kicks, so its edges match the
reference's to within the solver's scatter until the first kick. The ring settles for 12 ns, then
one node takes 20 kicks, one every fourth cycle and a twentieth of a cycle later each time. A kick
is a triangle of current 20 ps wide holding 0.5 fC on a ring node (n1, s1, s2, s3) or 5 fC on
vring. The shift of a kick is the change in the mean offset of clk_int's rising edges from the
reference's, read on the two edges just before it and the two just before the next kick, which
come two to four cycles after it. In a trial run a kick on n1 settled within two cycles, and the
rail's time constant is about 1 ns. The phase of a kick is counted from the last rising edge of
clk_int in the reference run.

The sensitivity of a node, h(phase), is the shift per charge in s/C, positive for a delay. In the
terms of Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators) the impulse
sensitivity function is Gamma(phase) = 2 pi f0 q_max h(phase). We keep
h, because q_max has no clean meaning on vring or on n1, whose swing the band gate limits.

A second run kicks n1 with half the charge (0.25 fC), to show that the shifts are linear.

### Device noise over the cycle

The reference run's node voltages at 48 instants of its last full cycle set the bias of every
device that carries current into a ring node or into vring:

| Group | Devices | Current into |
|---|---|---|
| stage | the nfet and pfet of stages 1 to 3 | their output and vring |
| gate | both devices of the 3-stage band gate | s3 and n1 |
| slice_pfet, slice_resistor, slice_switch | the four header slices: pfet, source resistor, floor, band switch | vring |
| boost, boost_resistor | the eighteen boost fingers as one device, its source resistor | vring |
| follower | the follower, its enable, its load and its off switch | vring, through the boost |
| dac | bias and DAC cells at the lock code | vg |

Each ring device sits on its own voltage sources at the bias of one instant, and its noise is the
current in the source on its drain. Each header slice and the boost with its follower sit between
sources on vdd, vg and vring with their inner nodes free, so the source resistors degenerate
their devices as in the dco, and their noise is the current in the vring source. The summed
currents are the output of one noise analysis per instant at 1 and 10 MHz, and ngspice's
contributions give each device's thermal part (frequency independent) and its flicker part with
its slope. The DAC's noise on vg comes from a noise analysis of the bias and DAC cells at the lock
code, 1 kHz to 10 GHz, with the 4 fF wire of the chord runs.

### Formulas

A device between nodes a and b sees h = h_a - h_b. With S_w(t) its thermal current noise and
S_f(t, f) its flicker noise (one-sided, A^2/Hz) at the bias of instant t, the one-sided density of
the fractional frequency noise is

- thermal: S_y = f0 * integral over a cycle of h(t)^2 S_w(t) dt. This is Hajimiri's
  Gamma_rms^2 S / (q_max^2 (2 pi f0)^2), with the cyclostationary shape inside the integral.
- flicker: S_y(f) = [f0 * integral of h(t) sqrt(S_f(t, f)) dt]^2, the mean of the noise-weighted
  sensitivity (Hajimiri's c0), because one device's flicker current is the same at every instant
  of a cycle and only its modulation by the bias changes.
- DAC: S_y(f) = (K_v / f0)^2 S_vg(f), with K_v the tuning gain at the lock code from the two
  tuning flats either side of vg (-783 MHz/V).

The sources are independent, so their densities add. The phase noise is
L(df) = f0^2 S_y(df) / (2 df^2), which for thermal noise is Hajimiri's
Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi df)^2). The period variance is

    sigma_T^2 = T^2 * integral from f_low to 100 f0 of S_y(f) sinc^2(pi f T) df,

which for thermal noise is T S_y / 2. The lower limit f_low is 1 kHz, a millisecond of
observation. Flicker with a slope near 1 makes the figure grow with the log of the observation
time, and the loop's 0.5 MHz narrow gear would take out the noise below it, so 1 kHz is on the
safe side.

## Results

Run: the model bench at ss_hot, `signoff sim signoff/aclk.toml model --corner ss_hot` on commit
8505d76, run by hand outside CI. The dco is its capacitance-only extraction and the other
blocks are schematics. The dither is from the model, fitted in the same run.

| Figure | Value | Source |
|---|---|---|
| Random period jitter, estimate (jitter_ps) | 0.655 ps rms | extracted ring, estimate |
| of which thermal through the sensitivities (jitter_white_ps) | 0.550 ps rms | extracted ring, estimate |
| of which device flicker (jitter_flicker_ps) | 0.247 ps rms | extracted ring, estimate |
| of which the DAC's noise on vg (jitter_vg_ps) | 0.258 ps rms | schematic DAC, extracted ring's gain |
| Phase noise at 1 MHz, free-running ring (phase_noise_1mhz_dbc) | -85.4 dBc/Hz | estimate |
| Locked dither, peak (jitter_dither_ps) | 5.30 ps | model |
| Supply sensitivity of the period (supply_ps_per_mv) | 2.20 ps/mV | extracted ring |
| Half-charge run against full charge on n1 (isf_half_charge_gap_pct) | 6.65 % rms | extracted ring |

The jitter row (at most 5 ps, a stretch row judged at ss_hot) is met by the random estimate.

### Sensitivity by node

| Node | Peak (ps/fC) | Mean over the cycle (ps/fC) | Rms (ps/fC) |
|---|---|---|---|
| n1 | -7.77 | -1.44 | 4.77 |
| s1 | -7.33 | -0.28 | 4.67 |
| s2 | -8.60 | -0.96 | 4.11 |
| s3 | -5.59 | -1.09 | 3.60 |
| vring | -1.92 | -1.80 | 1.81 |

On every ring node the sensitivity changes sign twice a cycle and peaks at 5.6 to 8.6 ps/fC,
while its mean over the cycle is under a third of its rms. vring's is nearly flat at -1.8 ps/fC,
because charge on the ring's rail speeds every stage alike. The plot shows the 20 points of each
node.

![Phase noise by source and impulse sensitivity by node](plots/phase_noise.png)

The plot is made by `doc/plots/phase_noise.py` from the folder that `bench/jitter.sh` wrote in
the run above (spec/model/ss_hot/jitter). Its phase noise is the free-running ring's.

### Noise by source

| Group | Period variance (%) | of it flicker (%) | Phase noise at 1 MHz (%) | of it flicker (%) |
|---|---|---|---|---|
| ring stages | 56.4 | 14.0 | 34.6 | 31.3 |
| DAC on vg | 15.5 | all frequency noise | 62.6 | all frequency noise |
| boost follower | 16.2 | 0.24 | 1.82 | 0.59 |
| boost resistor | 3.61 | 0 | 0.28 | 0 |
| header resistors | 2.98 | 0 | 0.23 | 0 |
| band gate | 2.42 | 0.01 | 0.20 | 0.01 |
| boost | 1.67 | 0.03 | 0.19 | 0.06 |
| header pfets | 0.92 | 0.003 | 0.08 | 0.008 |
| header switches | 0.28 | 0 | 0.02 | 0 |

The period jitter is mostly the thermal noise of the ring's own stages. The phase noise at 1 MHz
is mostly the DAC's noise on vg, with the stages' flicker next. The header slices, the boost and
the follower add 25.7 % of the period variance, nearly all of it thermal, and their
flicker is 0.65 % of the phase noise at 1 MHz.

### Header and follower length

The header's flicker does not dominate at ss_hot. Removing the flicker of every header slice, the
boost and the follower altogether would lower the phase noise at 1 MHz by 0.03 dB and
would not move the period jitter at the figures' resolution, so lengthening those devices buys
nothing that the jitter row can see. Their thermal noise is mostly the follower's (16 % of the
period variance), which a longer device does not cut. We did not change the dco. The largest
source at 1 MHz is the DAC's noise on vg, whose flicker reaches the frequency at the full tuning
gain.

### Deterministic parts

- Locked dither. The model's shortest cycle over 1,000 locked cycles at N = 16 lies
  0.424 % under the mean (the line "ratio 16 band 2 ..." that the model bench prints
  for lock_short_pct), which is 5.30 ps of a 1250 ps period. It is a peak, not an rms,
  and it comes from the code's limit cycle between two neighbouring codes, one of which moves the
  frequency by 0.42 % at this ratio. lock_short_pct holds the worst ratio against our own 0.5 %
  and is not met (0.544 % at N = 8 in this run).
- Supply. A 10 mV step down on vdd lengthens the period of the extracted ring by 2.20 ps a
  millivolt (0.18 % a millivolt), read over eight cycles from 8 ns after the step against the
  half-charge run over the same window. vg is held, so the DAC's own supply dependence is not in
  this figure. Supply noise slower than the rail's 1 ns time constant moves the period by that
  much for every millivolt, so 1 mV rms of it alone would give more period jitter than all the
  device noise.

## What the estimate leaves out

- The outbuf's and the tap driver's noise, which jitter the output edge but do not accumulate in
  the ring, and the enable and stop logic on vring, which carries no current into a ring node
  while the band runs.
- The loop. The phase noise is the free-running ring's. The narrow gear's 0.5 MHz bandwidth
  would take out the noise below it.
- The thermal noise of the header, boost and follower is taken at 1 MHz. Above the boost gate's
  pole it falls, so their share is on the high side.
- The DAC's noise is counted whole as frequency noise, its thermal part included.
- The sensitivities scatter by about 0.3 ps/fC between runs (the half-charge check), and a
  kick at 1 fC is no longer linear on the steep parts (failure note on the kick runs' linearity).
