# Stop out of the 5-stage band at ss and -40 C

## What failed

Target: no pulse at stage 1 or clk_int narrower than 40 % of its band's period over the band
changes (band_change_pulse), at tt, ss_hot and ff_cold and at every crossing (schematic).

Today's figure is 35.44 % at ss, -40 C and 1.71 V, a high pulse of clk_int in the last cycle
before the stop out of the 5-stage band at code 255 (hand run base_sscold_long in build/hand,
a copy of the ring bench with the long runs of the note on the DCO crossings, cell before the
boost was split into fingers). The same run gives 39.07 % for the first high pulse of clk_int
after a start into the 3-stage band at code 255. The trace of the stop is in the note on the
DCO crossings.

## Cause

The select flops change state after a rising edge of clk_int, which lags n1 by about 1.1 ns
there, and the enable latch's window lags n1 by about 1 ns as well. The latch then takes the
new state at the end of its window, after n1 has fallen, and the gate turns off late in the low
half of n1, while the last stage of the band is already rising.

## Attempts

Every attempt was a copy of the cell run by hand through bench/ring.sh (runs in build/hand/runs,
schematic).

| Attempt | Change | Result |
|---|---|---|
| 1 (e3a) | select flops on the falling edge of clk_int | At tt the sweep points at code 128 never oscillated. While stopped the master of a falling-edge flop is shut, so its state is whatever the operating point gives, and flops of other bands came up set. Two gates on at once held the ring still. |
| 2 (e3b) | a latch after each flop, open while clk_int is low | 15 of 27 sweep points at tt never oscillated, for the same reason: the bench's initial condition on q no longer fixes the stored state. |
| 3 (e3c) | a second latch in each enable, ahead of the window latch, clocked by a NAND of ck and run | All 12 changes restarted at tt with a narrowest pulse of 43.01 %, but every band ran 4 to 8 % slower (f_min 200.4 against 217.3 MHz), because the new clock toggles every cycle on vring. At ss and -40 C one change did not restart (run e3c_sscold_long). |
| 4 (e3f) | the second latch clocked by ck and cb, open while stopped through two devices on stop and run, with the stage-1 lightening of the note on the top speed in the cold | All 12 changes restarted at tt (narrowest pulse 41.01 %, run e3f_tt). At ss and -40 C the four changes out of the 3-stage band never stopped (run e3f_sscold_long). |

| 5 (e3j) | the second latch of attempt 4 on the committed cell alone, its output from a 0.7 / 1.4 um inverter | At ss and -40 C (run e3j_sscold_long) the stop out of the 5-stage band at code 255 into 7 stages left 42.49 % against 35.44 %, and the change into 3 stages restarted. Its narrowest pulse, 38.29 %, is now the first high pulse of clk_int in the 3-stage band at code 255. The stop out of the 3-stage band at code 255 failed in both changes (no stop into 5 stages, no restart into 7), so 10 of 12 changes restarted. |

In attempt 4 at ss and -40 C the 3-stage band ran at 1028 MHz at code 0. The window (ck high
with cb low) was then open for only about 0.2 ns, and the window latch's node l reached about
0.6 V in each window before the feedback pulled it back, so the latch never took the cleared
state. A stronger driver for the latch input, a low-Vt latch nfet of 1.68 um and a 1.26 um pass
pfet each left l near 0.6 V (hand decks build/hand/pts/dbg35g, dbg35h and dbg35i). The window
is short against the cb inverter's delay, so the cell needs a window latch that switches on ck
alone before this approach can work in the fast 3-stage band. Attempt 5 shows the same latch
failing at the other end, at code 255 of the 3-stage band, where vring is lowest. The tt, ss_hot
and ff_cold benches were not run with attempt 5.

## Status

Not fixed. The cell keeps the enable latch and hold of commit 05db3da, and the 35.44 % pulse at
the slow and cold crossing stays a miss.

Since commit b8e7bb8 the enable latch is written through nfets on ck alone and cb is gone, the
change this note asked for (failure note on band changes on the extracted dco, attempts 5 to
9). The hold is unchanged. The slow and cold crossing has not been run with that latch, so the
35.44 % above is still the last figure there.
