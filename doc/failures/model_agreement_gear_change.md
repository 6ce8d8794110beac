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

## Attempts on the band priority's drawing

The clean-clone CI run of f388e7e, whose dco has the band priority, read 17.02 % at tt, 20.35 %
at ss_hot and 5.60 % at ff_cold, so the row was lost at ss_hot. We ran the loop bench by hand at
each corner on the drawing of dd9e1ae (hand runs loop_ss_hot, loop_tt and loop_ff_cold of branch
i29, extracted dco with the other blocks on the schematic, model fitted to the block runs of the
same run). The decks gave the CI run's presets and figures again: 20.35 % at ss_hot from the
bench itself, and 17.02 % at tt and 5.60 % at ff_cold when the bench's replay was run offline on
the saved transients. The loop_tt bench stopped before its agreement step, because its script was
edited while it ran, and the loop_ff_cold bench already ran the replay of attempt 2 below.

We compared the model with the deck cycle by cycle on these runs and found three errors, each of
the size that moves a count:

- Every Gray bit reaches the logic 90 to 120 ps later when it falls than when it rises (0.42 to
  0.57 ns rising and 0.51 to 0.68 ns falling at ss_hot, loop_ss_hot). The replay takes the mean of
  the two for each bit, so a change can arrive 50 to 60 ps early or late, about 0.04 of a count.
  At ss_hot the model counted 17 against the deck's 16 at cycle 19 of the wide gear. Its ring
  edge 0.6 ns before the deciding reference edge, where the bit's change arrives within tens of
  picoseconds of that edge, lay 27 ps ahead of the deck's.
- After each code step of the wide gear the deck's ring follows the new code 1.4 to 2.8 ns later
  than the model's, whose vg lags the code by the DAC filter alone (5.4 ns at ss_hot, 4.4 ns at
  tt). The 7-code step at cycle 9 put the model 0.03 cycles further ahead of the deck at ss_hot.
- The tables' frequency at the codes where the deck settles differs from the deck's by -0.014
  to -0.011 % at ss_hot, +0.033 to +0.056 % at tt and -0.060 to -0.013 % at ff_cold, which moves
  the phase by 0.002 to 0.009 cycles a reference cycle. A 900 ns flat of the `aclk` top at code 61
  at tt read 800.004 MHz over its last 500 ns, against 800.29 MHz in the table's fit and
  799.84 MHz in the deck (hand run long_tt61). In that flat the frequency over 40 ns windows
  swung by up to 0.017 % until about 330 ns after the start. Single ring periods near the
  reference edges and the Gray bit changes are 0.2 to 0.46 % off the mean (loop_ss_hot, deck and
  tables run). The tables' flats are 12 ns long, so each reads one part of these patterns.

The slower start that the note leaves unexplained is small by comparison. At tt the `aclk` top
ran 0.05 % slow from 10 to 30 ns after its start and within 0.016 % of its settled frequency from
40 ns on, and the deck ran 0.04 % slow over the same time. That lag ends before the phase step,
where the start phase is matched.

Each attempt was replayed offline on the three runs' transients (model against the extracted dco
with the other blocks on the schematic). For the margin the tables' tuning rows were also scaled
by random factors of one standard deviation 50 ppm, with 40 seeds at tt and ss_hot and 20 at
ff_cold (scratch replays, not kept). The model as on main read:

| Replay | tt | ss_hot | ff_cold |
|---|---|---|---|
| As on main | 17.02 | 20.35 | 5.60 |
| Seeds over 20 %, and the highest | 18 of 40, 21.7 | 14 of 40, 62.1 | 3 of 20, 31.5 |

1. A rise and a fall delay for each Gray bit, from the same tables run (`count_delay` prints both,
   `aclk_agree --count-delays` takes ten). The model then counted as the deck at cycle 19 at
   ss_hot only once the second error was mended as well. Figures 17.02, 64.34 and 29.99 %. At
   ff_cold 18 of 20 seeds read over 20 %.
2. Attempt 1, and the ring's rail lagging a change of vg by the rail run's time constant (0.70 ns
   at tt, 1.09 ns at ss_hot and 0.74 ns at ff_cold), as it lags a supply step. The model then
   still followed a code step 0.1 to 1.8 ns ahead of the deck. Figures 17.18, 12.91 and 30.11 %
   (the last from the loop_ff_cold bench itself). No seed at tt or ss_hot read over 20 % (highest
   17.8 and 16.6 %), every seed at ff_cold did (29.0 to 52.8 %). At ff_cold the model still ran
   0.03 cycles ahead after the 7-code step and counted 17 a cycle before the deck at cycle 17.
   The lag alone, with the mean delays, read 17.18, 19.94 and 5.82 %, but 7 of 40, 19 of 40 and
   10 of 20 seeds read over 20 %, so it is no mend.
