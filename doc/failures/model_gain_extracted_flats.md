# Model gain off the chords on the extracted dco

## What failed

The row model_gain_chord (our own, at most 10 %) compares the model's gain at each lock code
with the two-code chord that the bias, DAC, dco and outbuf give on transistors in the same run.
With the extracted dco the model bench at tt read 59.9 % (run /tmp/runs/model_tt, the tree of
33ab1c3, model against transistors), the same figure as the clean-clone CI run of 3c455a0, which
also read 117 % at ss_hot and 14.7 % at ff_cold. The worst chord at tt was code 202 of band 2
(N = 10), where the model gave 2.317 MHz a code and the transistors 1.449 MHz a code. On the
schematic the row read 3.68 to 3.93 %. The target is the row's 10 % at every corner.

## Cause

The model's gain at a lock code is the chord of its own tuning table between code - 1 and
code + 1, so both fine flats must read the settled ring to about 0.01 % of its frequency. They
did not. We took the ring's period cycle by cycle from the waveforms of run /tmp/runs/model_tt
(schematic DAC and bias, extracted dco, tt):

- Over the fine flat at code 201 of band 2 the period went 1919.9, 1986.2, 1997.6 and 1999.2 ps
  after the step from code 175, and the window (the last 6 ns of an 8 ns flat) took the mean of
  the middle cycles, 502.03 MHz against about 500.2 MHz settled. Code 203, two codes after it,
  read within 0.5 ps of settled, so the model's gain came out 60 % high.
- The first flat of every pair follows a step between lock codes and reads fast, so the model's
  gain was above the chord at seven of the nine lock codes.
- The coarse flats, 0.14 V apart, were off too: the flat at vg = 0.418 V of band 2 read 740.8
  MHz, where the fine flats either side put the settled curve near 738.8 MHz.

Long flats at tt and at ss_hot (scratch runs of `block_tuning` with 24 ns flats on the corner's
header, not kept) show how the period settles. After a step of vg it covers most of the way in
two or three periods and reaches 0.01 % in about four to five: at tt the 3-stage band at 500 MHz
was 3.4 ps short of settled 8 ns after a step of 0.57 V and 0.4 ps short after 12 ns, and the
7-stage band at 190 MHz was 17 ps short 12 ns after a step of 0.14 V. At ss_hot the same steps
took about a fifth longer. A scratch run with vg and vring saved (tt, 3-stage band) shows two parts: vg
itself, driven by the bench through 20 kOhm into the header's gates, settles with a time
constant of about 0.7 ns, and vring then creeps by about 0.5 mV over another 3 to 4 ns. The
flats left 2 to 3 ns between the step and their windows (8 ns flats with 6 ns windows in the
3-stage band). We did not rerun the schematic dco to see why the same flats were long enough
there.

The chords on transistors agreed with the long flats: at codes 201 and 203 of band 2 (tt) the
chord run read 500.36 and 497.48 MHz and the long flats 500.00 and 497.18 MHz, 2 % apart in gain,
and at codes 68 and 70 within 0.02 %. So the ring has the gain that the chords show, and the
fault was in the tuning runs, not in the dco.

The chord windows held only one or two periods. The edges carry about 0.2 ps of numerical
noise, 2 to 4 % of a two-code chord at 800 MHz, and a frequency over a 6 ns window of a long
flat at 800 MHz spread by 0.045 MHz (one standard deviation), 1.5 % of the chord.
