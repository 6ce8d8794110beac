# Shortest locked cycle over 0.5 %

## What failed

The model row locked_short_cycle (our own, at most 0.5 %) is the shortest of 1,000 locked cycles
against their mean, worst of N = 8 to 16. Runs lead_model_* gave 0.731 % at tt, 0.517 % at ss_hot
and 0.740 % at ff_cold (lead_model_*), and the final runs of this branch give 0.735, 0.519 and
0.775 % (model_final_*). The target is 0.5 % at every corner.

## Cause

A code step is 0.3 to 0.45 % at the lock codes, so the row allows the ring to run at most about
one step faster than its mean. Two things take it further:

- One count of e moves the code by Kp = 0.0388 / K codes, which is 0.0388 / N of frequency: 0.49 %
  at N = 8 and 0.24 % at N = 16. Add the code's rounding and a cycle at e = 1 can run 0.7 % fast.
- After the gear change the integrator can sit a code or more from the mean code. At ss_hot and
  N = 10 it entered the narrow gear at 132.8 against 131.7, e stayed at +1 for 20 cycles while the
  integrator came down at 0.024 codes a cycle, and e = 2 then dropped the code by 2.6 codes.

At ss_hot, N = 10 (lock code 131.7) visited codes 130 to 133, and code 130 gave the 0.517 %
(scratch trace on the tables of model_base_ss_hot, not kept). A cycle-level model in Python with
the same gains, latency and quantizers (not kept) gave the same code histogram at that point.

## Attempts

Each was an RTL change in `rtl/pi.sv` or `rtl/lockdet.sv`, run on the tables of model_base_ss_hot
(and of model_base_tt and model_base_ff_cold where named). None was kept.

| Attempt | Change | lock_short_pct | Side effects |
|---|---|---|---|
| 1 | Narrow gear, abs(e) of 1 or less: code held to floor(I) and floor(I) + 1 | 0.825 % at ss_hot | bw_narrow_mhz 0.313, freeze fired at N = 8 from 0.2 to 0.6 MHz |
| 2 | As 1, the fast side only (code at least floor(I)) | 0.825 % | bw_narrow_mhz 0.330 |
| 3 | As 1, at every e in the narrow gear | 0.623 % | relock 99 (never settles), step_error_pct 2.89, 3 of 6 ramps lose lock |
| 4 | As 1, abs(e) of 2 or less | 0.629 % | bw_narrow_mhz 0.156, relock 99 |
| 5 | As 1, and the gear change only at e = 0 | 0.825, 0.741 and 0.743 % at ss_hot, tt, ff_cold | relock 99, 2.96 and 2.60 us |

The clamp removes the proportional kick that the loop needs when the integrator is off, so e
reaches 2 more often and the full kick of 2 Kp comes back. In the Python model a dead band of half
a count on the proportional path brought the worst of 360 cases (N = 8 to 16, 0.3 and 0.45 % a
code, K off by 10 %, the integrator started up to 1.2 codes off) from 0.877 to 0.747 %, still
over the row.

## Status

Open. The clean-clone CI run of 66ad380 (model) gives 0.538, 0.717 and 0.658 % at tt, ss_hot and
ff_cold, with the wide gear's narrow Kp in lock, against 0.735, 0.519 and 0.775 % in the final
runs of this note's attempts. The clean-clone CI run of 9053cab (model), whose dco has slices C
and D of the header on high-Vt pfets, gives 0.542, 0.715 and 0.658 %. Analysis and the
five recorded attempts show that the narrow gear as specified (0.5 MHz, 60 degrees, one-count
resolution of e) cannot hold every locked cycle within 0.5 % at N = 8, where one count of e alone
is 0.49 %. Meeting the row needs a finer phase measure than one ring edge, for example counting
both edges of the ring.
