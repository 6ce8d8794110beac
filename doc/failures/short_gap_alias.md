# Short reference gaps read as plausible counts

## What failed

Locked at N = 12, three reference edges were removed. The window of the return held 48 ring
edges, which the 5-bit count reads as 16, inside the plausible N / 2 to 3 N / 2. e moved by 4,
the code went from 128 to 132, cycles ran 1.6 % slow and the freeze fired on a droop that was
not there. Two missing edges at N = 13 (39 edges, read 7) fired the freeze as well (logic bench,
model, tables of run logic_model_before_tt).

## Cause

refmon sets lor after 12 unchanged samples on g[0], 60 ring edges, so a gap of a few edges never
reaches it. The plausibility rule catches only the counts that land outside N / 2 to 3 N / 2.

## Fix

refmon has a second flag, stale, set after ceil(1.5 N / 4) unchanged comparisons, which no
window of 1.5 N ring edges or less gives. It stands before the return of every gap whose count
reads plausible and is retimed like lor. In lock the sequencer drops a stale or implausible count
with the loop held, two in a row at most. Dropping them instead of going through DISCARD also
removed the wide gear's answer to the gap, which had left cycles 1.3 to 1.7 % off after one to
three missing edges at N = 8 and 13 on the fast typed-in ring.

The logic-bench cases short_gap_nN_K (K = 1 to 4 missing edges at N = 8, 12, 13 and 16) gave 9
misses on the tables of logic_model_before_tt before the change and none after it. On the
typed-in rings four checks of three cases still miss. Their gaps are long enough to set lor, so
they still go through LOST and DISCARD and meet the wide gear (note on short cycles after a
reference gap).

In the model bench at ff_cold the cases of the row reference_gap_short that miss went from 10 to
2 of 27, the two left being gaps of 10.5 and 20 periods at N = 8, which set lor. gap_short_pct
stays at 1.446 % (run logic_model_after_ff_cold against the logic of baf533e on its tables,
model).

The gaps long enough to set lor pass since the return from a loss in lock got the pause relief
and the walk (note on short cycles after a reference gap, attempt 12). `make test` on commit
58bbea0 printed 600 checks and no miss on the typed-in rings, and the model's reference-gap
cases at ff_cold no miss of 27 (gap_short_pct 0.534 %, model, hand run on the tables of run
logic_model_after_ff_cold).
