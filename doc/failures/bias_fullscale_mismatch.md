# Full scale spread by the bias mirror mismatch

## What failed

The first mismatch run of the DAC bench at tt (signoff sim with 10 samples) met the
DNL row, but vg(255) ranged from 1.074 V to 1.298 V with a sigma of 65 mV. One
sample was above the 1.25 V that the ring's slow band ends allow for.

## Cause

The output copies XMN8A to XMN8D mirror XMN1, whose current comes through the lvt
mirror XMP3 and XMP4. Any mismatch of that mirror passes straight into I_ref. At
4 by 1 um, pfet_01v8_lvt has a threshold sigma of 5.4 mV, and in moderate
inversion that is several percent of current. The 1 by 2 um copies of XMN1 added
about 2% more.

## Fix

XMP3 and XMP4 are now 8 by 4 um, and XMN1, its four output copies and the sense
copy XMNS are 2 by 4 um at the same W/L. The larger devices raised vg(255) by
about 5%, so R_ref went from ten to eleven strips. The second 10-sample run at tt
gave vg(255) from 1.070 V to 1.151 V with a sigma of 29 mV, and DNL no worse than
-0.32 LSB. The mirror and XMN2 were widened again afterwards, as described in the note
Bias core out of headroom at slow and cold.
