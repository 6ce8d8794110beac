# Gain measured during a droop

## What failed

A cold start at N = 16 with the ring 10 % slow over the 64 windows of GAIN's second count read
GAIN 10 against 64 without the droop, and 4 against 30 at N = 8. The filter, dividing by K,
then ran the loop at several times its design gain. Lock came with no flag, and locked cycles
came out up to 1.1 % short (0.9891 of the mean on the slow typed-in ring at N = 8). The same
droop over the first count read 1.65 to 1.83 times the undisturbed GAIN (logic bench, model,
tables of run logic_model_before_tt and the three typed-in rings).

## Cause

GAIN is the difference of two 64-cycle counts 32 codes apart. A slow ring over one of them moves
that count by 6.4 N, which is comparable with the difference itself (about 2 GAIN), and nothing
compared the result with what the search had already seen.

## Fix

The result is checked three ways, and a failure measures again, with cal_fail on the third
failure (logic note, section Sequencer):

- within a factor of 2 of the chord of the coarse step that reached 8 N, as the review asked,
- no two 8-cycle blocks of a count more than 2 counts apart,
- with the codes centred on the DAC result, the two counts adding up to 128 N within 4.5 N.

The chord alone misses a droop over exactly the first count, which reads under the factor of
2. The sum test catches it. With the check, all eight logic-bench droop cases read GAIN within
3 % of the undisturbed value after a second measurement, and lock with their counts at N.
Undisturbed cold starts at N = 8 to 16 on the same tables lock at the same times as before.
