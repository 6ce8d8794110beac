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
- the ring's frequency follows vg through one more first-order lag, the ring's own, measured over
  a code step with the ring running; only the loop bench's tables measure it, and elsewhere it is
  0 and the ring follows vg at once;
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
explicit list. Random jitter is not modelled. The model bench prints the jitter estimate of
the extracted ring at ss_hot beside the model's figures (note on the jitter estimate).

## Tables

The tables sit in one folder, as whitespace-separated text with a header line. A missing file,
a wrong header, a field that is not a number or a DAC curve without all 256 codes stops the
model with an error.

| File | Columns | Contents |
|---|---|---|
| `params.txt` | `vdd filter_tau_s rail_tau_s ring_tau_s` | The corner's supply, the DAC filter and rail time constants, and the ring's own lag behind vg (0 where it is not measured) |
| `dac.txt` | `vdd code vg` | vg at every code 0 to 255, for each supply |
| `tuning.txt` | `band vdd vg freq_hz` | Ring frequency on each flat of vg, by band and supply |
| `chords.txt` | `band code freq_hz` | Transistor frequencies either side of each lock code |
| `lockpoints.txt` | `ratio band code` | The band search's band and the fractional lock code, N = 8 to 16, from the coarse tables |
| `lockpoints_full.txt` | `ratio band code` | The same from the tables before the last flats, which are placed either side of it |

## Block runs

`bench/block_runs.sh` holds shell functions that make the tables at the corner of
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. `block_tables OUT VDD` runs them all, one ngspice
process at a time on one thread, because signoff gives each bench one core.

| Function | Circuit | Measures |
|---|---|---|
| `block_dac`, `block_dac_codes`, `block_dac_table` | bias and DAC, operating points | vg at every 4th code and every code within 3 of a lock code at VDD, every 16th code at the other supplies |
| `block_filter` | bias, DAC and dco header, 32-code step | DAC filter time constant (63 % point) |
| `block_tuning` | dco with outbuf, 10 fF counter input and 50 fF output load, vg through 20 kOhm | Frequency on each flat of a stepped vg, in one transient |
| `block_chord` | bias, DAC, dco and outbuf, codes stepped in one transient | Frequency at code - 1 and code + 1 of each lock code, over four cycles |
| `block_rail` | dco at the N = 16 lock code, 90 mV supply step with a 1 ns edge | Rail time constant, from the phase the ring gains over an instant change |

The other supplies are VDD - 90 mV and 1.71, 1.80 and 1.89 V. No case takes the supply above
VDD except the supply ramp, which stays within 1.71 to 1.89 V, so ff_cold is not tuned at
1.98 V. Bands 1 and 2 are tuned coarsely at VDD at every 32nd code, and band 0 at codes 0 and
255. The band search reads code 255 of every band, and no case reads band 0 between those two
codes unless a lock point lies in it, in which case its other coarse codes are measured before
the fine tuning. The lock points follow from the coarse tables. Each band that holds one is then
tuned finely at VDD one code either side of each lock code (the codes of its chord). At the other
supplies it is tuned at every 32nd code from 14 below its lowest lock code to 14 above its
highest, and at every 64th code out to codes 0 and 255, because the band search reads code 255
and the supply ramp needs the lock codes at 1.71 to 1.89 V. The lock points are then taken again
from the full tables, and every final lock code gets flats at the two codes either side of it
where none was measured, because it can lie two codes from the coarse estimate.

After a step of vg the error of the ring's period shrinks about fivefold a period, except above
about 850 MHz in band 2, where the ring's supply sets a slower tail of about 1.5 ns. The flats
settle by that count:

- A coarse flat settles for twice its band's window (18, 14 and 12 ns), and a lengthened one for
  one window more per extra window, five periods or more at the slowest coarse setting.
- A flat placed from the coarse tables settles for six periods at the lowest frequency expected
  at its supply, or three after a step of less than 1.5 %, and never less than 8 ns. Below VDD
  the expected frequency falls by 2.5 % for every 10 mV, against 20 % over 90 mV and 28 % over
  180 mV at worst in the clean-clone CI run of ece26ff.
- Its window holds at least two rising edges at 0.8 of that frequency, so slow settings get
  longer flats.

