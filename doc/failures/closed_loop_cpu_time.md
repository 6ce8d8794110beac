# Closed-loop runs over their CPU budget

## What failed

The CI run of the landed loop (f9c1032) took 40 minutes on 8 cores and 218 CPU-minutes, against
30 minutes and 180. Its loop transients took 18 to 21 CPU-minutes a corner and its droop
transients 24 to 30, against 15.

The target is 15 CPU-minutes for each closed-loop transient at each corner.

## Where the time went

One loop run at tt with the bench as landed (schematic, `signoff sim signoff/aclk.toml loop
--corner tt --out build/signoff/loop_tt_base`), timed from the trace and the process's CPU time
while four sessions shared the machine. It hit the bench's 40-minute limit at cycle 11, so the
rest is extrapolated at the measured rate.

| Part | Simulated | CPU | Share |
|---|---|---|---|
| 8 ring points, 40 ns each, default solver, 20 ps steps | 320 ns | 11.2 min (60 to 102 s a point) | 17 % |
| RESET and BIAS, ring stopped, 39 reference cycles | 790 ns | 18.3 min (28 s a cycle) | 27 % |
| Warm start to cycle 52, ring running | 53 cycles | 38 min at 43 s a cycle (extrapolated) | 56 % |

The same deck ran 2.8 times slower here than in the CI run, so the shares matter more than the
minutes. Two things were not expected:

- A stopped cycle costs two thirds of a running one. The step is held at the 20 ps limit
  whether the ring runs or not, and every device is evaluated at every step.
- The step in the running loop is set by the truncation error and the breakpoints, not by the
  limit. A 300 ns piece of the closed loop at a 40 ps limit took 10,898 accepted and 2,786
  rejected steps (27 ps on average).

## Fix

- KLU and device bypass (`.options klu bypass=1`). A 40 ns ring point at code 200 took 82 s
  with the default solver and 55 s with both, and its frequency moved by 0.03 %.
- A 40 ps step limit in every deck of the bench. The same ring point took 37 s and ran 0.15 %
  slower (810.7 against 809.5 MHz), with a period spread of 5.9 ps against 2.6 ps.
- Ring points of 24 ns, measured from 8 ns. The frequency from 6 to 24 ns and from 24 to 40 ns
  differ by 0.03 %.
- BIAS of 20 cycles in place of 32, because every deck starts the bias at its DC operating
  point, and a 200 MHz reference up to the warm start while the ring is stopped.
- The droop comes 20 cycles after the warm start instead of 44, because the freeze is armed
  from the lock flag in either gear.

## The loop transient at tt, second round

The sign-off run of dcd2fa7 took 15.11 CPU-minutes for the loop transient at tt and 11.94 at
ss_hot, against the 15 a corner. We aimed at 11 or less at tt on this machine, so that a slower
CI machine keeps some margin, without changing the run's 91 reference cycles.

Today's figure, measured before any change, is 15.41 CPU-minutes (schematic, run
agree_loop_tt_base, 924 s). The bench script was edited while that run was still reading it,
so the run stopped after its transient. We ran `loop_figures` on its folder by hand and got lock
at cycle 22, 24 narrow cycles, ferr16 0.137 % and 0.902 mW.

### Where the time went

A 300 ns piece of the same deck with `rusage all` (folder build/exp/a_base, not a signoff run)
spent 73 % of its analysis time loading devices and 12 % factoring. It took 3.8 Newton
iterations a time point, and 19 % of its time points were rejected. Its average step was 28 ps
against the 40 ps limit.

From that piece and the whole run, the ring-stopped part up to cycle 2 (150 ns) costs about
0.23 CPU-s a nanosecond and the running part about 0.65, so the stopped part is about 4 % of
the run. This split is an estimate from two run lengths on a shared machine. The running part,
66 reference cycles, is where the time goes, and the narrow gear rule sets the run length, so
the cost of a cycle has to come down.

The log of every closed-loop deck holds the line "Reducing trtol to 1 for xspice 'A' devices".
ngspice lowers the truncation error tolerance from 7 to 1 in any deck with XSPICE devices, and
the control variable `xtrtol` sets another value. The ring points have no XSPICE devices and
run at 7.

### Attempts

Each change ran on a 300 ns piece beside an unchanged copy, because the load of the machine
moved the CPU time of the same deck between 93 and 118 s. The ring frequency is that of
clk_out from 180 to 250 ns, where both runs hold the preset code. The tt pieces were run
without the start-up file that signoff writes (no `ngbehavior=hsa`), and the ss_hot pieces with
it.

| Change | Corner | CPU s, changed against unchanged | Accepted and rejected steps | Ring at the preset code |
|---|---|---|---|---|
| None | tt | | 10762, 2596 | 791.35 MHz |
| `save` of the four written columns only | tt | 96.3 against 92.7 | the same | the same, output equal to the last digit |
| `.options klu bypass=1` | tt | 73.8 against 102.7 | 10764, 2617 | 789.63 MHz (-0.22 %) |
| `option bypass=1` after 2 ns, by `stop` and `resume` | tt | failed with "Too many iterations without convergence" | | |
| `set xtrtol=7` | tt | stopped at 144.5 ns with "timestep too small" | | |
| `set xtrtol=2` | tt | 87.0 against 91.6 | 9144, 1448 | 790.65 MHz (-0.09 %) |
| `set xtrtol=3` | tt | 88.9 against 118.4 | 8623, 948 | 790.44 MHz (-0.12 %) |
| `set xtrtol=3` | ss_hot | stopped at 144.5 ns with "timestep too small" | | |
| `set xtrtol=3` and `method=gear` | ss_hot | 87.4 against 91.9 | 9392, 1653 | |

Three attempts, in order:

1. Device bypass. Not taken further, because it moved the ring most and because it put the bias
   on its false state at ff_cold (see the note on that).
2. `set xtrtol=3` in the loop deck. The whole loop run at tt took 9.05 CPU-minutes for its
   transient with the same figures as at trtol 1 (run agree_loop_tt_x3, table below). At ss_hot
   the transient stopped at 144.5 ns with "timestep too small" (run agree_loop_ss_hot_x3). That
   is where the reference's first 50 MHz high phase ends, 9.5 ns after the warm start edge. A
   20 fF capacitor at ref_in moved the failure to the DAC bridge's first output and did not
   remove it. We reverted the change.
3. `set xtrtol=3` with `method=gear`. It ran through 144.5 ns at ss_hot but saved only 5 %.

| Run (schematic, tt) | trtol | Transient CPU | lock_cycles | narrow_held_cycles | ferr16_pct | power_mw |
|---|---|---|---|---|---|---|
| agree_loop_tt_base | 1 | 15.41 min | 22 | 24 | 0.137 | 0.902 |
| agree_loop_tt_x3 | 3 | 9.05 min | 22 | 24 | 0.140 | 0.904 |

### Status

The loop transient stays at ngspice's trtol of 1 and is not cut. The best figure at every
corner is still 15.41 CPU-minutes at tt (agree_loop_tt_base). With the block tables for the
model beside them, the bench as committed took 16.89 at tt, 16.50 at ss_hot and 18.25 at
ff_cold (runs agree_loop_CORNER) on the loaded machine. What is left to try:

- find why the step collapses at 144.5 ns at trtol 3 (ss_hot), for example with the fast
  reference ending on a falling edge or with a longer first 50 MHz cycle, and take trtol 3 if
  it then runs at every corner;
- device bypass, once the operating point at the fast process no longer depends on it.
