# Logic bench

The logic bench runs the RTL inside the loop model and checks the sequencer, the loop and the
flags case by case. The model (`model/aclk_model.hpp`) Verilates `aclk_logic`, drives it from a
reference with gaps, a supply with steps and a ring built from measured tables, and gives each
case its register port and the ring's edges. The bench is `build/bin/logic_bench`, built from
`model/tools/logic_bench.cpp`.

The model bench runs it at every corner, right after its own cases, on the tables that its
block runs measured in the same run:

    build/bin/logic_bench tables TABLES CORNER

The case lines go to `$SIGNOFF_DIR/logic_bench.log` and to stderr, and the model bench prints
`logic_checks = N` and `logic_failures = N`. The second is the figure of the logic_bench row
(at most 0 at every corner). A miss is counted and stays in the list. Garbled tables, or an
exception from the model, stop the bench with status 1 and no count, and the model bench then
prints no `logic_failures` and exits non-zero after its other figures.

The rings typed in from earlier runs stay as a quick test of `make test`:

    bench/logic_bench.sh [WORK]        # logic_bench rings tests/cases/logic_rings

It prints every line and then the misses, and fails only when the bench stops before its
count. No row reads it.

A run can also name checks that must pass, by the start of their names:

    build/bin/logic_bench rings tests/cases/logic_rings --require freeze_ --require cold_

Every case still runs and every line is printed. After the count the bench prints, for each
prefix, how many checks start with it and how many of those missed. It exits 1 when one of them
missed or when no check starts with a prefix, and 2 for a `--require` with no prefix. Without
the option a miss never changes the exit status. The logic fault of the configuration runs the
bench this way (note on the planted faults).

## Measured tables

In the model bench the ring is the corner's tables as the model uses them (note on the model,
section Tables). They hold the tuning of every band at vdd and at vdd +/- 90 mV, finely near the
lock points, the DAC's transfer at the three supplies, the DAC filter's time constant and the
ring's lag behind a supply step. The bench takes the ring's slow-down for 90 mV, which sizes its
3 % droop, from the tables at the code that runs at 800 MHz. The check names end in the corner's
name (cold_n8.tt.lock).

## Typed-in rings

Each ring of the quick test is typed in under `tests/cases/logic_rings/` from named runs, one
file a corner. The bench turns it into the model's tables.

| Key | Contents |
|---|---|
| corner | Corner name |
| run | Where the figures come from, one line a source, at least one |
| vdd | Supply of the corner (V) |
| vg_code0, vg_code255 | DAC output at codes 0 and 255 (V). The transfer is the straight line between them |
| filter_tau_ns | DAC RC filter time constant |
| rail_tau_ns | Lag of the ring behind a supply step |
| droop_90mv_pct | Slow-down of the ring for a 90 mV droop |
| codes | Codes of the sweep, rising from 0 to 255 |
| band7, band5, band3 | Ring frequency at each code (MHz), for bands 0, 1 and 2 |

Every key is required once, numbers must parse in full, frequencies must be positive and each
band needs one frequency per code.

The model's tables hold the tuning curves at vdd and at vdd +/- 90 mV. The curves at +/- 90 mV
are the nominal curve scaled by droop_90mv_pct, the same at every code, because the ring bench
runs at one supply only. The DAC is ratiometric, so one transfer serves all three supplies. Its
INL is within 0.5 LSB of the straight line at every corner (DAC bench). No ring time constant has
been measured, so the rings take 0 and follow the supply at once.

The rings are those of the DCO with slices C and D of the header on high-Vt pfets (2 / 0.3 um),
from the ring bench runs on the schematic build/signoff/dco3_ring_tt, dco3_ring_ss_hot and
dco3_ring_ff_cold (cells of commit 61c0d6e, quoted in the note on the DCO
crossings, section "Attempt 3 in the closed loop"). The cell is on main since commit 61c0d6e, and
the ring bench of the clean-clone CI run of 9053cab gives every frequency and vg of the three
rings to the digits typed in. Each run also gives vg at codes 0 and 255. The
filter time constant is the DAC bench's at the corner (lead_dac_*, quoted in the DAC and bias
note). The droop gain is the 14.0 % averaged over a 90 mV droop in the hand run at tt
(build/hand/rel_tt_187.sp, an earlier cell). No droop was run by hand at ss_hot or ff_cold, so
those rings take the same figure.

