# Measurements

The benches write their waveforms as text and a small set of C++ tools turns them into figures.
The tools share one library (`meas/measure.hpp` and `meas/measure.cpp`), are built by
`make model` into `build/bin/`, and print one `name = number` line per figure. Lines without an
equals sign explain a point that failed or a figure that was left out. A tool that cannot read or
measure its input prints no figure at all and exits with status 1.

The tools measure whatever netlist the bench simulated, so the source of each figure (schematic
or extracted layout) is set by the bench run and is named where the figure is quoted.

## Waveform files

Every bench writes its waveforms with `set wr_singlescale`, `set wr_vecnames` and `wrdata`. The
first line names the columns with `time` first, and every following line holds one number per
column. The reader refuses a file when any of these holds:

- The file is missing or empty, or its last line has no newline (a file cut off mid-row).
- The header does not start with `time`, names no signal or names a column twice.
- A row has the wrong number of fields, a line is blank, or a field is not a finite number.
- Time does not strictly increase, or there are fewer than 2 rows.
- A column that a tool asks for is not in the header.

## Edges, periods and phase

A clock is read at the middle of its swing (the mean of its lowest and highest sample in the
window). A swing under 0.1 V has no edges, so a stopped node is never read as a fast clock. A
sample at or above the level counts as high, which makes rising and falling crossings alternate.
Each crossing time is interpolated linearly between the two samples around it.

| Quantity | Definition |
|---|---|
| Period | Time between successive rising edges |
| Mean period | (last edge - first edge) / (edges - 1) |
| Frequency | 1 / mean period |
| Duty cycle | High time / elapsed time, over whole cycles from the first to the last rising edge in the window |
| Pulse | Time from one crossing to the next, high if it starts on a rising edge |
| Phase phi(t) | k + (t - t_k) / (t_k+1 - t_k), with t_k the k-th rising edge counted from 0 |
| Mean frequency from t_a to t_b | (phi(t_b) - phi(t_a)) / (t_b - t_a) |
| Time average | Trapezoidal integral over the window / window length, ends interpolated |

A measurement that has too few edges throws and the tool fails. Phase is defined only between the
first and the last edge, and is never extrapolated.

## freq

`freq FILE COLUMN [--from T] [--to T]` measures one clock. The window defaults to the second half
of the file, and times accept SPICE suffixes (`50n`, `50e-9`).

| Figure | Definition |
|---|---|
| freq_mhz | Frequency from the rising edges in the window |
| period_ps, period_min_ps, period_max_ps | Mean, shortest and longest period |
| duty_pct | Duty cycle in percent |
| edges | Rising edges in the window (at least 2) |

## ring_figures

`ring_figures DIR` reads the sweep files `ring_b{S}_c{C}.txt` (S = 7, 5 or 3 stages, column
`v(clk_out)`) and the band-change files `ring_change_{F}_{T}_c{C}.txt` (F and T in stages). Each
band must have code 0 and at least one other code. A sweep point oscillates when the second half
of its file holds at least 10 rising edges. Otherwise it is reported, and every figure that needs
it is left out.

| Figure | Definition |
|---|---|
| f_lo_S_mhz | Frequency of band S at its highest code |
| f_hi_S_mhz | Frequency of band S at code 0 |
| span_S | f_hi(S) / f_lo(S) |
| f_min_mhz | Lowest f_lo over the three bands |
| f_max_mhz | Highest f_hi over the three bands |
| overlap_75_pct | 100 (f_hi(7) / f_lo(5) - 1) |
| overlap_53_pct | 100 (f_hi(5) / f_lo(3) - 1) |
| monotonic_errors | Steps between adjacent codes of a band whose frequency does not fall as the code rises |
| k_bS_cMID | DCO gain 20 ns (f(c1) - f(c2)) / (c2 - c1) in counts per reference cycle per LSB, for adjacent codes c1 < c2, MID = (c1 + c2) / 2 rounded down |
| k_min, k_max | Smallest and largest gain over every band |
| band_T, code_T | Band and lock code (interpolated in log frequency) for each target T = 400 to 800 MHz in 50 MHz steps |
| step_T_pct | Mean change of frequency per code, in percent, between the two sweep codes around the lock code of T |
| step_max_pct | Largest step_T_pct over the targets |
| change_runs | Band-change files found |
| change_restarts | Band changes that restarted |
| change_min_pulse_pct | Narrowest pulse over every band change, in percent of its period |

The band of a target is the fastest band whose highest code runs at 0.9 of the target or below,
as the band search picks it. A target that no band reaches down to, or that its band does not
span between two running sweep codes, is reported and step_max_pct is left out. The step is a
mean over the codes between two sweep points, so it does not show the DAC's DNL.

A band-change file holds time, clk_int and the stage-1 input in its first three columns, read by
position. The old and new periods are those of `ring_b{F}_c{C}` and `ring_b{T}_c{C}`, so both
sweep points must oscillate for the file to be judged. The stop is the first interval between
crossings of clk_int that is longer than three old periods. The change has restarted when clk_int
has at least 10 rising edges after the stop, never stops again, and its last period is within 15%
of the new period.

