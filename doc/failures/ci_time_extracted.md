# CI time on the extracted dco

## What failed

CI must take at most 30 minutes on 8 cores and 180 CPU-minutes in all. With every bench on the
extracted dco the clean-clone CI run of ece26ff took 33 min 47 s and 220 CPU-minutes. Per corner
the aclk ring bench took about 1150 CPU-seconds, the loop and droop benches about 1000 each and
the model bench about 800. The loop bench in that run was one of the last to start, so its
single corner at ff_cold ran alone for the last ten minutes.

We aimed at about 150 CPU-minutes, to leave room for the flow, the jitter estimate and the
faults.

## Cause

- Ring bench: every run was held by its maximum step, 1/50 of a fixed guess of the fastest
  corner's frequency, so it took 31 to 148 points a period. No step was rejected.
- Model bench: the flats settled for twice a fixed window, sized for the slowest corner, and
  band 0's coarse flats were run at every sweep code although no lock point lies in band 0.
- Loop bench: its model tables ran the aclk top at every one of the loop's 12 to 17 codes and
  settled the coarse dco flats for the model bench's full time, which no figure of the loop
  bench reads.
- The droop transient is held to a 20 ps step (failure note on droop_short at ff_cold), and
  the loop transient's 91 cycles are set by the narrow gear's held cycles.

## Fix

- The ring bench steps at 1/45 of the period that the previous code measured in the same run,
  and the band changes at 1/45 of the faster band's period, at most 40 ps. Frequencies moved
  by at most 0.15 %, the fine steps by at most 0.003 points and the narrowest pulses by at most
  0.04 points, the integration error of the step.
- The model bench settles a flat for a count of periods at its expected frequency, measures
  band 0's coarse flats at codes 0 and 255 only, and tunes at 90 mV above VDD only where the
  ramp reaches it.
- The loop bench's tables run five to eight codes across the loop's codes and fit the rest,
  and settle the coarse flats a quarter as long.
- The long benches are listed first in the aclk configuration, so that they start first.

The clean-clone CI run of 5f3a91f took 28 min 25 s and 196 CPU-minutes: the aclk configuration
1598 s and 178 CPU-minutes, the ring configuration 442 s and 15 CPU-minutes. The run of b6b9f1e,
with the same benches, gave the same figures in 27 min 48 s and 183 CPU-minutes, so the load of
the machine moves the CPU by several percent. The run of a784a05, with the boost's source
resistor and no other work on the machine, took 23 min 53 s and 163 CPU-minutes, within both
limits.

## Cuts run and refused

- The model's flats at a 25 ps step instead of 15 ps nearly halved their CPU, but moved band 2's
  fine flats by up to a whole code at ss_hot.
- The model's chords settled for 2 or 2.5 filter time constants instead of 3 moved their gains
  by up to 3.7 %, against a model_gain_chord of 6.9 % at ss_hot under its 10 %.
- The droop transient at a 25 ps step saved 11 % of its CPU and kept droop_short met, but moved
  the kit chain's slow-down by about a point at tt and ff_cold, because a 30 to 50 ps inverter
  delay is resolved by fewer points. At 30 ps single periods spread by 0.3 %.
- The loop transient was not shortened, because narrow_held_cycles reads its last cycles.

The margin is small, and a busy machine takes it. What is left to cut is the droop transient
(it integrates the aclk top through 79 reference cycles) and the loop transient.

## Two step limits in the droop transient

Every droop figure is taken from 160 ns before the step on. The locked period and the kit
chain's delay before the droop come from the 8 cycles before the step, the rest from after it.
We tried to run the part before that at the loop deck's 40 ps limit and the rest at 20 ps in one
transient. The target was a droop transient at least 25 % cheaper at tt, with every figure
within what a change of time points alone moves it.

### Holding the step down part way

A transient has one step limit, so the deck ran at 40 ps and a source of its own had to hold
the step down from some time on. We tried four on 300 ns pieces of the tt deck of the
clean-clone CI run of 7c7766e (hand runs, extracted dco), with the bound from 150 ns:

| Bound from 150 ns | Points a ns, 200 to 300 ns | Result |
|---|---|---|
| none, 40 ps limit | 31.3 | |
| none, 20 ps limit | 51.5 | |
| PULSE source with a corner every 20 ps | 31.3 | the same steps as without it |
| PWL source with a corner every 20 ps, on a resistor | 221 | after each breakpoint ngspice cuts the step to a tenth or less and lets it double from there, so every 20 ps took five points |
| XSPICE triangle model at 25 GHz, whose corners are temporary breakpoints | | stopped at 152.5 ns with "timestep too small" |
| six 1 fF capacitors on 5.2 GHz sines 30 degrees apart | 54.7 | 18.3 ps on average and at most 19.9 ps, after their first few nanoseconds |

The sines bound the step through each capacitor's truncation error. With 10 V on 1 fF the
charge stays within chgtol (1e-14 C), so the tolerance is fixed and the step follows from the
sine's amplitude and frequency. In a small deck of capacitors alone, one sine on 1 pF let the
step swing between 16 and 33 ps over its period, three phases on 1 fF held it between 19.0 and
22.2 ps and six between 18.1 and 19.8 ps. The capacitors hang on nodes of their own and load
nothing in the design.

