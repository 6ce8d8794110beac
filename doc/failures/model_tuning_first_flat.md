# Model gain off at the first flat of a tuning run

## What failed

The model row model_gain_chord (our own, at most 10 %) read 13.98 % at ss_hot (model against
transistors, run model_base_ss_hot, the same figure as run lead_model_ss_hot). The
worst chord was code 90 of band 1, the lock code of N = 11, where one LSB moves the frequency by
only 0.16 %. The model gave 0.757 MHz a code and the transistor chord 0.880 MHz a code. The
target is the row's 10 %.

## Cause

The two runs agreed at code 91 (549.68 MHz both) and differed at code 89 (551.19 MHz in the
model's table, 551.44 MHz in the chord run). Code 89 was the first flat of the fine tuning run of
band 1, and its window opened 3.4 ns after the start pulse. The ring's period over that flat, one
cycle at a time, still rose from 550.5 to 551.35 MHz, so the window read the start-up settling
and not the code. The chord run was not affected because its first flat is a lead-in at code
minus 3 that is never measured. The slip is worth 0.04 % of frequency, a quarter of one step at
that code, and it hides at the steeper codes where a step is 0.3 to 0.45 %.

We checked the transistor side as well. Over its two-cycle window the chord run's period moved
by less than 0.01 % a cycle, so the chord is not the noisy half.

## Fix

Every tuning run now holds its first value one flat longer before the flat that is measured
(`block_tuning` in `bench/block_runs.sh`). A rerun of the fine run of band 1 at ss_hot with the
same header read 551.45 MHz at code 89, against 551.44 MHz in the chord run.

| Corner | Before (run) | After (run) |
|---|---|---|
| tt | 7.62 % (lead_model_tt) | 3.52 % (model_fix1_tt) |
| ss_hot | 13.98 % (model_base_ss_hot) | 2.00 % (model_fix1_ss_hot) |
| ff_cold | 4.55 % (model_base_ff_cold) | 2.33 % (model_fix1_ff_cold) |

All figures are the model against schematic runs of the same bench. The lead-in adds one flat to
each tuning run. The block runs at ss_hot took 333 s of CPU before it and 330 and 354 s in two
runs after it (model_base_ss_hot, model_fix1_ss_hot, model_final_ss_hot), so its cost is within
the spread between runs.

The tables moved by a few hundredths of a code at the lock points, and the loop cases then took
other paths. At tt the relock case 14 to 13 with K 10 % low rose from 1.36 to 6.38 us, which
exposed the freeze loop of the relock note, and bw_narrow_mhz at N = 16 moved from 0.489 to
0.721 MHz (see the model note's results).
