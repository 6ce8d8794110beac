# Fine step and droop gain of the first-cut DCO

## What failed

Targets for the reworked DCO, at tt, ss_hot and ff_cold on the schematic:

- One LSB moves the frequency by at most 0.5 % (aim 0.3 %) at the code that locks each
  target from 400 to 800 MHz, in the band that the band search picks.
- A 90 mV supply step with a 1 ns edge slows the ring by 2.5 to 12 % at the 800 MHz lock
  point.

The first cut, measured by hand at tt before the rework (`build/hand/today_first_cut.sp`:
bias, dac, dco and outbuf, 3-stage band, codes from dc sources, frequency over 16 clk_out
cycles):

| Figure | Code 201 | Code 202 |
|---|---|---|
| vg (V) | 0.8750 | 0.8792 |
| Frequency (MHz) | 798.7 | 786.6 |

So one LSB is 1.52 % near 800 MHz. A 90 mV step at 40 ns with the code held at 201 gives
558.4 MHz over the 16 cycles from 50 ns, a drop of 30.1 %. The run took 70 s of CPU.

## Cause

One LSB of vg (4.3 mV) and one millivolt of supply move the same header source-gate voltage,
so the droop gain is about 21 LSB steps. The header is far wider than the current it passes
at 800 MHz, so it sits near weak inversion at the lock codes and both slopes are steep.

## Fix

See the header section of the DCO note.
