# Loop model

The loop model is an event-driven C++ simulator of the clock loop around the Verilated
reference-domain logic (`rtl/aclk_logic.sv` and the modules it instantiates). It runs the cases
that no transistor run can afford: thousands of reference cycles, sweeps of droops, ratio
changes and reference gaps. It is fitted at each corner to block runs that its bench makes in
the same run, so no table is kept between runs.

## Equations

The ring's phase advances at the frequency of its band, read from measured tables:

- f(band, vg, vdd) is interpolated linearly in vg on each measured supply, then linearly in
  vdd between the two nearest supplies (extended along the end segment outside them);
- the supply seen by the ring lags the supply input by a first-order rail time constant;
- vg follows the DAC's measured DC transfer, vg(code, vdd), through a first-order filter with
  the measured time constant;
- a frequency factor (default 1) lets a case slow the ring by a given share, lagged as the rail.

The phase is stepped every 20 ps. A ring rising edge is placed where the phase reaches a whole
cycle. On every ring edge the select flops load sel_req, and a ring whose flops clear stops
there. A start pulse sets the requested flop asynchronously and a stopped ring restarts half a
cycle from its next rising edge. Two flops set at once are counted as a band conflict.

The Gray counter counts ring edges while cnt_rst is low, and its value reaches the logic at
each ring edge, so refmon sees every change of g. The logic samples it on each reference rising
edge through its own sync2. The logic's outputs reach the blocks 200 ps after the reference
edge (the bridge and buffer delay of the transistor decks). The counter's own output delay is
not measured and is taken as zero.

The reference is a list of rising edges, 20 ns apart from 10 ns by default. Edges can be
shifted from a given edge on, phase-modulated by a sine, removed in a gap, or replaced by an
explicit list. Random jitter is not modelled, and the model prints no jitter figure.

## Tables

The tables sit in one folder, as whitespace-separated text with a header line. A missing file,
a wrong header, a field that is not a number or a DAC curve without all 256 codes stops the
model with an error.

| File | Columns | Contents |
|---|---|---|
| `params.txt` | `vdd filter_tau_s rail_tau_s` | The corner's supply, the DAC filter and rail time constants |
| `dac.txt` | `vdd code vg` | vg at every code 0 to 255, for each supply |
| `tuning.txt` | `band vdd vg freq_hz` | Ring frequency on each flat of vg, by band and supply |
| `chords.txt` | `band code freq_hz` | Transistor frequencies either side of each lock code |
| `lockpoints.txt` | `ratio band code` | The band search's band and the fractional lock code, N = 8 to 16 |

## Block runs

`bench/block_runs.sh` holds shell functions that make the tables at the corner of
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. `block_tables OUT VDD` runs them all, two ngspice
processes at a time, each on one thread.

| Function | Circuit | Measures |
|---|---|---|
| `block_dac`, `block_dac_codes`, `block_dac_table` | bias and DAC, operating points | vg at every 4th code and every code within 3 of a lock code at VDD, every 16th code at the other supplies |
| `block_filter` | bias, DAC and dco header, 32-code step | DAC filter time constant (63 % point) |
| `block_tuning` | dco with outbuf, 10 fF counter input and 50 fF output load, vg through 20 kOhm | Frequency on each flat of a stepped vg, in one transient |
| `block_chord` | bias, DAC, dco and outbuf, codes stepped in one transient | Frequency at code - 1 and code + 1 of each lock code, over two cycles |
| `block_rail` | dco at the N = 16 lock code, 90 mV supply step with a 1 ns edge | Rail time constant, from the phase the ring gains over an instant change |

The other supplies are VDD +/- 90 mV and 1.71, 1.80 and 1.89 V. Every band is tuned coarsely
at VDD at every 32nd code. The lock points follow from the coarse tables. Each band that holds
one is then tuned finely at VDD one code either side of each lock code (the codes of its chord)
and at the other supplies at every 32nd code from 14 below its lowest lock code to 14 above its
highest. A flat holds at least two rising edges at 0.8 of the coarse frequency at VDD and at
0.4 of it at the other supplies, so slow settings get longer flats. The first value of every
tuning run is held one flat longer before its window, because the ring is still settling from
its start pulse there. Without that lead-in the first flat of band 1 at ss_hot read 0.04 % slow,
which put the model's gain 14 % off the chord at code 90 (see the note on the first flat).

The DAC curve at VDD is linear between the codes measured, and the curve at another supply is
the one at VDD plus its measured difference, interpolated between every 16th code. An
operating point costs 0.16 s at tt and about 0.3 s at ss_hot, and all 256 codes at four
supplies took 82 s at ss_hot.

