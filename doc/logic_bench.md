# Logic bench

The logic bench runs the RTL inside the loop model and checks the sequencer, the loop and the
flags case by case. The model (`model/aclk_model.hpp`) Verilates `aclk_logic`, drives it from a
reference with gaps, a supply with steps and a ring built from measured tables, and gives each
case its register port and the ring's edges. The bench is `build/bin/logic_bench`, built from
`model/tools/logic_bench.cpp`, and `bench/logic_bench.sh` runs it as the `logic` bench of
`signoff/aclk.toml`:

    signoff sim signoff/aclk.toml logic --out build/signoff/logic

It prints one line per check (name, `pass` or `miss`, the figure checked), then `checks = N`
and `failures = N`, the figure of the logic_bench row (at most 0, judged at tt only because
the RTL has no process corner). A miss is counted and stays in the list. A ring description
that is missing or garbled, or an exception from the model, stops the bench with status 1 and
no count.

## Rings

Each ring is typed in under `tests/cases/logic_rings/` from named runs, one file a corner. The
bench turns it into the model's tables.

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

| Case | Ring | Checks |
|---|---|---|
| cold_nN | all three, N = 8, 12, 16 | Lock flag within 15 us of reset release, with the time printed. The 64 cycles after the first 32 locked cycles hold 64 N +/- 4 ring edges with lock held |
| cal_fail_n16 | typical scaled by 0.4 (no band reaches 800 MHz) | cal_fail set, code 0 held in band 2 over the last 100 of 1000 cycles, lock low |
| cal_fail_n8 | typical scaled by 2 (every band above 400 MHz) | cal_fail set, code 255 held in band 0, lock low |
| ratio_A_B | typical, all 72 ordered pairs of 8 to 16 in one walk from a cold start at 8 | Relock at B within 1.5 us of the write (the relock row) when the band in use runs at B N x 50 MHz somewhere between codes 255 and 0, within 10 us (the cold-lock row) when it does not and a new band is needed. The relock must then last 400 cycles more, with 416 B +/- 4 ring edges over them, so that a loop pinned at an end code a little off N is not taken for a lock |
| ratio_16_8, ratio_9_8 and back (fast) | fast, from cold starts at 16 and 9 | As above. The band taken at N = 16 runs at 445.3 MHz at code 255, so N = 8 needs a new band |
| bad_ratio_V | typical, V = 0, 7, 17, 31 | bad_ratio set, RATIO reads the old ratio, lock held |
| refloss_nN | typical, N = 8, 12, 16 | lor clear over 10,000 locked cycles. lor set after a gap of 8 reference periods and after one of 50. Relock within 1.5 us of the return from the 50-period gap. No ring period from the gap to 32 cycles after the relock shorter than 0.99 of the locked mean |
| modes_n12 | typical | Hold: code unchanged and lock low over 40 cycles. Stopped: no ring edge over 40 cycles, sel_req 000, code held, lock low. Relock within 1.5 us after each exit |
| alias_code0_n16 | fast | Warm start in band 2 at code 0. No 100 cycles in a row at code 0 with the ring off N, and a relock at N within 30 us |
| alias_edge_n12 | fast | The same from the slowest code that runs above the alias |
| early_write_n8 | typical | ID reads a version within 3 reads of the first edge after reset, a RATIO written right after it reads back, and a warm start then locks at N = 8 |
| freeze_3pct_n16, freeze_90mv_n16 | typical | A droop of 3 % of frequency, and one of 90 mV, held 24 cycles in the narrow gear: the freeze is seen, lock is held to 60 cycles after the release and the code in the freeze is within 1 LSB of the code before the droop |

lor is read from the sticky STATUS bit after the reference returns, because the
reference-domain registers have no clock during a gap. For the record, the bench also finds the
shortest gap that sets lor by trying gaps of 1 to 24 periods.

## Limits of the bench

- The model has ring edges and no levels, so the stopped case cannot show clk_out low. It checks
  that no ring edge comes while stopped and that the select flops are clear.
- The ring's period follows the code through the tables and the DAC's RC only. The bench has
  no jitter and no mismatch.
- The +/- 90 mV curves are derived as described above, not measured, and the droop gain of the
  slow and fast rings is the one measured at tt.

## Results

The clean-clone CI run of 9053cab ran the bench on the RTL and the model of that commit with the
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