| Ring | Corner | Band 3 at code 0 (MHz) | Band 3 at code 255 (MHz) | Band 7 at code 255 (MHz) |
|---|---|---|---|---|
| typical | tt | 1408.6 | 607.9 | 217.3 |
| slow | ss_hot | 1354.8 | 504.7 | 192.3 |
| fast | ff_cold | 1687.1 | 770.1 | 263.5 |

The fast ring reaches above the counter's alias (31 counts a reference cycle, 1.55 GHz) from
code 0 to code 28 of the 3-stage band, which the alias cases need. The alias start at code 0
began at 1687 MHz and locked in band 1 after 6.58 us, and the one at code 28 began at 1554 MHz
and locked after 6.14 us (run dco3_logic).

With these rings, `signoff sim signoff/aclk.toml logic --out build/signoff/dco3_logic` gave 136
checks and one miss, refloss_n8.typical.shortest_50 (shortest cycle 0.9838 of the locked mean
against 0.99). The same miss, with the same figure, comes from rings typed in the same way from
the clean-clone CI run of 6e27024 (the cell without the change, run build/signoff/ctl_logic on
a detached checkout of 6e27024). The rings used before, from runs dco_top4_* of the dco of commit
79d3904, passed every check (clean-clone CI run of 6e27024). The miss thus comes with the cell of
6e27024, whose bands 5 and 7 run 0.1 to 0.3 MHz slower than in the dco_top4 runs, and not with the
header change, which leaves those bands within 0.05 %. The case locks at code 111 of the 7-stage
band against 112 with the earlier rings. The control rings were not committed.

Before that, the rings were typed in from runs dco_top4_* (dco of commit 79d3904, the outbuf, dac
and bias of commit 5c80c17) and gave 136 checks and no miss. An intermediate set of rings from
the same cell before its keeper was shortened (runs dco_top2_*) gave two misses, relock from
N = 12 to 14 on the typical ring (5.38 us) and the shortest cycle after a reference loss at N = 8
(0.9841 of the locked mean).

Earlier runs of the bench used the first-cut DCO's sweeps (build/signoff/lbench_ring_tt,
lbench_ring_ss_hot and lbench_ring_ff_cold, each stopped in its band changes after the sweep).
Those descriptions are in the history of `tests/cases/logic_rings/`.

## Host

The bench's host waits for ID to read a version after reset and then writes RATIO. A warm
start writes RATIO, BAND, CODE and GAIN and then CTRL with the warm-start bit. Its presets come
from the ring's tables: the band is the one the sequencer's rule picks (the fastest band whose
code 255 runs at 0.9 of the target or below), the code is the one nearest the target and GAIN
is round(1024 K) with K from a chord of 8 codes around it.

A relock is the first cycle of 16 in a row that all have the lock flag and together hold
16 N +/- 2 ring edges, and its time is taken from the edge that writes the register. Ring edges
are counted from the model's ring, not from the logic's counter.

## Cases

Every case runs on each ring: the corner's tables in the model bench, and each of the three
typed-in rings in the quick test. Scaled copies of the ring serve the cases that need a ring
it does not have.