The first value of every tuning run keeps its full settling and is held one flat longer before
its window, because the ring is still settling from its start pulse there. Without that lead-in
the first flat of band 1 at ss_hot read 0.04 % slow, which put the model's gain 14 % off the
chord at code 90 (see the note on the first flat).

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
`$SIGNOFF_DIR/tables`, compares the model's gain with the transistor chords, runs the cases,
runs the logic bench on the same tables (note on the logic bench) and prints the CPU time of
the block runs, of the logic bench and of the whole run. Every case starts with a warm start at the lock
point (K from a 32-code chord of the tables, as the GAIN search measures it) and runs until the
narrow gear, except where said.

| Figure | Case |
|---|---|
| `cold_lock_us` | Reset release to the lock flag at every N from 8 to 16, worst; printed only when every cold start locks |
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
| `logic_checks`, `logic_failures` | Checks of the logic bench on the corner's tables, and those that missed (the logic_bench row) |

A short figure is the largest shortening of any ring cycle against the locked mean period, in
percent, over the disturbance and the 400 cycles after it. A case that misses is listed by
name with its figure, and stays in the sweep.

Some figures move with the tables by far more than the tables' own noise. A tuning flat reads
within about 0.01 % of the settled ring, because its window holds only a few periods. We ran the
model's cases and the logic bench again on the tables of the clean-clone CI run of ece26ff
(extracted dco, the other blocks on the schematic), with every tuning flat scaled by a random
factor of one standard deviation 50 ppm, six seeds (scratch replays, not kept):

| Figure | Corner | CI run | Six seeds |
|---|---|---|---|
| `droop_release_short_pct` | ff_cold | 1.253 | 1.051 to 1.986 |
| `early_droop_short_pct` | ff_cold | 1.106 | 1.097 to 1.598 |
| `r1_short_pct` | ff_cold | 0.962 | 0.957 to 1.460 |
| `lock_short_pct` | ss_hot | 0.553 | 0.542 to 0.715 |
| `logic_failures` | ss_hot | 4 | 2 to 6 |
| `step_short_pct` | tt | 1.919 | 1.920 to 2.320 |
| `step_error_pct` | tt | 0.077 | 0.066 to 0.154 |
| `ferr_mean_pct` | tt | 0.0135 | 0.0130 to 0.0160 |

The short-cycle cases end on whichever cycle of the locked dither the disturbance meets, so a
shift of the lock code's fraction by a few ppm of frequency picks another cycle. A change of one
of these figures within its spread says nothing about the design.

## Results

