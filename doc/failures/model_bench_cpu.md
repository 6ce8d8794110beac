# Model bench over its CPU budget

## What failed

The model bench must stay within 10 CPU-minutes a corner, ngspice included. Its first
complete block runs at tt (build/signoff/model_tt, schematic, first-cut DCO) took 763 s of
ngspice alone, before any model case ran.

| Run | CPU |
|---|---|
| chords, each code from its own operating point (18 codes) | 288 s |
| fine tuning, flats sized by code | 126 s |
| tuning at 1.71 and 1.89 V, lock code +/- 16 | 176 s |
| coarse tuning, three bands of nine codes | 105 s |
| DAC transfer, 290 operating points | 41 s |
| filter step and rail step | 27 s |

## Cause

- Every transient of the chords began with a new operating point of the bias, DAC and dco,
  about 7 s each, and the DAC makes the transient about twice as slow a nanosecond as the
  dco alone.
- The flats were lengthened for every code above 192 on the guess that those are the slow end
  of a band. With the first-cut DCO all lock codes lie between 201 and 240, where the ring
  still runs at 400 to 800 MHz, so most fine flats were two or three times too long.
- A first DAC sweep with the dco's header on vg stalled in gmin stepping at every operating
  point (over 10 CPU-minutes before it was stopped). The header draws no dc current, so the
  sweep now leaves it out.

## Fix

- The chords run their codes up in one transient, each held for three filter time constants
  and measured over 5 ns. The codes of a band rise in steps of 2 to 4, so the filter's residue
  shifts both codes of a chord alike.
- Flats are sized from the coarse tuning, long enough for two rising edges at 0.6 of the
  coarse frequency.
- The other supplies are tuned on one grid of every 8th code across the lock codes of a band.
- Bands without a lock point get six coarse codes.

The next run at tt (build/signoff/model_tt, same DCO) took 462 s in the block runs and 490 s
in all, the model cases included. The same bench at ss_hot (build/signoff/model_ss_hot) spent
about 660 s in its block runs (four supplies, a slower DAC sweep, 192 s of chords) and its
chord at code 241 had a single edge in its 5 ns window. The fine flats were then cut to the two
codes of each chord, the other supplies to every 12th code, the unused bands to four codes, the
filter step to 25 ns, and each chord window set to two and a half cycles.

With the reworked dco the lock points spread over all three bands, so each band has its own
fine, other-supply and chord runs, and the coarse tuning must cover every band at every 32nd
code to place the lock points within a code. The run at tt (build/signoff/model_tt) then took
754 s in ngspice and 772 s in all, against 600 s. The chords (three runs, about 240 s) and the
tuning at the other supplies (about 130 s) cost most. The run at ss_hot
(build/signoff/model_ss_hot) took 1003 s in ngspice and 1031 s in all, with four supplies and
slower transients. This is still open: the chords and the other-supply tuning would have to
shrink by about half at ss_hot.
