# Runt at stage 1 when the ring stops out of the 3-stage band

## What failed

Target: no pulse at stage 1 or clk_int narrower than 40 % of its band's period over the 12 band
changes of the ring bench, at tt, ss_hot and ff_cold (schematic, band_change_pulse).

Today's figure before the rework was 19.0 % at ss_hot (ring bench, run dco_ring3_ss_hot, and
19.012 % again in run dco_top_base_ss_hot). It is a high pulse at stage 1 in the stop out of the
3-stage band at code 0 into 7 stages. tt (43.5 %) and ff_cold (41.7 %) were met.

## Cause

A hand run of that change (deck build/hand/top/ch_base_37.sp, dco and outbuf with the bench's
select and start waveforms) shows the order of events:

- q2 cleared about 0.4 ns after a rising edge of clk_int, in the low half of stage 1.
- The enable latch did not take the cleared state in the next high half of stage 1. Its window
  (ck) lagged stage 1 by about 0.4 ns. ck came through a NOR on n1 and an inverter. n1's own
  edges take about 0.45 ns at this speed, and the NOR's two pfets in series pulled up slowly at
  vring = 1.25 V. At 930 MHz that lag is almost half a period.
- The latch output fell 0.25 ns into the following low half. The hold then lifted enb2 while
  stage 3 was already rising, so the gate turned off half way through the edge. n1 rose to
  0.63 V, close to the middle of its swing, and fell back slowly through the keeper.

With the 3-to-5 change the same partial rise stayed under the middle of the swing, which is why
that change gave 43.3 % in the same run.

## Fix

The window is now a NAND of s1 and run followed by an inverter (ck high while stage 1 is high or
the ring is stopped). s1 is the inverse of n1 one stage later, and the NAND's pull-up has its
pfets in parallel, so ck follows n1 within two gate delays. The NOR's inputs left n1, and the
NAND's two gates now load s1.

The same hand run with the new window stopped with the last stage-1 pulses at 63 to 69 % of the
old period and no partial rise (deck build/hand/top/ch_w1_37.sp). The NAND's gates on s1 slowed
every band by 1 to 2 %, which the keeper's inputs on s1, shortened from 0.5 to 0.15 um, gave
back (see the note on the top speed). The ring bench then gave these narrowest pulses (% of the
band's period, schematic):

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| dco_top1 (boost 96 um) | not run | 41.8 | 40.7 |
| dco_top2 (boost 144 um) | 43.3 | 41.8 | 40.7 |
| dco_top3 (short keeper inputs) | 43.0 | 41.5 | 40.1 |
| dco_top4 (stronger follower load, as committed) | 42.9 | 41.5 | 40.2 |

Every change restarted in every run. The narrowest pulse no longer comes from a stop. At ss_hot
it is the low half of stage 1 while the 3-stage band runs at code 0, whose duty is about 42 %
at that level, and at tt and ff_cold it is the high half of clk_int in the 3-stage band at
code 255, which is the outbuf's duty.
