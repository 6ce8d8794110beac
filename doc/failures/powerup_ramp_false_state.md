# False state in the power-up ramp at ff_cold

## What failed

The powerup bench's ramp at ff_cold read 8.48 % against the 2 % of powerup_ramp on the dco with
slice B on high-Vt pfets (hand run pu_ff_cold, extracted dco). It read 0.085 % on the drawing
before. The ring did start in band 2 and ran there, but at 833.8 MHz against the reference
deck's 768.6 MHz.

## Cause

The ramp deck took a 2.5 ns step at 1.60 us, as the bias came up with vdd near 1.0 V, cut it to
40 ps, and landed on a false state. vg jumped from 2.5 mV to 3.35 V in that step and then climbed
at about 28 kV/us to 56 kV at the end of the run, with bgate, hb and onb above vdd. The DAC's
res_xhigh_po resistors carry a voltage coefficient whose body resistance falls as the voltage
across them grows and turns negative past about 15 V on XRF, so once vg had jumped nothing held
it. The circuit was not at fault. The same deck with the drawing before the change (its extracted
dco in place of the new one) kept vg at 0.569 V and ran 803.7 MHz, so the false state came from
the step sequence, which any change of the netlist moves.

## Fix

The power-up decks cap the step at 1 ns rather than 5 ns. The same ramp deck then kept vg at most
0.598 V and ran 769.6 MHz, 0.13 % from the reference, in about the same CPU time (2.5 against 2.65
minutes of elapsed time on a loaded machine). Gear integration under the 5 ns cap also avoided the
false state (774.5 MHz, vg at most 0.598 V), but read 0.77 % from the trapezoidal reference. The
hand runs are in pu_dbg (ramp, ramp_old, ramp_s1n, ramp_gear).
