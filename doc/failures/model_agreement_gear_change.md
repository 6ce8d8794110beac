# Model agreement lost at the gear change

## What failed

The loop bench's agreement figure is 49.9 % at tt against the limit of 20 % (schematic against
model, run agree_loop_tt). The largest gap, 1.02 cycles, lies at 1431.6 ns, near the end of the
run. The deck's phase error peaked 2.04 cycles from its settled value. The first comparison, on
the transient of run agree_loop_tt_base with block tables from a separate run and the bench's
own steps run by hand, gave 49.8 %. At ss_hot the figure is 12.4 % (run agree_loop_ss_hot).
At ff_cold it is 28.4 % (run agree_loop_ff_cold), from the wide gear's code dither running out
of step between the two runs before the gear change (see the closed-loop note, Results).

## Cause

Up to the gear change at cycle 46 the model's phase stayed within 0.35 cycles of the deck's,
so the gap there was at most 17 % of the peak. The model runs a little fast at the preset code
(792.83 MHz at code 190 against 791.35 MHz in the deck from 180 to 250 ns, 0.19 %), because
its tables come from the dco with outbuf and a 10 fF counter input rather than from the aclk
top with graycnt and the kit buffers. Its phase therefore drifted by a few tenths of a cycle.

That drift moved one count of e across the gear change. At cycle 46 the deck's e was 0 and the
model's was 1. The bumpless change of Kp moves the integrator by (Kp_old - Kp_new) e', which is
1.46 codes for one count at GAIN 71. The model's integrator fell from 189.26 to 187.80 while the
deck's stayed at 189.24, so the two rings then ran about one code apart (0.4 %) and the gap grew
by about 0.05 cycles a reference cycle to the end of the run.

The same comparison on the run at trtol 3 (agree_loop_tt_x3) gave 9.9 %, because there both
runs had e = 1 at the gear change. The figure therefore turns on one count at that update.

## Status

Not fixed. The target is 20 % and today's figures are 49.9 % at tt and 28.4 % at ff_cold. Tables for the model taken
from the aclk top, so that its ring carries the same load as the deck's, would narrow the
wide-gear drift that sets up the miss. That has not been tried.