Pulses are taken at clk_int and at stage 1, each at the middle of its own swing. The swing of
stage 1 is taken only while the ring runs, because the keeper holds it during the stop. The pulse
that overlaps the stop the most is the stop itself and is not judged. Pulses before it are
divided by the old period and pulses after it by the new one. change_min_pulse_pct is printed only
when every band change was judged and restarted.

## counter_figures

`counter_figures DIR` reads `counter_f{MHZ}.txt` with the columns `v(clk)`, `v(g4)` to `v(g0)` by
name. The Gray bits are sampled 90% of the way from each clock rising edge to the next, against
half the clock's high level, and decoded to binary. A file passes when its last 64 steps are all
+1 modulo 32. Because the state after the last edge has no following edge to sample it, 64 steps
need at least 66 rising edges.

| Figure | Definition |
|---|---|
| pass_fMHZ | 1 when the file passes, else 0 |
| f_max_mhz | Highest measured clock frequency at which that file and every lower-frequency file pass |

Files are ordered by the frequency measured from their clock edges, not by their names. When the
lowest frequency fails, f_max_mhz is not printed.

## count_delay

`count_delay FILE CLOCK BIT... --from T --to T` measures how long after each rising edge of the
ring clock the Gray bus changes. Every bit is read at the middle of its own swing. Each ring
edge in the window must be followed by exactly one bit change before the next ring edge, or the
tool fails, so a glitch or a skipped count is never averaged in. A delay longer than a ring
period would be paired with the wrong edge and is outside what the tool measures.

| Figure | Definition |
|---|---|
| count_delay_ps | Mean delay from a ring rising edge to the bus change that follows it |
| count_delay_min_ps, count_delay_max_ps | Shortest and longest of those delays |
| ring_edges | Ring rising edges in the window |

## loop_figures

`loop_figures DIR --ratio N [--cycles-from 25 --cycles-to 40 --power-from 35 --power-to 50]` reads
`loop.txt` (columns `v(ref_clk)`, `v(clk_out)`, `v(vdd)` and `i(vdd)` by name) and
`logic_trace.txt`. The trace has a header naming at least `edge`, `cycle` and `lock`, then one
line per reference rising edge. Edge and cycle must each rise by 1 a line, and lock must be 0 or
1. Trace edge k is the k-th rising edge of `v(ref_clk)`, and t(c) below is the time of the edge
at cycle c.

| Figure | Definition |
|---|---|
| lock_cycles | Smallest cycle c of 0 or more with lock set at c and at every later cycle |
| ferr16_pct | 100 abs((phi(t(b)) - phi(t(a))) / (N (b - a)) - 1), a = 25, b = 41, phi the phase of clk_out |
| power_mw | Time average of -v(vdd) i(vdd) from t(35) to t(51) |
| freq_final_mhz | Mean clk_out frequency from t(last - 8) to t(last) |
| cycles | Last cycle in the trace |

When lock is 0 at the last cycle, lock_cycles is not printed. A window that reaches past the trace
or past the reference edges in `loop.txt` makes the tool fail.

## droop_figures

`droop_figures DIR --step T0 [--release T1]` reads `droop.txt` (columns `v(clk_out)`, `v(vdd)`,
`v(chain1)` and `v(chain11)` by name). T0 is the time the supply step begins. Period k after the
step runs from the k-th to the (k+1)-th rising edge at or after T0. The droop lasts to T1, or to
the end of the file when no release is given, and a file that ends before T1 fails.

| Figure | Definition |
|---|---|
| t_lock_ps | Mean clk_out period over the 160 ns before T0 |
| t2_ps | Second period after the step |
| drop_pct | 100 (1 - T_lock / T_2) |
| short_pct | Largest of 0 and 100 (1 - T_k / T_lock) over every period after T0 |
| short_at_ns | Start of the shortest period after T0 |
| t_settled_ps | Mean clk_out period over the rising edges from T0 + 40 ns to T1 (at least 3) |
| settled_stretch_pct | 100 (T_settled / T_lock - 1) |
| vdd_step_mv | Mean v(vdd) over the 160 ns before T0 less its lowest value from T0 to T1 (or to the end) |
| chain_delay_ps | Mean delay of the kit chain over the launches from T0 - 160 ns to T0 - 2 ns |
| chain_droop_delay_ps | The same over the launches from the supply's arrival within a tenth of the step of its low to T1 - 2 ns |
| chain_launches, chain_droop_launches | Launches behind each of the two delays |
| cell_stretch_pct | 100 (chain_droop_delay / chain_delay - 1) |
| settled_to_cell_ratio | settled_stretch_pct / cell_stretch_pct, left out with a note when the chain does not slow |
| release_short_pct | As short_pct, over the periods that start at or after T1 (only with --release) |

