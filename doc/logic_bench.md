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

| Ring | Corner | Band 3 at code 0 (MHz) | Band 7 at code 255 (MHz) | Sources |
|---|---|---|---|---|
| typical | tt | 1705.3 | 231.0 | ring sweep of build/signoff/lbench_ring_tt, DAC build/signoff/lbench_dac_tt, droop bench at tt |
| slow | ss_hot | 1286.0 | 239.8 | ring sweep of build/signoff/lbench_ring_ss_hot, lead_dac_ss_hot, droop bench at ss_hot |
| fast | ff_cold | 2238.5 | 321.9 | ring sweep of build/signoff/lbench_ring_ff_cold, lead_dac_ff_cold, droop bench at ff_cold |

All of them are the first-cut DCO's schematic. The fast ring reaches above the counter's alias
(31 counts a reference cycle, 1.55 GHz) at its fastest codes, which the alias cases need.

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
| ratio_16_8, ratio_9_8 and back (fast) | fast, from cold starts at 16 and 9 | As above. The fast ring's 3-stage band runs at 400.9 MHz at code 255, so N = 8 needs a new band |
| bad_ratio_V | typical, V = 0, 7, 17, 31 | bad_ratio set, RATIO reads the old ratio, lock held |
| refloss_nN | typical, N = 8, 12, 16 | lor clear over 10,000 locked cycles. lor set after a gap of 8 reference periods and after one of 50. Relock within 1.5 us of the return from the 50-period gap. No ring period from the gap to 32 cycles after the relock shorter than 0.99 of the locked mean |
| modes_n12 | typical | Hold: code unchanged and lock low over 40 cycles. Stopped: no ring edge over 40 cycles, sel_req 000, code held, lock low. Relock within 1.5 us after each exit |
| alias_code0_n16 | fast | Warm start in band 2 at code 0. No 100 cycles in a row at code 0 with the ring off N, and a relock at N within 30 us |
| alias_above_n12 | fast | The same from the code nearest 1.65 GHz |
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
- The rings are the first-cut DCO's. The +/- 90 mV curves are derived as described above, not
  measured.

## Results

Run `signoff sim signoff/aclk.toml logic --out build/signoff/lbench_logic_3` on the RTL and the
model of main at commit ecbeb63 with the three rings above (model, typed-in rings): 136 checks,
27 misses, `failures = 27`. The bench took 9 s of CPU.

Every cold start locks, 5.27 to 5.71 us after reset release, and holds its count. Both
unreachable targets set cal_fail and hold the nearest end code. The bad ratio writes, the
reference loss and return, hold and stopped, both alias starts, the early write and both
droops pass. lor is set after gaps of 8 periods, and the shortest gap that sets it is 6, 4
and 3 periods at N = 8, 12 and 16.

The misses are all ratio changes.

- 24 changes on the typical ring to N = 14, 15 and 16 relock in 2.5 to 4.5 us against 1.5 us.
  The cold start at N = 8 keeps no coarse search point below code 255, because its first DAC
  trial at code 223 already counts above 8 N, so the feed-forward extrapolates with the K of
  the gain search. That K was measured near code 240 (GAIN 173, 0.169 counts an LSB), while the
  ring's K near code 210 is about 0.236. In a trace of 8 to 14 the fed code was 205 (15.15 counts
  a cycle on this ring) and the loop settled at 210 within 10 cycles with the count at 14, but
  the lock flag came about 120 cycles later, while the wide gear paid back the phase collected
  in the first cycles.
- 16 to 8 and 9 to 8 on the fast ring relock in 13.0 and 14.3 us against 10 us. The 3-stage band
  runs only 0.2 % fast at code 255 (400.9 MHz), which an 8-cycle search count cannot show, so
  the feed-forward keeps the band. In a trace of 16 to 8 the loop sat at code 255 with the
  lock flag, in the narrow gear, for about 430 cycles (8.6 us) until the pinned-code rule started
  a new search, which then locked in band 1.
- 8 to 16 on the fast ring relocks in 1.58 us against 1.5 us, after the new search in band 1. We
  have not traced it.
