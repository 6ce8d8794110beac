# Logic bench on rings of an earlier cell

## What failed

The logic bench's three rings were typed in from ring runs of the dco of commit 79d3904
(dco_top4_*). The cell changed after that, and the bench kept passing 136 of 136 checks on those
rings. Typed in again from ring runs of today's cell, the rings give one miss,
refloss_n8.typical.shortest_50: after a 50-period reference gap at N = 8 the shortest cycle is
0.9838 of the locked mean against 0.99. Rings typed in the same way from the clean-clone CI run
of 6e27024, before the header change of 61c0d6e, give the same miss with the same figure, so the
old rings hid it (RTL on the model, logic bench).

## Cause

- The rings are typed-in test inputs, and nothing ties them to the cell that the sign-off runs.
- Which difference between the old rings and today's moves this case was not traced. At N = 8
  the typical ring locks in the 7-stage band, which the header change of 61c0d6e does not move.
- The miss itself is the reference-gap case that the model row reference_gap_short holds (note
  on short cycles after a reference gap).

## Fix

The rings were first typed in again from ring runs of the cell of 61c0d6e, and the ring bench of
the clean-clone CI run of 9053cab gives the same frequencies to the digits the rings hold. That
left the cause in place, and the design review's E7 found the rings behind again: a droop gain
of 14 % against 8.7 to 10.1 % measured, no rail lag, nine points a band and the typical ring
alone for the ratio walk.

The logic bench now runs inside the model bench at every corner, on the tables that the model
bench measured in the same run, and its count of misses is the model bench's figure
logic_failures. Every case runs on those tables. The typed-in rings stay as a quick test of
`make test` that no row reads. On the tables of run logic_model_before_tt the bench at once found
a miss that the typed-in rings did not show: the ratio change from 11 to 14 relocks in 4.78 us
against 1.5 us, in band 1 near its fast end (note on the logic bench, section Results).

refloss_n8.typical.shortest_50 passes since the return from a loss in lock answers the first
count of e' with the narrow Kp (0.9996 of the locked mean, `make test` on commit 58bbea0), and
ratio_11_14 passes on the measured tables since the walk after a feed holds the lock flag off
(note on the lock flag during the walk after a ratio feed).
