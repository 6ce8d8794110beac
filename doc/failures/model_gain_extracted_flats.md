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

Long flats at tt and at ss_hot (scratch runs of `block_tuning` with 24 ns flats, not kept) show
why. After a step of vg the extracted ring's period settles with a time constant of about half a
period: about 1 ns at 500 MHz in the 3-stage band at tt and 2.2 ns at 190 MHz in the 7-stage
band, and slower at ss_hot. After a step of 0.11 V the period was still 0.1 to 0.2 % short 6 ns
later. The flats, sized for the schematic ring, left 2 to 3 ns of settling before their windows
(8 ns flats with 6 ns windows in the 3-stage band). The node is the ring's supply under the
header, which the drawn ring loads with its wiring, so this is a property of the dco that the
bench has to wait out, not a gain that the model cannot follow.

The chords themselves are measured after three DAC filter time constants and were within 0.5 ps
a period of the long flats, but each window held only one or two periods. Their edges carry
about 0.2 ps of numerical noise, 2 to 4 % of a two-code chord at 800 MHz.