The chords run the DAC's codes up in one transient. Each chord (code - 1, code + 1) follows a
lead-in flat at code - 3, and every flat is held for three filter time constants before it is
measured, so both codes of a chord come after a step of 2 codes and the filter's residue
shifts them alike. Starting every code from its own operating point instead cost about 7 s of
operating point a code.

## Model bench

`bench/model_bench.sh` is the `model` command bench. It makes the tables in
`$SIGNOFF_DIR/tables`, compares the model's gain with the transistor chords, runs the cases
and prints the CPU time of the whole run. Every case starts with a warm start at the lock
point (K from a 32-code chord of the tables, as the GAIN search measures it) and runs until the
narrow gear, except where said.

| Figure | Case |
|---|---|
| `cold_lock_us` | Reset release to the lock flag at N = 8, 12 and 16, worst; printed only when every cold start locks |
| `ferr_mean_pct` | Mean frequency error over 1,000 locked cycles, worst of N = 8 to 16; not printed if a ratio never reaches the narrow gear |
| `lock_short_pct` | Shortest of those 1,000 cycles against their mean, worst ratio (D1) |
| `bw_narrow_mhz` | -3 dB point of the ring's phase under sinusoidal phase modulation of the reference (0.1 to 1.7 MHz, three counts of phase, FREEZE_MAX = 0 so that the freeze stays out), ratio farthest from 0.5 MHz |
| `bw_wide_mhz` | -3 dB point from the response to one-count phase steps, late and early, in ACQUIRE up to the gear change (held at its last value beyond), each taken against a run from the same start without the step and averaged over 16 start phases, worst ratio |
| `relock_us` | Ratio change by one within a band, N = 8 to 16, K written 10 % low and high: RATIO write to the last 16-cycle mean outside 0.5 % within 500 cycles, worst; 99 when the error never stays inside (R2) |
| `band_change_relock_us` | The same for the nearest ratio change that needs another band (case 4) |
| `r1_short_pct`, `r1_misses` | Frequency drops of 2.5 to 8 % for 5 to 100 cycles at N = 8, 12 and 16 (R1) |
| `droop_release_short_pct` | 90 mV droops held 24, 64, 100 and 200 cycles, and a supply sag at 0.9 of the deepest step that leaves the droop flag low, held 200 cycles; each released in 1 ns (D2) |
| `early_droop_short_pct` | 90 mV held 24 cycles, starting 0 to 40 cycles after the lock flag, after a warm start and after a ratio change (case 3) |
| `gap_short_pct`, `gap_misses` | Reference gaps of 1 to 60 periods, some with a fraction (R5) |
| `step_error_pct`, `step_short_pct` | Lasting 90 mV step (S1): error over the last 64 of 800 cycles, shortest cycle |
| `ramp_lock_losses` | Calibrated at 1.71, 1.80 or 1.89 V, then the supply ramps over 1.71 to 1.89 V at 0.1 mV a cycle (case 2): runs that lose lock |
| `gain_error_pct` | Model gain at each lock code against the two-code transistor chord (D4) |

A short figure is the largest shortening of any ring cycle against the locked mean period, in
percent, over the disturbance and the 400 cycles after it. A case that misses is listed by
name with its figure, and stays in the sweep.

## Results

Model figures, each fitted to the block runs of its own run on the schematic:
`signoff sim signoff/aclk.toml model --corner CORNER --out build/signoff/model_final_CORNER`, on
commit d72fc61 (the freeze's restore depth, the tuning lead-in and the one-count
wide-gear steps). The model's frequency at the chord codes agrees with the transistor runs within
0.1 % at tt (401.9 against 401.9 MHz at code 109 of band 0, 803.3 against 803.7 MHz at code 187
of band 2).

