# Settled droop stretch above 12 %

## What failed

The droop bench judged the drop in the second period after the 90 mV step (8.7 to 10.1 % in the
clean-clone CI run of 9053cab), but the ring goes on slowing after it. The mean period from
40 ns after the step to the release stretched 12.9 to 14.9 % at the three corners in that run's
waveforms, against 8.1 to 10.0 % for the kit chain on the same step. The plan asks for a droop
response of 2.5 to 12 %, near the slow-down of the logic that the clock times.

The droop bench now prints the settled stretch as settled_stretch_pct, beside cell_stretch_pct
and their ratio, and our own row droop_settled_high holds it to 12 %.

| Corner | Run | drop_pct | settled_stretch_pct | cell_stretch_pct | Ratio |
|---|---|---|---|---|---|
| tt | new2_droop_tt (4fcde1f) | 10.20 | 14.77 | 7.36 | 2.01 |
| ss_hot | new2_droop_ss_hot (4fcde1f) | 9.27 | 14.14 | 9.79 | 1.44 |
| ff_cold | new2_droop_ff_cold (4fcde1f) | 9.36 | 12.69 | 8.90 | 1.43 |

All figures are from the droop bench on the schematic. The row misses at every corner. It is a figure of
the dco and DAC, which this round of the benches did not change.

## Cause

A side-by-side deck at tt (run vg_drive_ab, described in the note on the ring bench with vg
through lumped parts) shows where the difference between the second period and the settled one
comes from. The DAC's capacitance to vdd carries 56 mV of the step onto vg at once, which keeps
the header stronger for the first 10 ns. vg then settles to 17 mV below its level at 1.8 V with
the DAC's time constant, and the ring slows from 715 MHz in the first 5 ns to 700 MHz, a
stretch of 14.3 %. With vg held by a source the same ring drops to 689 MHz (16.1 %) at once.
The settled stretch is therefore the header's own supply sensitivity, less the 17 mV that vg
loses, and the early drop is softened by the coupling.

## Status

Not fixed here. Meeting the row means a header whose drive follows the supply less, for example
more degeneration, or a vg that follows vdd by part of a step in the settled state. Both are
changes to the dco or the DAC.

## On the extracted dco

- Target: settled_stretch_pct (our own row droop_settled_high) at most 12 % at every corner.
- Today: 21.63 % at ss_hot (run droop_ss_hot_0, extracted dco with the other blocks on the
  schematic), against a kit chain stretch of 10.07 % in the same run. The clean-clone CI run of
  3c455a0 gave 12.96 % at tt and 14.55 % at ff_cold.
