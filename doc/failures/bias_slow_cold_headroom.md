# Bias core out of headroom at slow and cold

## What failed

The crossing runs of the DAC bench gave vg(255) of 0.864 V at ss, 1.71 V and -40 C,
against 1.0 V or more that the ring's slow band ends need. The three signed-off
corners were all between 1.045 V and 1.115 V. The bias bench still started at that
crossing (444 ns).

## Cause

A hand operating point at that crossing showed XMP4 in triode (0.13 V across it
against a saturation voltage of 0.18 V) and only 23 mV across XMN2. At -40 C the
lvt thresholds rise, so nb (V_ref plus the gate-source voltage of XMN2) came within
0.13 V of vdd, and pc (vdd less the gate-source voltage of XMP3) fell to V_ref.
XMP4 then carried less than the R_ref current, and I_ref fell by about 30%.

## Fix

XMN2 went from 4 by 1 um to 16 by 1 um, and XMP3 and XMP4 from 8 by 4 um to 16 by
4 um, to lower both gate-source voltages. In hand operating points vg(255) is then
1.076 V at the slow and cold crossing and 1.084 V to 1.129 V at the three corners,
and XMP4 is saturated at all of them.