A droop of 40 ns or less has no settled window and fails. The chain delay is taken from chain1
to chain11 at half the supply of each instant, for rising and falling launches apart, and the
two means are averaged. A launch whose arrival is missing or over 1 ns late fails the tool.

## powerup_figures

`powerup_figures REFERENCE FROM TO [NAME FILE FROM TO]... [--worst FIGURE PREFIX]...` reads
`v(clk_out)` by name from the power-up bench's files and measures each in its own window. The
reference is a clean start of the same band at the same code, and every case is held to it.
Every clk_out edge is read at the middle of the reference's swing in its window, so a case whose
clk_out sits at one level has no edges. A file that does not cover its window fails the tool.

A case runs when it has at least 4 rising edges in its window and no stretch of the window
without a rising edge longer than two reference periods, counted from the window's start to the
first edge, between edges and from the last edge to the window's end. A case that does not run
reads an error of 100 %, with a line saying why, so a ring that stops or stalls in the window
never passes on the mean of the edges it gave. The reference must run by the same test, or the
tool fails.

| Figure | Definition |
|---|---|
| reference_mhz | Frequency of the reference in its window |
| reference_edges | Rising edges of the reference in its window |
| NAME_edges | Rising edges of case NAME in its window |
| NAME_mhz | Frequency of case NAME, printed only when it runs |
| NAME_error_pct | 100 abs(f / f_reference - 1) when case NAME runs, else 100 |
| FIGURE | Largest NAME_error_pct over the cases whose names begin with PREFIX (at least one) |

## jitter_figures

`jitter_figures` has three commands for the jitter estimate (note on the jitter estimate).

- `isf REFERENCE KICKED COLUMN KICKS CHARGE` reads the kick times (one a line, the last one the
  end of the last kick's settling) and prints one row a kick, its phase after the reference run's
  last rising edge of COLUMN and its shift per charge in s/C. The shift is the change in the mean
  offset of the kicked run's rising edges from the reference's over the two edges before the kick
  and the two before the next one. An edge with no partner within a quarter period, a window
  with fewer than two edges or a run that ends early fails the tool.
- `snapshots REFERENCE COLUMN COUNT BEFORE` prints every column of the reference run at COUNT
  even instants of the last full cycle of COLUMN before BEFORE.
- `combine SETUP [PLOT]` reads the sensitivities, each device's thermal and flicker noise from
  ngspice's ASCII noise files at the bias points and the DAC's noise on vg, and prints the
  figures below, with a line for each node and source group. PLOT gets the phase noise of every
  group from 10 kHz to 1 GHz.

| Figure | Definition |
|---|---|
| jitter_ps | Random period jitter, rms, from all the sources below |
| jitter_white_ps, jitter_flicker_ps, jitter_vg_ps | Its thermal, device flicker and DAC parts |
| phase_noise_1mhz_dbc | Phase noise of the free-running ring at 1 MHz |
| isf_half_charge_gap_pct | Rms gap between the full- and half-charge sensitivities of one node against the full one's rms |

A noise file that is not a spectral plot, or whose count of values does not match its variables
and points, a device that no file names, a node without a sensitivity and a DAC spectrum that
does not reach from the lower limit to f0 fail the tool.

## Tests

`make meas-test` builds and runs every test under `meas/tests/`, and fails if any check fails.
Most waveforms are generated as exact trapezoid waves with known edge times. Three hand-written
files in `tests/cases/` hold a short ngspice-style waveform, a garbled copy and a copy cut off
mid-row, and five more (`powerup_*.txt`) hold a 1 GHz clk_out, one 1 % slow, one that stops after
6 ns, one with a single edge and one that ends early. The tests cover these cases:

- Edge times, periods, duty cycle and frequency against known values, tight enough that a
  factor of 2 or a falling edge taken for a rising one fails.
- The worst or best value picked in both orders (f_min and f_max over the bands, the narrowest
  pulse of a band change, the shortest period after a droop, the shortest and longest period in
  freq, the worst of a group of power-up cases).
- Signs, with a negative gain, a negative drop and a supply current of the wrong sign, and a
  power-up case as far fast as another is slow.
- The boundaries of 10 edges in ring_figures and 66 edges in counter_figures, and of 4 edges and
  a gap of two reference periods in powerup_figures.
- jitter_figures on kicks of known shift, at full and half charge, and on white, flicker and DAC
  noise whose period jitter and phase noise have closed forms.
- A missing, a garbled and a truncated input for every tool, each of which must fail with no
  figure printed. The empty file and the other malformed headers and rows are tested on the
  reader alone.

## Not measured yet

- agree_pct, the gap between the continuous phase of the transistor run and of the model, is not
  in loop_figures yet, because the model does not exist yet. The phase function it will use is in
  the library and tested.
- Random jitter is not measured from any waveform. jitter_figures estimates it from the ring's
  impulse sensitivity and device noise.