| Case | Ring | Checks |
|---|---|---|
| cold_nN | N = 8, 12, 16 | Lock flag within 15 us of reset release, with the time printed. The 64 cycles after the first 32 locked cycles hold 64 N +/- 4 ring edges with lock held |
| gain_droop_first_nN, gain_droop_second_nN | N = 8, 16 | A cold start with the ring 10 % slow over exactly the 64 windows of GAIN's first or second count. GAIN within 0.58 to 1.73 times that of the same cold start without the droop (the K error the loop was designed for), or cal_fail set. Without cal_fail, the 64 cycles after the first 32 locked cycles hold 64 N +/- 4 ring edges, with lock held and no cycle under 0.99 of their mean. With cal_fail, lock low |
| cal_fail_n16 | scaled so that band 2 at code 0 runs at 560 MHz (no band reaches 800 MHz) | cal_fail set, code 0 held in band 2 over the last 100 of 1000 cycles, lock low |
| cal_fail_n8 | scaled so that band 0 at code 255 runs at 440 MHz (every band above 400 MHz) | cal_fail set, code 255 held in band 0, lock low |
| ratio_A_B | all 72 ordered pairs of 8 to 16 in one walk from a cold start at 8 | Relock at B within 1.5 us of the write (the relock row) when the band in use runs at B N x 50 MHz somewhere between codes 255 and 0, within 10 us (the cold-lock row) when it does not and a new band is needed. The relock must then last 400 cycles more, with 416 B +/- 4 ring edges over them, so that a loop pinned at an end code a little off N is not taken for a lock |
| across_ratio_16_8, across_ratio_9_8 and back | from cold starts at 16 and 9 | As above. A check ratio_across fails when the band taken at N = 16 also reaches N = 8 |
| bad_ratio_V | V = 0, 7, 17, 31 | bad_ratio set, RATIO reads the old ratio, lock held |
| refloss_nN | N = 8, 12, 16 | lor clear over 10,000 locked cycles. lor set after a gap of 8 reference periods and after one of 50. Relock within 1.5 us of the return from the 50-period gap. No ring period from the gap to 32 cycles after the relock shorter than 0.99 of the locked mean |
| short_gap_nN_K | N = 8, 12, 13, 16, K = 1 to 4 missing reference edges | Relock within 1.5 us of the return. droop clear. Code within 2 of its value before the gap from the return to 32 cycles after the relock. Every ring period from the gap on within 1 % of the mean of the 32 locked cycles before it |
| modes_n12 | | Hold: code unchanged and lock low over 40 cycles. Stopped: no ring edge over 40 cycles, sel_req 000, code held, lock low. Relock within 1.5 us after each exit |
| hold_ratio_12_B, stopped_ratio_12_B | B = 11, 10 | Locked at 12, hold or stopped, RATIO written to B, then run. Relock at B as in ratio_A_B, timed from the write that sets the mode back to run |
| alias_code0_n16 | band 2 above the alias at code 0, or else a copy scaled so that it runs at 1.09 times the alias there | Warm start in band 2 at code 0. No 100 cycles in a row at code 0 with the ring off N, and a relock at N within 30 us |
| alias_edge_n12 | as alias_code0_n16 | The same from the slowest code that runs above the alias |
| early_write_n8 | | ID reads a version within 3 reads of the first edge after reset, a RATIO written right after it reads back, and a warm start then locks at N = 8 |
| freeze_3pct_n16, freeze_90mv_n16 | | A supply droop that slows the ring by 3 %, and one of 90 mV, held 24 cycles in the narrow gear: the freeze is seen, lock is held to 60 cycles after the release and the code in the freeze is within 1 LSB of the code before the droop |

lor is read from the sticky STATUS bit after the reference returns, because the
reference-domain registers have no clock during a gap. For the record, the bench also finds the
shortest gap that sets lor by trying gaps of 1 to 24 periods.

## Limits of the bench

- The model has ring edges and no levels, so the stopped case cannot show clk_out low. It checks
  that no ring edge comes while stopped and that the select flops are clear.
- The ring's period follows the code through the tables and the DAC's RC only. The bench has
  no jitter and no mismatch.
- On the typed-in rings the +/- 90 mV curves are derived as described above, not measured, and
  the droop gain of the slow and fast rings is the one measured at tt. The measured tables have
  neither limit.

## Results