Model figures of the clean-clone CI run of a784a05, each corner fitted to the block runs that
its own model bench made in that run, on the extracted dco (with the boost's source resistor)
and the other blocks on the schematic.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `cold_lock_us` | 6.585 | 6.585 | 6.405 | at most 10 |
| `relock_us` | 0.72 | 0.78 | 0.74 | at most 1.5 |
| `bw_narrow_mhz` | 0.473 | 0.544 | 0.524 | 0.3 to 0.7 |
| `bw_wide_mhz` | 2.46 | 2.36 | 2.71 | at most 5 |
| `ferr_mean_pct` | 0.0154 | 0.0133 | 0.0152 | at most 0.05 |
| `lock_short_pct` | 0.674 (missed) | 0.544 (missed) | 0.706 (missed) | own, at most 0.5 |
| `droop_release_short_pct` | 1.66 (missed) | 1.35 (missed) | 1.05 (missed) | own, at most 1 |
| `r1_short_pct`, `r1_misses` | 1.63 (missed), 11 of 60 | 1.09 (missed), 1 of 60 | 1.46 (missed), 3 of 60 | own, at most 1 |
| `early_droop_short_pct` | 0.683 | 1.15 (missed) | 1.60 (missed) | own, at most 1 |
| `gap_short_pct`, `gap_misses` | 0.777, 0 of 27 | 0.531, 0 of 27 | 0.486, 0 of 27 | own, at most 1 |
| `gain_error_pct` | 2.30 | 2.25 | 2.22 | own, at most 10 |
| `step_error_pct`, `step_short_pct` | 0.074, 2.31 | 3.66, 1.52 | 0.035, 2.29 | none set |
| `band_change_relock_us` | 0.56 | 99 (never settles) | 0.38 | none set |
| `ramp_lock_losses` | 0 of 6 | 0 of 6 | 0 of 6 | 0 |
| `logic_failures` | 0 of 200 | 2 of 201 (1 in the run of 7c7766e) | 0 of 200 | 0 |
| CPU, s (block runs) | 587 (572) | 663 (647) | 586 (571) | |

The relock sweep's count is the cases within 1.5 us. The rows that judge `r1_short_pct`,
`gap_short_pct` and `early_droop_short_pct` are frequency_drop_short, reference_gap_short and
early_droop_short.

The bench lists these misses:

| Case | tt | ss_hot | ff_cold |
|---|---|---|---|
| Frequency drops (R1) | N = 8: 2.5 to 8 % for 5 and 10 cycles (7 cases), 1.199 to 1.631 %; N = 12: 2.5 to 6 % for 5 and 10 cycles (4 cases), 1.015 % | N = 12: 2.5 % for 10 cycles, 1.092 % | N = 8: 4 % for 10 cycles, 6 and 8 % for 5 cycles, 1.456 to 1.459 % |
| Droops early in lock (case 3) | none | N = 8 after a warm start, 0 and 5 cycles after the lock flag, 1.153 % | N = 8 after a warm start, 0 and 5 cycles after it, 1.106 %; N = 8 after a ratio change, 5 and 10 cycles after it, 1.595 % |
| Reference gaps (R5) | none | none | none |

The misses are open, and the reasons below are those found so far:

- `lock_short_pct` is set at N = 8 and 9. One count of e moves the ring by 0.0388 / N through the
  narrow gear's Kp, 0.49 % at N = 8, and the code's rounding adds to it (note on the shortest
  locked cycle over 0.5 %).
- `droop_release_short_pct` is set at every corner by the sags under the freeze threshold, which
  the loop tracks (note on the short cycles after a tracked sag, The model row).
- The frequency drops miss at N = 8 and 12 in narrow-gear cycles after a tracked drop, for the
  same reason as the locked short cycle. At ff_cold they met at 0.965 % before the boost's source
  resistor, and the noise table above spreads that case over 0.96 to 1.46 %.
- The early droops at N = 8 meet the wide gear's kick before the lock's settled test has passed
  (note on the one-count kick of the wide gear in lock).
- The lasting 90 mV step at N = 16 at ss_hot loses lock and ends 3.66 % slow, because the
  3-stage band with the boost's source resistor no longer reaches 800 MHz at 1.62 V there, below
  the specification's supply range (dco note, Open items). No row is set on it.
- The band change from 11 to 12 at ss_hot never comes within 0.5 %. No row is set on it, and it
  stays a listed figure of the bench.
- The logic bench's two misses at ss_hot are cases across band 2, which reaches down to 374 MHz
  on the extracted dco's tables (failure note on the model gain on the extracted dco).

The model on the schematic's tables, before the dco was drawn, was last run in the clean-clone CI
run of 9053cab.

### Logic of the review's E4 to E6

With the logic of commit 6f6350a, the model bench at each corner (runs
build/signoff/logic_model_after_tt, _ss_hot and _ff_cold, model on the schematic tables of the
same runs) printed the figures below. We ran `aclk_model cases` of the logic before the change
(commit baf533e) on the same tables for comparison.

- At tt and ss_hot every figure is the same as before the change.
- At ff_cold gap_short_pct stays at 1.446 %, but 2 of the 27 gaps miss (N = 8, gaps of 10.5 and
  20 periods, which set lor) against 10, because a short gap in lock no longer goes through
  DISCARD (logic note, section Short gaps). Every other figure is the same as before.
- logic_failures is 1, 3 and 0 at tt, ss_hot and ff_cold, out of 200 checks (note on the logic
  bench, section Results). The logic bench took 4.8 to 4.9 s of CPU, and the model bench 382.8,
  375.3 and 347.5 s in all.

### Logic with the walk and the pause relief

With the logic of commit 58bbea0 (logic note, sections Ratio change and Loss of reference), the
model bench at each corner (runs build/signoff/logic_model_walk_tt, _ss_hot and _ff_cold, model
on the schematic tables of the same runs) printed the figures below. Its block runs wrote the
same table values as the runs logic_model_last_tt, logic_model_after_ss_hot and
logic_model_after_ff_cold (at ff_cold with the tuning rows in another order), and every figure
not listed is the same as there. The RTL of commit 2f33158, which forms pi's integral product
once, printed the same figures (runs build/signoff/logic_model_relief_tt, _ss_hot and _ff_cold).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `relock_us` | 1.28, 24 of 24 | 0.96, 28 of 28 | 0.78, 28 of 28 | at most 1.5 |
| `gap_short_pct`, `gap_misses` | 0.515, 0 of 27 | 0.790, 0 of 27 | 0.534, 0 of 27 | own, at most 1 |
| `early_droop_short_pct` | 1.65 (missed) | 1.15 (missed) | 1.09 (missed) | own, at most 1 |
| `logic_checks`, `logic_failures` | 200, 0 | 200, 0 | 200, 0 | at most 0 failures |
| CPU, s (block runs) | 322 (307) | 342 (327) | 335 (320) | 600 |

- `relock_us` was 1.24, 2.22 and 1.08 us before. The worst cases are now 9 to 10 with K written
  10 % high at tt, 9 to 8 with K 10 % low at ss_hot and 8 to 9 with K 10 % high at ff_cold.
  11 to 10 at ss_hot, the one miss before, is within 0.5 % from 0.50 us on (failure notes on the
  lock flag during the walk after a ratio feed and on the relock with K from a flat part of
  band 1).
- `gap_short_pct` at ff_cold was 1.446 % with 2 misses before (failure note on short cycles after
  a reference gap, attempt 12).
- `early_droop_short_pct` at ss_hot moved from 1.147 to 1.151 %. Droops 0 to 20 cycles after the
  lock flag of a ratio change to N = 8 now miss there (1.13 to 1.15 %), and at ff_cold droops 0,
  5 and 30 cycles after the lock flag of a change to N = 8 miss (1.00 to 1.03 %) in place of the
  five at N = 16. The row's figure at tt and ff_cold is the same. In a scratch trace of the case
  5 cycles after the lock flag at ss_hot (not kept), the walk after the change from 9 to 8 ended
  with a phase drop two updates before the lock flag, so lockdet's history had started again and
  the settled test had not passed when the droop came. The wide Kp answered its first counts
  (code 189 to 185 and 181) before the freeze, as in the note on the one-count kick of the wide
  gear in lock.

## Agreement with the transistors

The loop bench compares its transistor run with the model by continuous phase. It fits the
model to block runs of its own run and replays the same case (see the closed-loop note, Model
agreement). Its tables differ from `block_tables` in three ways, because the loop bench holds
the supply at VDD and one band:

- They hold VDD alone, with no chords and no fine tuning at other ratios.
- The loop's band between one code above the preset and the lowest code the wide gear reaches is
  measured on the `aclk` top with the deck's solver, step limit, bridges and reference source,
  one flat at every code, each read as the ring's phase over two whole reference periods. Each
  code's row is its own flat. The dco alone ran 0.02 to 0.3 % faster than the loop's ring
  there, and flats read over part of a period or under a pulse reference 0.02 to 0.05 % off it
  (extracted dco with the other blocks on the schematic, hand runs named in the note on the
  model agreement at the gear change).
- The same run gives the delay from a ring edge to each Gray bit at the logic's inputs, which
  the replay applies, and the ring's own lag behind vg (`ring_tau_s`), from its largest code
  step.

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
- `coldstart_tool`: `aclk_model coldstart TABLES RATIO TRACE` on the linear ring at N = 16 and 12
  locks in band 2 at code 128 and in band 1 at code 108, 800 and 600 MHz, with the searches in
  their order, the ring stopped in BIAS and each line's frequency matching its count of edges.
  Ratios 7 and 17, a garbled ratio, missing tables, a missing or unwritable trace fail, and so
  does a ring 0.6 times as fast, whose trace ends in FAIL at code 0.

`aclk_model coldstart` runs one cold start and writes a line a reference cycle (time from reset
release, state, band, code, vg, lock flag, ring edges and the ring's mean frequency over the
cycle) until 200 cycles after the lock flag. `make coldstart` and the datasheet's lock plot use
it.
