# DAC filter time constant four times too long

## What failed

The first full-scale step in the DAC bench rose with a time constant of about
14 ns at tt, against the 2 to 5 ns that the filter must have.

## Cause

The filter had been sized as R_f C_f alone (5 kOhm with 0.5 pF). The current
sources drive the filter through R_g, so the time constant seen at vg is
(R_g + R_f)(C_f + C_load), and R_g is 19 kOhm.

## Fix

R_f is now 4.7 kOhm (one xhigh_po strip, 1 by 2.25 um) and C_f is 34 fF (4 by 4 um).
With the 80 fF header gate the DAC bench now gives tau_ns (code edge to 63% of a
full-scale step, delays included) of 3.85 ns at tt, 4.68 ns at ss_hot and 3.14 ns at
ff_cold. The header gate is now most of the filter capacitance, so the time
constant moves with the header size. It was not measured with other loads.
