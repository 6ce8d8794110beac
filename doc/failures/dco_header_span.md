# Header gives either a stalled ring or too narrow a band

## What failed

Hand runs at tt, band ends at vg = 0 and 1.1 V:

| Header | 3-stage band | 7-stage band |
|---|---|---|
| pfet_01v8, 8 um | 1952 MHz to stalled (below 150 MHz) | 1200 MHz to stalled |
| pfet_01v8_lvt, 4 um, 0.35 um | 1586 to 439 MHz | 1048 to 374 MHz |

With the standard-Vt header the ring stalled near vring = 0.9 V at the slow end, so most of
the tuning sat in the last 60 codes. With the low-Vt header alone the 7-stage band spanned
only 2.8 : 1 and f_min(7) stayed above 330 MHz.

## Cause

At the slow end the header's source-gate voltage is only about 0.7 V. A standard-Vt device
is then in weak inversion and a low-Vt device is still well on.

## Fix

Both are placed in parallel: pfet_01v8 8 um at 0.15 um sets the fast end, and
pfet_01v8_lvt 2 um at 0.35 um sets the slow end. The hand run then gave 2004 to 308 MHz in the
3-stage band and 1220 to 264 MHz in the 7-stage band at vg = 0 and 1.1 V.
