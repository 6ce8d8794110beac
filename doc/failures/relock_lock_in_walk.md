# Lock flag during the walk after a ratio feed

## What failed

The logic bench on the measured tables at tt missed ratio_11_14: the relock took 4.78 us against
the relock row's 1.5 us (model, tables of run build/signoff/logic_model_last_tt, RTL of commit
8fc2ef9). The band in use is band 1, and N = 14 lies near its fast end, where the tuning flattens.
The model's own relock row read 2.22 us at ss_hot (11 to 10 with K written 10 % low, note on the
relock with K from a flat part of band 1) on the tables of run logic_model_after_ss_hot.

The target is the relock row, 1.5 us, in the logic bench and in the model's sweep.

## Cause

We traced the case with a scratch build of the logic bench (not kept) that printed the state,
count, e, lock flag, freeze and integrator on every reference edge.

- The search at N = 8 and the later ratio changes left no point of band 1 below N = 11, so the
  feed extrapolated with the GAIN of N = 11 (48, K of 0.047 counts an LSB) and set code 84. The
  ring runs at N = 14 at code 74.4, where K is about 0.032, so the fed code ran 1.4 % slow, with
  a count of 13 every five cycles or so.
- Such a ring keeps every count within one of N and e within 2 for eight updates, so the lock
  flag came 8 updates after the feed, while the wide gear was still walking the code down.
- The flag arms the freeze. Once e had risen by 3 within the window (18 updates at N = 14), the
  freeze fired and restored the integrator of the update that set the lock flag, which was the
  fed code, and cleared e. The wide gear had moved the integrator by less than half a code since
  then, because its integral gain is small, so the loop was back where it started.
- That repeated every 20 cycles until FREEZE_MAX ran out after 255 cycles. The relock came 16
  cycles later, at 4.78 us.

Without the freeze the proportional path alone would have pulled the ring to N within about 15
cycles, with e near 3.

## Attempts

Every figure is from the model, with the RTL run by hand through `aclk_model cases` and
`build/bin/logic_bench tables` on the tables of runs logic_model_last_tt, logic_model_after_ss_hot
and logic_model_after_ff_cold.

| Attempt | Change | Logic bench misses (tt, ss_hot, ff_cold) | relock_us (tt, ss_hot, ff_cold) |
|---|---|---|---|
| Before | RTL of 8fc2ef9 | 1, 3, 0 (ratio_11_14 at 4.78 us) | 1.24, 2.22, 1.08 |
| 1 | After a feed the lock flag waits until the count has been N for eight updates in a row, or 48 updates | 0, 3, 0 | 1.28, 1.42, 1.08 |
| 2 | As 1, and the wait also ends once the 16-cycle count is at 16 N +/- 1 with abs(e') <= 2, or after 64 updates | 0, 3, 0 | 1.28, 2.22, 1.08 |
| 3 (kept) | As 2, and at the end of the wait any e left goes into the integrator (the phase drop, which before needed abs(e) above 2) | 0, 3, 0 | 1.02, 0.96, 0.78 |

The three misses at ss_hot are the reference-gap cases (note on short cycles after a reference
gap) and did not move.

- Attempt 1 fixed 11 to 14, but the ratio changes that had relocked in 0.22 us took up to 1.18
  us. The trace of 9 to 11 at tt showed why: the wide gear holds a limit cycle of one count
  either way every four to eight updates (code 148 and 152), so eight counts of N in a row came
  only from the timeout. The model's relock at tt moved within 0.5 % (worst 1.28 us, from 12 to
  11 with K 10 % low, 0.38 us before).
- Attempt 2 ended the wait on the 16-cycle count, which the limit cycle meets, and its worst
  case at ss_hot was 11 to 10 again (2.22 us). We traced 12 to 11 with K 10 % low at tt (1.28
  us). There the wait ended on eight counts of N with e = 1 and nothing was dropped, so the
  integrator sat 2.6 codes slow of the code that the proportional path held (152.1 against
  149). The narrow gear then took over from the integrator and the ring ran slow until it had
  walked the code back. The case at ss_hot was not traced.
- Attempt 3 drops whatever phase is left when the wait ends, so the narrow gear starts from the
  code that the loop held at N. 11 to 10 at ss_hot is within 0.5 % from 0.50 us on, and 12 to
  11 at tt from 0.38 us on. The worst cases are now 9 to 10 with K 10 % high at tt (1.02 us),
  9 to 8 with K 10 % low at ss_hot (0.96 us) and 8 to 9 with K 10 % high at ff_cold (0.78 us).

## Fix

After a feed the sequencer runs a walk (`walk` in `rtl/seq.sv`). It ends on the update where the
count has been N for eight updates in a row or the 16-cycle count is at 16 N +/- 1, and any e
then goes into the integrator, as the phase drop did. The lock flag waits for the end of the
walk (`lock_wait` into `rtl/lockdet.sv`). A walk that meets neither test ends after 64 updates
with e kept.

With attempt 3 the ratio changes of the logic bench that keep their band relocked in 0.24 to
0.98 us at tt, 0.24 to 0.50 us at ss_hot and 0.24 to 0.46 us at ff_cold, against 0.22 to 4.78,
0.22 to 0.28 and 0.22 to 0.28 us before. The typical relock went from 0.22 to about 0.36 us,
because the lock flag now comes 16 updates after the feed instead of 8. early_droop_short_pct
moved from 1.147 to 1.151 % at ss_hot, where four droops 0 to 20 cycles after the lock flag of a
ratio change to N = 8 now miss (1.08 to 1.15 %). At tt and ff_cold the row's figure did not move.
Every other figure of `aclk_model cases` stayed the same.

The later change for the reference gap (note on short cycles after a reference gap, attempt 10)
restarts the lock detector's error history at a phase drop. With it the model's relock at tt is
1.28 us (9 to 10 with K written 10 % high), and ss_hot and ff_cold stay at 0.96 and 0.78 us.