The model bench ran the logic bench on the RTL of commit 58bbea0 at each corner, on the tables
that it had measured in the same run on the schematic (runs build/signoff/logic_model_walk_tt,
_ss_hot and _ff_cold, model). This RTL holds the walk after a ratio feed or a reference loss in
lock, which holds the lock flag off until the count is back at N, and the pause relief, which
answers the first count of e' after such a loss with the narrow Kp (logic note, sections Ratio
change and Loss of reference). Each run printed 200 checks and `logic_failures = 0`. The RTL of
commit 2f33158, whose pi forms the integral product once, printed the same lines and the same
model figures (runs build/signoff/logic_model_relief_tt, _ss_hot and _ff_cold, model), with
4.7, 5.3 and 4.7 s of CPU for the logic bench and 332.2, 353.2 and 339.5 s for the model bench.

| Corner | logic_failures | CPU of the logic bench (s) | CPU of the model bench (s) |
|---|---|---|---|
| tt | 0 | 4.5 | 321.9 |
| ss_hot | 0 | 4.8 | 342.0 |
| ff_cold | 0 | 4.6 | 334.9 |

- Every cold start locks, in 5.81 to 6.67 us at tt, 5.71 to 6.03 us at ss_hot and 5.97 to 6.41
  us at ff_cold, and holds its count.
- The ratio changes that keep their band relock in 0.24 to 1.02 us at tt, 0.24 to 0.50 us at
  ss_hot and 0.24 to 0.46 us at ff_cold, and those that need a new band in 5.08 to 6.00 us, 5.08
  to 8.44 us and 5.52 to 8.42 us. 11 to 14 at tt relocks in 0.56 us.
- The ratio written in hold or stopped relocks in 0.28 to 0.50 us where the band reaches the new
  ratio, and from 12 to 10 at ss_hot, which needs a new band, in 7.58 and 7.62 us.
- The droops over a gain count leave GAIN at 0.98 to 1.03 times its undisturbed value.
- Every short gap of one to four edges relocks within 0.38 us, and every 50-period gap within
  0.44 us with no cycle under 0.9919 of the locked mean (N = 8 at ss_hot).
- lor is set after gaps of 8 periods at every corner, and the shortest gap that sets it is 6, 4
  and 3 periods at N = 8, 12 and 16.

The quick test on the typed-in rings, in `make test` on the same RTL, printed 600 checks and no
miss.

### Before the walk and the pause relief

The model bench on the RTL of commits 6f6350a, 1c6c394 and 6155e03, which hold the fixes of the
design review's E4 to E6, printed 200 checks at each corner and these misses (runs
build/signoff/logic_model_after_tt, _ss_hot and _ff_cold, and logic_model_last_tt at tt, model):

| Corner | logic_failures | Misses |
|---|---|---|
| tt | 1 | ratio_11_14 (relock 4.78 us against 1.5 us) |
| ss_hot | 3 | refloss_n12.shortest_50 (0.9871 of the locked mean), short_gap_n12_4.code and .periods (code moved by 4, shortest cycle 0.9867) |
| ff_cold | 0 | none |

- 11 to 14 at tt ended in band 1 near its fast end. The fed code ran 1.4 % slow, the lock flag
  came during the pull-in and the freeze restored the fed code every 20 cycles until FREEZE_MAX
  ran out (failure note on the lock flag during the walk after a ratio feed).
- The two misses at ss_hot, the 50-period gap at N = 12 and the gap of 4 edges (60 ring edges,
  which sets lor) at N = 12, went through LOST and DISCARD, and the wide gear answered a count
  of N - 1 soon after the return (failure note on short cycles after a reference gap).

The tables gave a settled slow-down for 90 mV of 12.59, 12.46 and 11.73 % at the code that runs
at 800 MHz at tt, ss_hot and ff_cold, against the 14.0 % typed into the rings.

The same bench on the RTL of commit baf533e, before the fixes, and on the same tables (model)
gave 13, 22 and 10 misses at tt, ss_hot and ff_cold:

- the ratio writes in hold and stopped (2 to 4 a corner), as in the note on the ratio written in
  hold or stopped,
