# Ratio feed past the floor of a band that reaches the ratio

## What failed

On the tables of the extracted dco at ss_hot the logic bench failed ratio_8_15: band 2 reaches
N = 15, so the bench holds the change to the relock row's 1.5 us, and the loop relocked in
5.92 us (model, logic bench on the tables of run boost_model_ss_hot, the tables of the
clean-clone CI run of a784a05 at the same commit of the dco).

The target is 1.5 us. The figure before the fix was 5.92 us.

## Cause

The walk of ratio changes had left N = 8 in band 2 at code 225, where band 2 is nearly flat
(3-stage band at 376 MHz at code 255). The search that chose band 2 had stopped at its first
points, so N = 15 lay past the last point and FEED extrapolated with the K measured at the
N = 8 lock point, 0.0196 counts a code. That K gives about 357 codes, under the floor, and FEED
read this as a ratio outside the band and started a new search. The search went through BAND,
DAC, GAIN and DISCARD, found band 2 again and locked at code 60 after 296 cycles (trace in the
note on the model gain on the extracted dco).

So the feed took an extrapolation from a flat part of the band as a measurement of the band's
end. Only a measured count (the first point's count above 8 N) shows that a band cannot reach a
ratio.

## Fix

An extrapolation past an end code now loads that end code (the floor, or 255) instead of
starting a search (`rtl/feed.sv`). A measured point still decides that the band is outside: a
target under the count at code 255, or an interpolation between two points that falls under the
floor. Where the end code does not reach the ratio after all, the loop drives the code to it and
seq's pinned test (|e| above 8 at the floor or at 255) starts the search, a few cycles later than
FEED would have.

## Result

Logic bench on the tables of the extracted dco (model, tables of runs boost_model_tt,
boost_model_ss_hot and boost_model_ff_cold):

| Corner | Failures before | Failures after | ratio_8_15 | Slowest relock of the walk |
|---|---|---|---|---|
| tt | 0 | 0 | pass, unchanged | unchanged |
| ss_hot | 2 | 1 | 5.92 us before, 0.64 us after | 0.76 us |
| ff_cold | 0 | 0 | pass, unchanged | unchanged |

At tt and ff_cold the logs are identical. At ss_hot the walk now stays in band 2 after 8 to 15,
so the later changes start from other points and relock in 0.24 to 0.76 us, all within 1.5 us.
The typed-in rings of `make test` give 0 failures of 600 checks, as before. `aclk_model cases`
on the same three sets of tables prints exactly the lines it printed before the change, so the
model's rows do not move.

The failure left at ss_hot is ratio_across, which is not run because band 2 reaches N = 8 there
(section below).

## ratio_across at ss_hot

The case asks for a change from N = 16 to 8 that needs a new band, and it fails as not run when
the band taken at N = 16 also reaches N = 8. On the extracted tables at ss_hot band 2 runs from
376 MHz at code 255 to about 900 MHz at code 0, so every ratio from 8 to 16 lies in band 2 and no
change from 16 needs a band search. The logic is right to stay in the band. The case runs at tt
and ff_cold, and on the three typed-in rings.

To make the case run at ss_hot, band 2's slowest code would have to run above 400 MHz there, 7 %
faster than now. Band 2's slowest code and band 1's top set the 5-to-3 overlap, which is
19.5 % at ss_hot and 11.1 % at ff, 125 C and 1.71 V on the drawing of 33ab1c3 (note on the dco
crossings). Raising band 2's low end by 7 % at every corner would take the latter under the
10 % that the drawn ring must keep, so we made no dco change for this case. The row logic_bench
stays pending at ss_hot with this one failure.