3. Attempt 2 on tables whose `aclk` run holds the first code 400 ns before the first flat, so
   that the start has died away, and reads every flat over one reference period (20 ns), so that
   each window holds the same share of the reference's edges (hand runs tab_tt_l400, tab_ss_l400
   and tab_ff_l400 of the bench's tables run, 0.61 to 0.73 us long against 0.18 to 0.29 us). The
   tables then differed from the deck by +0.050 to +0.079 % at tt, +0.010 to +0.011 % at ss_hot
   and -0.015 to +0.001 % at ff_cold. Figures 20.25, 8.67 and 50.19 %. At ss_hot no seed read over
   13.7 %, at tt 10 of 20 seeds and at ff_cold every seed read over 20 %. At ff_cold the model
   now ran 64 ps behind the deck 15 ns after the start and counted 11 against the deck's 12 in
   the first cycle, and the runs stayed a count apart to the end. At tt the fit read 800.47 MHz
   at code 61 against 800.004 MHz in the 900 ns flat, so 5 filter time constants after a 4-code
   step the ring had not settled within 0.05 %.
4. Attempt 3, and a start profile in the model: the ring's frequency in 20 ns windows from its
   start against its settled frequency, from the first 200 ns of the same tables run (0.03 to
   0.12 % slow from 20 to 40 ns after the start, within 0.04 % after that but for one 0.09 % dip
   at ff_cold). Figures 20.63, 8.47 and 50.59 %. The profile took up a quarter of the lag at
   ff_cold (47 ps 15 ns after the start), and the first cycle still counted 11.

The code of attempts 1 to 4 is kept on branch i29-attempts and is not merged, because each of
them loses the row at a corner where it holds today.

## Status after the attempts

The row stays unmet at ss_hot with 20.35 % (CI run of f388e7e and hand run loop_ss_hot), and is
met at tt and ff_cold on today's deck. Four attempts left it unmet at one corner or another. The
model must follow the deck's phase within about 0.02 cycles for 20 to 40 reference cycles, which
needs its ring within about 0.005 % of the deck's at the codes where the deck settles, and its
first cycles within a few tens of picoseconds. The tables reach 0.01 to 0.08 %. At tt most of
that is settling: the 900 ns flat at code 61 ran 0.02 % faster than the deck, while the flats
read 5 filter time constants after a code step ran 0.05 to 0.08 % fast. A mend needs that slow
settling after a code step measured and held in the model, flats that have settled, and the
model's first cycles after the start within tens of picoseconds of the deck's.

## On the drawing with slice B on high-Vt pfets

The header change of commit 299da16 moved the deck again. The loop bench on that drawing gave
7.84, 7.56 and 11.01 % at tt, ss_hot and ff_cold (hand runs loop_tt, loop_ss_hot and
loop_ff_cold, model against the extracted dco), so the row is met at every corner and leaves the
pending list. The clean-clone CI run of 0e99135 gave the same figures. The model was not changed.

The margin test above, replayed offline on the transients of those three runs with the model as on
main (40 seeds at tt and ss_hot, 20 at ff_cold, the same noise as before), left every seed under
20 %. The highest seeds read 9.24, 12.24 and 12.28 % at tt, ss_hot and ff_cold (scratch replays
m_tt, m_ss_hot and m_ff_cold, not kept), against 21.7, 62.1 and 31.5 % on the drawing before. The
seeds' figures still bunch at 1.5 to 3, 6 to 9 and about 12 %, which look like the whole counts
that the runs part by, so the cause above still stands, and a larger change of the deck could take
a corner past the limit again.

## Attempt 5: tables read as the deck runs, and the ring's own lag

Target: the model's phase within about 0.03 cycles of the deck's through the wide gear at every
corner, so that the row holds with margin. Today's figures before the change were 7.84, 7.56 and
11.01 % (CI run of 0e99135), and the tables differed from the deck by -0.05 to +0.04 % at the
codes where the deck settles (hand runs loop_tt, loop_ss_hot and loop_ff_cold, the deck's
frequency over whole reference periods at each held code against the table row).

We held the `aclk` top at the deck's codes for 300 to 1200 ns (hand runs e1, e1b, e2, s1, s1b,
f1 and f1b, extracted dco with the other blocks on the schematic) and read the ring over each
reference period. Three errors of the tables run showed, each of the size that moves a count:

- Its reference was a pulse source, whose corners are breakpoints that move the ring's time
  steps near every reference edge. Single reference periods at a fixed code scattered by 0.05 %
  at tt; with the loop deck's B-source on pwl(time), whose corners are not breakpoints, by 0.01 %,
  and the long flats then matched the deck within 0.004 % at codes 58 and 57.
- Each flat's frequency was the mean period of the whole ring cycles inside a 12 ns window. That
  window held a different share of the reference's edges from flat to flat, and even over two
  whole periods the mean of whole cycles misses parts of two cycles, while single cycles near the
  reference edges are 0.2 to 0.5 % off the mean: at ff_cold it read 0.02 to 0.04 % off the
  phase interpolated over the same window.
- The rows were a quadratic through five to seven flats, but the ring's frequency is not smooth
  in the code to 0.01 %: at tt the step from code 58 to 57 was 0.36 %, the two steps above it
  0.28 % each, in the deck and in the long flats alike.

After a code step the deck's ring also lags the model's by more than the DAC filter: the phase
lost over a step, read against the new frequency, gave 5.8 ns at tt against a filter time
constant of 4.5 ns over one-code steps, and 2.0 ns beyond the filter over an 11-code step at
ss_hot against 1.2 ns over one-code steps. The earlier rail lag (attempt 2 above) took the
supply step's time constant instead of this.

The fix (commit 4b3adac): the tables run uses the loop deck's reference. It waits 10 periods at
the highest loop code, 3 after the step to the lowest, and one after each later step of one code
up, and then reads each flat as the ring's phase over the next two whole periods, interpolated
between ring edges, ending a quarter period before a reference edge. Each loop code's row is its
own flat. The lag over the large step, less the filter's time constant, is the ring's lag behind
vg, and the model holds it as a second pole between vg and the ring's frequency (`ring_tau_s`
in `params.txt`; the model bench and the cold-start bench do not measure it and write 0, so
their figures are unchanged).

Replayed offline on the transients of loop_tt, loop_ss_hot and loop_ff_cold with tables from
hand runs of the new tables run (r7_tt, r7_ss_hot and r7_ff_cold, model against the extracted
dco with the other blocks on the schematic):

| Replay | tt | ss_hot | ff_cold |
|---|---|---|---|
| Tables against the deck at its held codes (%) | +0.003, -0.004 | -0.006, +0.011, -0.006 | -0.001, +0.014, -0.003 |
| Ring lag beyond the filter (ns) | 1.09 | 2.02 | 1.28 |
| agree_pct | 1.59 | 4.62 | 2.21 |
| 40 seeds of 50 ppm noise on the rows: highest, and over 20 % | 3.44, 0 | 5.21, 0 | 9.46, 0 |

On the way, a flat at every code after one-code steps, read by the mean of its whole cycles,
with the lag from those steps at ss_hot and ff_cold (1.16 and 0.26 ns) and a trial 0.8 ns at tt
(those steps gave 1.27 ns there) gave 1.11, 5.75 and 4.84 % (hand runs
r6_tt, r6_ss_hot and r6_ff_cold), so at ff_cold the whole-cycle reading cost more than the lag.
At ss_hot the model now stays within 0.027 cycles of the deck through the wide gear and in the
narrow gear, and its one remaining count that differs (17 a cycle before the deck, at cycle 33)
leaves a gap of 0.13 cycles. A count that lands within about 0.03 cycles of a boundary at the
gear change can still part the runs; the margin test above is how close the tables must be for
that to stay rare. The tables run takes about 1.1 us of the `aclk` top at tt against 0.22 us
before.

## Status after attempt 5

The clean-clone CI run of 408b17c, with this tables run in the loop bench, gave agree_pct 1.59,
4.62 and 2.21 % at tt, ss_hot and ff_cold (model against the extracted dco with the other blocks
on the schematic), the same as the replays above, with ring lags of 1.09, 2.02 and 1.28 ns. The
row is met at every corner, and in the margin test no seed came within half of the limit. The
cause of the knife edge is in the logic and stays: one count of e that lands the other way at
the gear change still parts the runs by 1.46 codes. What attempt 5 changed is how close the
model runs to the deck between the counts, now within about 0.03 to 0.07 cycles of it through
the wide gear at every corner, against 0.1 to 0.3 before, so that such a count needs the deck's
phase within a few hundredths of a cycle of a boundary at the gear change. The block tables of
the loop bench now take 10 to 13 CPU-minutes a corner in the CI run, beside transients of 13 to
16.