### Whole run at tt

Run dcpu_sine_tt is `signoff sim signoff/aclk.toml droop --corner tt` on 792c637, with the
sines from 10 cycles before the step (420 ns) and the 40 ps limit before that (extracted dco,
the other blocks on the schematic). To see what the step alone moves, the CI run's own deck was
also run by hand at a 19 ps limit (r19).

| tt | CI run of 7c7766e, 20 ps | r19, 19 ps | dcpu_sine_tt |
|---|---|---|---|
| preset_code, GAIN | 60, 40 | 60, 40 | 60, 40 |
| t_lock_ps | 1250.66 | 1249.01 | 1250.5 |
| t2_ps | 1360.52 | 1360.18 | 1360.6 |
| drop_pct | 8.075 | 8.173 | 8.091 |
| short_pct, release_short_pct | 0.615 | 0.512 | 0.670 |
| short_at_ns | 1237.2 | 1232.2 | 1216 |
| settled_stretch_pct | 12.197 | 12.339 | 12.200 |
| chain_delay_ps | 361.96 | 361.92 | 362.03 |
| chain_droop_delay_ps | 397.10 | 394.96 | 395.16 |
| cell_stretch_pct | 9.71 | 9.13 | 9.15 |
| settled_to_cell_ratio | 1.257 | 1.352 | 1.333 |
| Points before 420 ns, after it | 21371, 44220 | 22402, 46262 | 12051, 46915 |
| transient_cpu_min | 13.62 | 9.53 | 9.77 |

Every figure of dcpu_sine_tt but two lies within the distance that r19 puts between itself and
the CI run. chain_delay_ps moved by 0.07 ps against 0.04 ps in r19, and short_at_ns by 21 ns
against 5 ns. short_at_ns names the cycle with the shortest period, here one after the
release, so it jumps whenever another cycle comes out shortest. Six steps after 420 ns came
out between 20.0 and 20.4 ps.

The CPU minutes of the three runs are not comparable, because the CI run shared the machine
with the rest of CI. The CI deck and the deck of dcpu_sine_tt, run again by hand side by side,
took 643 and 612 CPU-seconds, 4.9 % less, with 283658 and 268699 Newton iterations and 2990 and
4173 rejected steps.

### Why it saves so little

- A step at the 40 ps limit costs more than one at 20 ps. Over the first 300 ns the pieces took
  4.0 iterations a time point and rejected 9.7 % of the steps at 40 ps, against 3.5 iterations
  and 2.5 % at 20 ps. With the ring running, a 40 ps limit gave 32 ps steps on average at trtol 3.
- The sines hold the step to 18.4 ps on average against 19.5 ps at a 20 ps limit, so the part
  after 420 ns had 6 % more points.
- The part that needs 20 ps is two thirds of the run. Even with 40 ps points as cheap as 20 ps
  ones and no points added after 420 ns, the run would have 14 % fewer points.

### Status

Not taken. The droop deck keeps one 20 ps limit, and bench/closed_loop.sh is as before (the
trial is 792c637). We did not run ss_hot or ff_cold, because tt missed the target. A cut of 25 %
would need a cheaper point, or a later start of the 20 ps part, which would take the locked
period and the chain's reference delay at 40 ps steps.

## Benches past their time-outs

The clean-clone CI run of 007a43c ended in SIGNOFF FAIL on time-outs alone, and CI failed on
a8961ef too (only the tail of its log was kept). In 007a43c the aclk ring bench at ff_cold ran past
its 30 minutes, and the model bench at tt and ss_hot past its 20. Both configurations ran at once
at -j 8, and the loop, model and power-up benches ran two to four ngspice processes each, so the
load stood at 10 to 12 on 8 cores.

The clean-clone CI run of 301cce4 ran the configurations one after the other and aclk at -j 4.
The load stayed at 4 to 7, and the model bench at ss_hot still ran past its 20 minutes: its block
runs took 1107 s of wall time on two processes, and the jitter estimate was cut off. The run
took 116 min 52 s and 468 CPU-minutes, aclk 5919 s and 425 CPU-minutes and ring 835 s and
41 CPU-minutes. Quiet single-core costs in that run were 31 to 38 CPU-minutes for a droop
transient, 31 to 39 for a loop bench with its tables and ring points, 26 for the model bench at
tt and 20 to 26 minutes for the
aclk ring bench.

The time-outs had been set when these benches cost a third as much. We now run every bench on
one ngspice process, as signoff's one core a bench assumes (the loop bench still fits its model
tables beside its transient), run the configurations one after the other at one bench a core,
and set the ring and model benches' time-outs to about one and a half times their measured
single-core time. The CI budget itself, 30 minutes and 180 CPU-minutes, is not met and stays on
the pending list (ci_time).

The clean-clone CI run of f388e7e, at -j 6 while a trial run took two more cores, met every
time-out. Its model bench took 1403, 1936 and 1477 CPU-seconds at tt, ss_hot and ff_cold on one
core, jitter estimate included at ss_hot. The run took 108 min 27 s and 498 CPU-minutes, so the
budget is still missed by far.
