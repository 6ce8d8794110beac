# Kick runs of the jitter estimate disagree with their half-charge run

## What failed

The first kick runs on the extracted ring at ss_hot read the sensitivity of n1 at 0.5 fC and, for
the linearity check, at 0.25 fC, with the step held to 15 ps. The two runs disagreed by 12.8 %
rms of the sensitivity, up to 1.6 ps/fC at single kicks. Doubling both charges to 1 and 0.5 fC
left 10.5 % rms, with the half-charge run reading up to 1.1 ps/fC more negative on the falling
slope of the sensitivity (phase 0.63 to 0.78), the same sign at every kick there.

## Cause

Two causes. With a 15 ps step the edges of clk_int scatter by 0.2 to 0.4 ps between two runs
that take different steps, which is a tenth of a 0.25 fC shift. At 1 fC a kick on n1 moves the
node by about 0.1 V, and on the steep parts of the sensitivity the shift is no longer
proportional to the charge.

## Fix

The kick runs hold the step to 10 ps and kick ring nodes with 0.5 fC, as the first runs did with
24 kicks, where the half-charge run agreed within 3.4 % rms and 0.35 ps/fC. With 20 kicks the
agreement is 6.5 % rms and 0.94 ps/fC at worst, a single kick on the steepest part. The jitter
figures moved by under 1.5 % between all four settings, so the estimate does not rest on them.