- the droops over a gain count (3 or 4 a corner), as in the note on the gain measured during a
  droop,
- the short gaps of three edges at N = 12 and two at N = 13, which fired the freeze at every
  corner, and at ss_hot the gaps of one to three edges at N = 8 and one and two at N = 12, whose
  implausible counts went through DISCARD and met the wide gear (note on short reference gaps),
- ratio_11_14 at tt and refloss_n12 and short_gap_n12_4 at ss_hot, which the fixes of E4 to E6
  left and the walk and the pause relief removed.

With the fixes of E4 to E6 the quick test on the typed-in rings, in `make test`, printed 600
checks and 5 misses: refloss_n8.typical.shortest_50 (0.9838) as before, and four checks of three
short gaps long enough to set lor (N = 16 with three and four edges on the typical ring, N = 13
with four on the fast ring), which met the wide gear after DISCARD.

## Earlier results on the typed-in rings

Before the bench moved into the model bench, it ran as a bench of its own on the three typed-in
rings, with the cold starts on every ring and the other cases on the typical ring (ratio changes
across bands also on the fast ring and the alias starts on the fast ring only). The clean-clone CI run of 9053cab ran the bench on the RTL and the model of that commit with the
three rings above (model, rings typed in from runs dco3_ring_*). It printed 136 checks and
`failures = 1`, so the logic_bench row is open. The one miss, as the run prints it:

    refloss_n8.typical.shortest_50     miss  shortest cycle 0.9838 of the locked mean from the gap to 32 cycles after relock, 0.9985 in the 64 locked cycles before

It is the same miss, with the same figure, as run dco3_logic and the control rings of the
earlier cell (section Rings). The case relocks at code 111, the code it held before the gap, in
0.28 us, and lor is set as required.

Every cold start locks, 5.71 to 6.67 us after reset release, and holds its count. Both
unreachable targets set cal_fail and hold the nearest end code. On the typical ring the 61
ratio changes that keep their band relock in 0.22 to 1.04 us, and the 11 that need a new band in
5.08 to 6.00 us. The fast ring's two band changes relock in 5.56 and 5.74 us. The bad ratio
writes, hold and stopped, both alias starts, the early write and both droops pass, and so do
the reference loss and return apart from the miss above. lor is set after gaps of 8 periods,
and the shortest gap that sets it is 6, 4 and 3 periods at N = 8, 12 and 16.

An earlier run, `signoff sim signoff/aclk.toml logic --out build/signoff/lbench_logic_4` on the
RTL and model of main at commit f339f2f with the rings of that time, gave 136 checks and
`failures = 6`, in 10 s of CPU. Those misses were six ratio changes on the typical ring, each to
a target that the band in use reached only near code 0.

- 8 to 10 relocks in 2.96 us in band 0, whose code 0 runs at 508.3 MHz against the 500 MHz target.
- 8, 9, 10, 11 and 12 to 15 relock in 3.9 to 5.1 us in band 1, whose code 0 runs at 761.6 MHz
  against the 750 MHz target. A cold start at N = 15 would take band 2.

In a trace of 12 to 15 the feed-forward set code 61, and the loop then walked the code down by
about one code every two cycles and hunted between codes 10 and 13 for a few microseconds
before the lock flag. The tuning curve is flat there. From the ring's table, K between codes 0
and 64 of band 1 is 0.014 counts an LSB, while near code 130, where the cold start at N = 12
measured GAIN, it is 0.043. We take the loop's slow gain at the top of the band to be the cause,
but did not check it further. The feed-forward keeps a band whenever the target lies anywhere in
it, while the search places the target in the slow half of a band.

The first-cut DCO's rings gave 27 misses in run build/signoff/lbench_logic_3 (main at commit
ecbeb63), all of them ratio changes. With its steep tuning near 800 MHz the changes to N = 14 to 16
from a cold start at 8 relocked in 2.5 to 4.5 us, because the K of the search was measured near
code 240, and the changes that needed a new band waited about 430 cycles at code 255 until the
pinned-code rule started a search.
