# Ring held in a DC state after power-up

## What failed

Target: after any supply ramp and from any state of the select flops and enable latches, the
ring stops while the logic holds it in reset and starts in the band that the logic requests,
within 2 % of a clean start (our own rows powerup_ramp and powerup_states).

The aclk macro with the extracted dco of 6d590b7 failed two cases (power-up bench by hand at one
corner each, runs pu_base_ff, pu_base_tt and pu_base_ss):

- A 3 us ramp of vdd and vdd_dig from 0 V at ff_cold, with no initial condition and the logic in
  reset. The three select flops came up set, clk_out gave one edge during the ramp and then none,
  and the band search's band-2 start, stop and second start moved nothing. ramp_error_pct read 100 %,
  with no clk_out edge in the window. The same ramp gave 0.40 % at tt and 0.51 % at ss_hot.
- Flop state q2 q1 q0 = 111 set at the operating point at tt, with the logic in reset. The flops
  cleared on the one clk_int edge, but every gate enable stayed on and clk_out stayed at 0 V.
  States 010 and 101 came up the same way, because their operating points had every enable on.
  The other five states read 0.21 to 0.60 % against a clean start.

## Cause

With two or three band gates on, stage 1 is driven at once by the 3-stage return, which
inverts, and by the 5- and 7-stage returns, which do not invert as seen from s3. Together they
outvote stage 3 and hold a DC state with s1 high. The enable latches take a new flop state only
while the window ck = NAND(s1, run) is open, and it stays shut while s1 is high and any gate is
on. The flops clear only on a clk_int edge. Neither sel, start nor a band change can then reach
the enables. The benches missed it because every one of them started the dco from an operating
point with the flops cleared.

## Attempts

1. A NOR of the latch outputs of the faster bands on each slower band's latch output, so that a
   set faster latch forces the slower enable off. It met both power-up cases, but the NOR's
   delay slowed the start of the 5- and 7-stage bands out of stopped at ff_cold, and the ring
   bench there restarted 7 of 12 band changes (hand run pu_ring_ff on a branch that was not
   kept, extracted dco).
2. The same NOR with wider devices: 8 of 12 band changes at ff_cold (hand run pu2_ring_ff, same
   branch).
3. A band priority on the turn-on side of each enable. The gate's turn-on nfet became a stack of
   its latch output and the inverted latch outputs of the faster bands, and a set faster latch
   lifts the slower bands' hold node through a small pfet, so a slower gate that is on turns off
   at the next low of n1. The latch, its window and the start path are unchanged, so a band
   start is as fast as before. The ramp read 0.085 % at ff_cold and 0.014 % at tt, and the
   worst of the eight flop states 0.65 % at tt (runs fix_pu_ff and fix_pu_tt, extracted dco).
   Differences under 1 % between decks come from the bench's step control (measurement note,
   section on powerup_figures).

The third attempt was kept. Its devices are drawn in places between the keeper and its enables, clear of
the ring's tracks,
so the extracted ring nets keep their capacitance to 1 aF. The ring configuration's bench at
tt moved by -0.039 to +0.016 % (runs lay_base_tt and lay_fix_tt, extracted dco), about what the
schematic change alone gives (-0.027 %, runs sch_base_tt and sch_fix_tt). The keeper's nodes kn
and kp float on n1 while a band runs and are the most sensitive nets outside the ring: 3.7 fF
more on each slowed the 7-stage band at code 0 by 0.47 % in a hand run, so that part of the row
keeps its length.
