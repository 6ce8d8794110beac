Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and
the plan. They worked concrete cases through it by hand and with small cycle-level loop models,
and reported only faults they could show. The fixes below are part of the architecture we build
to. A second reading of the plan added case S1. Each row names the test or run that covers it, or
the later work that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A droop makes the count short, so e = sum(N - count) rises, and a trigger on e falling
       never fires. With the sign mended, a trigger of 3 counts in 4 cycles needs a 4.7 % drop at
       N = 16, and a 3 % droop held 20 cycles leaves cycles 2 to 3 % short at release.
     - serious
     - Freeze when e rises by 3 or more within 8 cycles (scaled by 16 / N), restore the
       integrator and code saved before that window, drop the proportional term, clear e.
     - Logic freeze test (droops of 2.5 to 8 % fire the freeze and restore the code, 2,000
       cycles of dither do not); droop bench on transistors. A 100-cycle droop outlasts the
       default FREEZE_MAX of 64 and is then taken as a new supply level (S1), so it stays a
       listed miss of the logic test and passes with FREEZE_MAX at 128. On transistors the
       freeze fires on the first short count and holds the code through a 24-cycle droop at
       every corner, but cycles after the release are up to 2.6 % short from a dip of vg
       (droop bench, pending). The model sweep comes with the model (pending).
   * - R2
     - After a ratio change from 9 to 8, two counts from windows that closed before the write
       read 9 against N = 8, the wide gear slows the ring 3 % and relock takes 2.5 us.
     - serious
     - Drop counts from windows that closed before the change, restart the lock qualifier,
       feed the code forward from the DAC search's points, hold the wide gear 24 cycles.
     - A ratio write takes the loop through the count discard in the logic. The feed-forward and
       the model's relock sweep are not built yet (pending).
   * - R3
     - In the loop run (N = 16, 1 % slow, 3 counts behind) a 40 degree wide gear overshoots, lock
       comes mid-transient and the gear change hands the excess to the narrow integrator, so the
       error over cycles 25 to 40 is 0.51 to 0.75 %. Warm start had no K.
     - serious
     - Wide gear of about 2 MHz with 55 to 60 degrees, narrow gear no sooner than 24 cycles after
       the lock flag and only with the 16-cycle count at 16 N +/- 1 and abs(e) of 1 or less, K
       loaded by the warm start.
     - Logic loop-run test with K off by 0.58 to 1.73 times; loop bench on transistors at
       every corner (lock in 22 to 27 cycles, 0.033 to 0.070 % over cycles 25 to 40).
   * - R4
     - g[4] rises every 32 ring edges, exactly 2 reference periods at N = 16, so a reference
       toggle sampled on g[4] never changes and lor is set in a healthy lock.
     - serious
     - A 3-bit Gray count of reference edges sampled on g[4] through two flops, with an
       asynchronous reset.
     - refmon is not built yet (pending).
   * - R5
     - After a 1 us reference gap the first count covers 800 edges and reads 0 modulo 32, so e
       jumps by 16 and relock drives the ring 9.5 to 12 % fast. Leaving hold or stopped does the
       same.
     - serious
     - On the reference's return and on leaving hold or stopped, discard two retimed counts,
       clear e and enter ACQUIRE.
     - Warm-start logic test (two counts discarded). Reference gaps come with refmon and the
       model (pending).
   * - R6
     - A beta-multiplier current goes as 1 / (mu R^2), so I R_g puts vg(255) above vdd at ss_hot
       and near 0.8 V at ff_cold.
     - serious
     - DAC reference current V_ref / R_ref with R_ref of the same poly as R_g and V_ref from a
       low-TC point of the multiplier.
     - DAC bench at the three corners (vg_full_v, dnl_min_lsb); ring bench band ends. The
       crossings are pending.
   * - R7
     - A band change while running can load 000 from a two-bit change, so the ring never
       restarts, and leaving 3 stages at ff_cold makes a 130 ps runt.
     - major
     - Every band change passes through stopped, the keeper holds stage 1, the start pulse sets
       the new band's flop asynchronously, two counts are discarded.
     - Ring bench band changes at codes 0 and 255 at every corner, as the rows
       band_change_restart (all 12 restart at every corner) and band_change_pulse (28.9 % at
       tt and 35.1 % at ff_cold against 40 %, pending); warm-start logic test (stop before the
       one-hot and the start pulse).
   * - R8
     - The loop run's e peaks near 4 counts, so one count of quantisation is 25 % of the peak
       against the 20 % row.
     - major
     - Compare continuous phase, with ring edges interpolated at each reference edge, and start
       the model at the deck's fractional phase.
     - The continuous phase is in the measurement library with its tests. agree_pct comes with
       the model (pending).
   * - R9
     - Two 16-cycle counts 8 codes apart measure K to 0.65 of its value at N = 8, so the narrow
       bandwidth reaches 0.77 MHz.
     - major
     - Two 64-cycle counts 32 codes apart.
     - The GAIN search is part of the cold start (pending). The benches' warm start loads K from
       their own ring measurement.
   * - S1
     - Locked at N = 16 in the narrow gear, the supply steps down 90 mV and stays. The freeze
       times out after FREEZE_MAX cycles with e cleared, is still armed, and fires again four
       cycles later, so the clock stays about 5 % slow with the lock flag set.
     - serious
     - After a timeout the freeze is disarmed, and the loop keeps its corrections until the
       count is back at N and lock has requalified.
     - Logic freeze test with a lasting 5 % step, kept as the rows lasting_step_error and
       lasting_step_recovery of the project's configuration. Without the disarm the same case
       ends 5.1 % slow with the lock flag set. A lasting 90 mV step in the model's cases comes
       with the model (pending).
