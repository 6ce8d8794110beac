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

The rings were typed in again from ring runs of the cell of 61c0d6e, and the ring bench of the
clean-clone CI run of 9053cab gives the same frequencies to the digits the rings hold. The miss
stays in the bench, and logic_bench stands in the pending list until the reference-gap case is
mended. When the dco changes again, the rings are to be typed in again from the same CI run
that signs the new cell off.