The narrow-gear bandwidth comes from runs lead_bw_tt, lead_bw_ss_hot and lead_bw_ff_cold of
the same logic, with the case's three-count modulation and the freeze kept out (note on the
narrow-gear bandwidth shelf). Every other figure of those runs equals the table's.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `cold_lock_us` | 6.67 | 5.93 | 6.41 | at most 10 |
| `relock_us` | 1.44 | 2.20 | 1.08 | at most 1.5 |
| `bw_narrow_mhz` | 0.522 | 0.530 | 0.481 | 0.3 to 0.7 |
| `bw_wide_mhz` | 2.49 | 2.44 | 3.04 | at most 5 |
| `ferr_mean_pct` | 0.0120 | 0.0147 | 0.0120 | at most 0.05 |
| `lock_short_pct` | 0.735 | 0.519 | 0.775 | at most 0.5 |
| `droop_release_short_pct` | 1.31 | 2.19 | 1.86 | at most 1 |
| `gain_error_pct` | 3.52 | 2.00 | 2.33 | at most 10 |
| `r1_short_pct`, `r1_misses` | 1.63, 5 of 60 | 1.69, 5 of 60 | 1.40, 5 of 60 | every cycle within 1 % |
| `early_droop_short_pct` | 1.20 | 1.56 | 0.73 | 1 |
| `gap_short_pct`, `gap_misses` | 0.77, 0 of 27 | 1.69, 9 of 27 | 1.40, 9 of 27 | every cycle within 1 % |
| `step_error_pct`, `step_short_pct` | 0.086, 1.68 | 0.065, 2.15 | 0.146, 2.60 | none set |
| `band_change_relock_us` | 2.96 | 99 (11 to 12 never settles) | 0.38 | none set |
| `ramp_lock_losses` | 0 of 6 | 0 of 6 | 0 of 6 | 0 |
| CPU, s (block runs) | 333 (322) | 371 (354) | 333 (322) | 600 |

The misses are open:

- `relock_us` at ss_hot comes from one case, 11 to 10 with K written 10 % low, where band 1's K
  is 1.6 times higher at the new code (note on the relock with K from a flat part of band 1).
- `lock_short_pct` and `droop_release_short_pct` are set by the narrow gear's one-count kick and
  by sags that the freeze cannot see (notes on the locked short cycle and on the sag release).

In the model_final runs, whose modulation was held under the droop trigger, the freeze still
fired at N = 8 at some frequencies, and the narrow-gear figure read 0.721, 0.438 and 0.435 MHz.
The wide-gear steps fired no freeze. In
the runs before d72fc61 (lead_model_*, logic as merged at 79364ff and 8d182c6) the
relock read 1.36, 2.34 and 1.12 us, the wide gear 2.48 MHz, not printed and 2.29 MHz, and the gain
14.0 % at ss_hot.

## Agreement with the transistors

The loop bench compares its transistor run with the model by continuous phase. It fits the
model to block runs of its own run and replays the same case (see the closed-loop note, Model
agreement). Its tables differ from `block_tables` in three ways, because the loop bench holds
the supply at VDD and one band:

- They hold VDD alone, with no chords and no fine tuning at other ratios.
- The loop's band between one code above the preset and the lowest code the wide gear reaches is
  measured on the `aclk` top with the deck's solver, step limit and bridges, one flat a code,
  and written as a least-squares quadratic in vg through the flats. The dco alone ran 0.02 to
  0.3 % faster than the loop's ring there (see the note on the model agreement at the gear
  change).
- The same run gives the delay from a ring edge to each Gray bit at the logic's inputs, which
  the replay applies.

```
model/agree/build_agree.sh OUT/agree RATIO BAND CODE GAIN FREEZE_MAX [BIAS_CYCLES]
OUT/agree/aclk_agree --tables OUT --reference REF.txt \
    --ring-out RING.txt --reference-out REFOUT.txt [--reset-release 25e-9] [--start-phase 0.5] \
    [--count-delays S4,S3,S2,S1,S0]
```

`build_agree.sh` Verilates `bench/cosim/aclk_cosim.sv` with the same parameters as the deck's
d_cosim library, so the model runs the same host and logic as the deck. `REF.txt` holds the
deck's reference rising edges, one time in seconds a line, as `model_tables edges WAVE
"v(ref_clk)"` prints them from the deck's waveform. The tool writes the model's ring
rising edges and reference rising edges, one time a line, and leaves the host's
`logic_trace.txt` in its working folder. Because the host takes its presets from its
parameters, the model's own register writes are refused in this mode.

The model's own counter changes on the ring edge. With `--count-delays` the replay's logic port
delivers each Gray bit's change that many seconds after it (g4 first), as the counter's flops
and the kit buffers deliver it in the deck. Without the option every delay is zero.

## Tests

`make model-test` runs:

- `known_answer`: a linear ring (800 MHz at code 128, 2 MHz a code) held at codes 128, 124 and
  138 counts 16, 16.16 and 15.6 edges a cycle; every cycle at code 128 counts exactly 16; a
  lasting 90 mV step slows it by the table's 9 %; a warm start 1 % slow locks at code 128;
- `tables`: missing files, a garbled number, a short row, a wrong header, a truncated DAC
  curve, a missing band, empty parameters and a negative frequency each fail to load;
- `table_tools`: the flat, filter, rail and edge-time measurements on known waveforms, and their
  failures.
