# ibias sits near 0.6 V, not 0.9 to 1.3 V

## What failed

The first bias drew I_ref through the drain of its follower XMN2 straight from
ibias. At the tt operating point ibias sat at 0.61 V and the source of XMN2 at
0.80 V, so XMN2 had no drain-source voltage and the loop railed.

## Cause

The DAC's unit sources are long pfet_01v8 devices (0.6 by 6 um), chosen for
matching. Their threshold is near 1 V, and at a quarter microamp each the
source-gate voltage of the mirror diode is about 1.2 V. ibias therefore sits at
0.5 to 0.65 V over the corners, well below the range that had been assumed.

## Fix

The reference current is now sunk by four copies of XMN1 on na (XMN8A to XMN8D),
which need only their saturation voltage. The follower XMN2 draws its current
through the core's own pfet_01v8_lvt mirror (XMP3, XMP4).
