# Lock flag set during pull-in, and the band change that never settles

## What failed

At ss_hot the model's case of a ratio change that needs another band (11 to 12, band 1 to
band 2) never came within 0.5 % in 500 cycles (`band_change_relock_us = 99`, model, tables of
run build/signoff/model_base_ss_hot). Band 1 tops out at 596.6 MHz there, under the 600 MHz of
N = 12. The relock row missed at the same corner (2.34 us against 1.5, one case of 28).

## Cause

The feed-forward extrapolated past the DAC search's last point with K, which is taken at the old
lock point, and put the code at 34 (585 MHz), because the tuning curve flattens near code 0.
The loop then pulled in, and the lock flag set after 7 qualified cycles (|e| at most 2 and each
count within one of N), although the ring was still 1.6 % slow. With lock set the freeze was
armed, the steady deficit raised e by 3 within the window, and the freeze restored code 34.
This repeated about twenty times until FREEZE_MAX disarmed the freeze, and only then did the
code reach its floor and stay there until e passed 8, which restarts the band search. A
per-cycle trace of the model (code, state, lock) showed the loop (hand run of the model's case,
not committed).

The lock qualifier passes a steady error of up to one count a cycle, 6 to 12 % of N. The
relock miss at ss_hot had the same start: the flag set while the pull-in was still under way,
and the freeze then undid part of it.

## Attempts

Both were tried on the logic as it stood at 24ee8c8 and judged with the model's cases on the
tables of runs model_base_tt, model_base_ss_hot and model_base_ff_cold, the logic tests and the
logic bench. Neither was kept.

1. Lock after a ratio change also needs the 16-cycle count back at 16 N +/- 1 with |e| at most 1
   (the test that arms the freeze again after a timeout). relock went from 2.34 to 1.34 us at
   ss_hot (1.36 to 1.34 at tt, 1.12 to 1.36 at ff_cold), and the band change at ss_hot settled
   in 7.76 us instead of never. Every other model figure was unchanged and the logic tests
   passed, but the logic bench failed two cases: the changes from 11 and from 12 to 14 took
   2.00 and 1.68 us to a held lock against its 1.5 us, because the flag now comes at least 16
   cycles after the pull-in. Applied to every start instead of only after a ratio change, the
   same rule made the loop test lock in 40 to 46 cycles with K written 0.58 times low, against
   the 40 of lock_cycles.
2. Lock as before, but the freeze armed after a ratio change only once the count had settled.
   The band change at ss_hot settled in 6.58 us, but relock stayed at 2.34 us, and droops that
   start just after the lock flag that follows a ratio change went unfrozen, so the early-droop
   case's shortest cycle rose from 1.15, 1.54 and 0.73 % to 15.6, 13.5 and 13.4 %.

The band change at ss_hot stays a listed miss of the model's case 4, and the relock row stays
pending. A quicker pinned rule (the code at the floor with e above 2 for 16 cycles) was not
tried, because a pull-in toward a lock code near the floor passes through the same state and
would start a needless search.
