# Chord runs on a false root of the bias

## What failed

The D4 comparison needs the frequency of bias, DAC, dco and outbuf at the two codes either side
of each lock code. After the reworked dco was merged, the first chord runs at tt
(build/signoff/model_tt, schematic) ran band 0 at about 267 MHz at codes 107 to 111, where the
dco's own tuning with vg from a source through 20 kOhm gives about 400 MHz. An earlier run had
band 0 rising in frequency as the code rose (a chord of -15.7 MHz a code), and the model's gain
was 109 % from the transistors' there.

## Cause

The chord decks began from ngspice's default operating point. Newton can land on a false root
of the bias (see the bias notes), and vg then settled far from the DAC sweep's value at the same
code. The DAC sweep and the DAC bench go straight to gmin stepping for that reason; the chord
and filter decks did not.

## Fix

The chord and filter decks set `.option noopiter`, as the DAC sweep does. The band 0 chord at
tt then read 402.0 and 399.0 MHz at codes 109 and 111, against 401.7 and 398.9 MHz from the
model's tables. A chord flat that still has no frequency is now listed by code, and the gain
figure is left out, instead of ending the bench.
