# Model agreement lost at the gear change

## What failed

The agreement row asks for agree_pct of at most 20 % at every corner (schematic against model),
and we aim for a clear margin under it. In the clean-clone CI run of 00c487a the loop bench gave
12.6 % at tt, 48.5 % at ss_hot and 53.0 % at ff_cold. Before that, runs agree_loop_tt,
agree_loop_ss_hot and agree_loop_ff_cold gave 49.9, 12.4 and 28.4 %, so the figure moved
between runs by more than the limit.

## Cause

The loop's e is a whole count, and the bumpless change of Kp at the gear change moves the
integrator by (Kp_old - Kp_new) e, which is 1.46 codes for one count at GAIN 71. When the two
runs differ by one count of e at that update, they run about one code apart in the narrow gear
and the gap grows by about 0.05 cycles a reference cycle to the end of the run. At ss_hot in the
CI run, for example, the deck's e fell to 0 at cycle 45, two cycles before the gear change, and
the model's did not. One count moves when the model's phase is off by a few tenths of a cycle,
or by a few hundredths when the deck's phase sits near a count boundary at that update.

We replayed the CI run's transients offline (same logic, same reference edges, the bench's
three-replay start phase) and compared the model with the deck cycle by cycle. Three errors
set the model's phase off:

- The model's ring ran 0.1 % fast at ss_hot and 0.24 to 0.3 % fast at ff_cold against the deck
  at the same code, and 0.02 to 0.03 % fast at tt. Its tables came from the dco with outbuf and a
  10 fF counter input at a 15 ps step. The ring points of the `aclk` top ran 0.05 to 0.2 % slower
  than the deck instead. The deck's bridges on the Gray bus and the reference shorten the time
  steps around every ring edge, which speeds the ring up. The same `aclk` top with those bridges
  added ran within 0.03 % of the deck at tt (hand runs cal_tt and cal_tt_br, 793.06 against
  791.87 MHz at code 185, deck 793.0 to 793.1 MHz once settled).
- The model's counter changes on the ring edge, while the deck's Gray bits reach the logic 0.18
  to 0.50 ns later (a quarter to 0.4 of a count), so the two sampled different counts whenever
  the ring edge fell within that delay before a reference edge.
- In the first 40 ns after it starts the deck's ring runs 0.06 to 0.14 % slower than the `aclk`
  top at the same code, and at ss_hot still 0.05 % slower 100 ns later. The model does not
  follow this. The DAC filter run (32-code step with the ring stopped) settles as one pole, with
  its area equal to its 63 % time within 5 %, so this lag is not found there. Its cause has not
  been found.

## Attempts

Each attempt was replayed offline on the transients of the CI run of 00c487a, with tables from
hand runs of the bench's functions at the same presets (schematic against model). The figures
are agree_pct at tt, ss_hot and ff_cold.

1. The band's tuning rows scaled by -0.6 to 0 % in steps of 0.05 %, model otherwise as in the
   CI run. No scale passed at every corner. Neighbouring scales gave figures from 12 to 100 %,
   so a scale fitted to a few ring points cannot fix the figure.
2. Tables from the `aclk` top with the deck's bridges at every code the loop reaches (3 filter
   time constants a flat), and one counter delay applied by moving the reference edges, start
   phase matched at the third ring edge: 2.1 (tt), 60.0 (ss_hot) and 3.3 % (ff_cold). The model's
   frequency then agreed with the deck's within 0.01 to 0.03 % after the start.
3. Five filter time constants a flat, a least-squares quadratic in vg through the flats, a
   delay for each Gray bit, and the start phase matched at the last ring edge before the phase
   step: 2.7, 54.6 and 3.6 %. The phase stays within 0.05 cycles of the deck's through the wide
   gear at every corner. At ss_hot the model is 0.044 cycles ahead from the start lag above, its
   e falls to 0 at cycle 43 against the deck's at cycle 45, and the gear change then takes
   different counts. Varying the replay's filter time constant from 5.5 to 6.3 ns, or matching
   the start phase at the third ring edge, still gave 53 to 69 % there.

Attempt 3 is what the bench now does (commits f2a457e and 20ec20d). The tables took 4.74
CPU-minutes at tt and 5.71 at ff_cold in the hand runs, against 8.25 and 8.88 in the CI run.

## Status

Met at every corner in the clean-clone CI run of 66ad380 (below), after the attempts here left
it open at ss_hot. The target is at most 20 % at every corner, and the attempts' best figures
were 2.7 % at tt, 54.6 % at ss_hot and 3.6 % at ff_cold (replays of the CI transients of
00c487a, attempt 3). The model now follows the deck's frequency within about 0.01 % and its
counter timing, but the figure still turns on whether one count of e changes before or after the
gear change. With the deck's drift of about 0.03 counts a cycle near the lock code, the model
would need its phase within about 0.03 cycles for tens of cycles, which is finer than the start
lag and the 0.01 % left in the tables. Whether the figure passes at a corner therefore depends
on where the deck's phase lies against a count boundary at the gear change, and it can change
with any small change of the deck.

In the clean-clone CI run of 66ad380 the loop bench gave 4.99, 1.98 and 4.07 % at tt, ss_hot and
ff_cold (schematic against model), met at every corner, and the row left the pending list. The
clean-clone CI run of 9053cab, whose dco has slices C and D of the header on high-Vt pfets, gave
6.82, 3.50 and 4.25 %, met at every corner. The cause above still stands, so the figure can move
again with a small change of the deck.
