# 5-to-3 overlap at ff, 125 C and 1.71 V

## What failed

At the crossing ff, 125 C and 1.71 V the 5-to-3 band overlap was 3.80 % against the
specification's 10 % (ring bench run cross3_ff_hot, schematic). The three corners of the
sign-off meet the row.

## Cause

At code 255 the four standard-Vt pfets of the header slices still conduct at 125 C and carry
28 % of the 3-stage band's current, so the band's slow end sits just under the 5-stage top. The
trace is in the note on the DCO crossings.

## Attempts

| Attempt | Target | Before | Change | Result |
|---|---|---|---|---|
| 1 | overlap_53 10 % at the crossing | 3.80 % | slices C and D on pfet_01v8_hvt 2 / 0.15 um | 9.68 %, short |
| 2 | the same | 3.80 % | as 1, floors 40 kOhm | 14.26 %, band_change_pulse 39.72 % at ff_cold |
| 3 | the same | 3.80 % | slices C and D on pfet_01v8_hvt 2 / 0.3 um | 11.31 %, every ring row held (hand copies of the cell) |
| 3 in the cell | every row at tt, ss_hot and ff_cold | CI run of 6e27024 | attempt 3 in cells/dco.spice, commit 61c0d6e | 11.31 % at the crossing, every row that passes today still passes in the ring, loop, droop and model benches (runs dco3_*) |
| 3 on main | the same, in CI | runs dco3_* | none, merged at 9053cab | every row figure of the ring, loop, droop and model benches as in runs dco3_*, overlap_53 18.26 % at ss_hot (clean-clone CI run of 9053cab) |

## Fix

Attempt 3 is in the cell on main since commit 61c0d6e. The clean-clone CI run of 9053cab
printed the same row figures as runs dco3_* in the ring, loop, droop and model benches at tt,
ss_hot and ff_cold, with overlap_53 at 25.20, 18.26 and 26.99 %. The CI run does not cover the
crossing itself, whose 11.31 % comes from run dco3_ring_ff_hot. The narrowest band-change pulse
at ff_cold keeps 0.15 % of margin (40.15 % in the CI run). The logic bench's rings from the
new ring runs show one miss (refloss_n8.typical.shortest_50), in run dco3_logic and in the CI
run, and rings typed in from the cell of 6e27024, without the change, show it as well.
