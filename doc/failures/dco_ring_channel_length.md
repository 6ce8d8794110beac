# Ring too slow at twice the minimum length

## What failed

The first ring used L = 0.3 um in every stage (twice the minimum, for flicker noise). In a
hand run at tt with the header gate at 0 V, the 3-stage band ran at 786 MHz, against the
1.0 GHz that f_max(3) must reach at ss_hot.

## Cause

At L = 0.3 um each stage has half the drive and twice the gate load. The band gates, the
keeper and the tap add a fixed delay at stage 1 that does not shrink with the band, so the
3-stage band lost most.

## Fix

The stages use L = 0.15 um. The 3-stage band then ran at 1.8 GHz at tt in the same hand run.
The lower-Vt PMOS parts that need L = 0.35 um (band gates, second header) keep the longer
length. The flicker-noise cost of the short ring devices is not yet estimated.
