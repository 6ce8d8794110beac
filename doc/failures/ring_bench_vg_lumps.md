# Ring bench with vg through lumped parts

## What failed

The ring bench drove the header gate from a source at the DAC's operating-point level through
19 kOhm, 4.7 kOhm and 34 fF, which stood for R_g, R_f and C_f. It left out the DAC's own
81 fF to vdd and the gate of the boost follower, so the filter that the header saw was not the
one in the `aclk` top. The DAC's time constant, measured by the model bench's filter step on the
cells themselves, was 5.75 ns at tt, 7.23 ns at ss_hot and 4.54 ns at ff_cold, above the 2 to
5 ns that the plan then gave (it now gives under 10 ns).

## Fix

The ring bench now instantiates the bias and dac cells, as the `aclk` top does, with the code
pins driven through kit `buf_1` cells and the 4 fF wire from the filter to the header. Every
sweep point and band change is one transient from the operating point at its code, with the
operating point taken straight to gmin stepping because Newton can land on a false root of the
bias. The separate DAC operating-point deck is gone.

Ring bench at tt, schematic, before (`signoff sim ... ring --corner tt` on beba246) and after
(the same on d3b5d46):

| Figure | Before | After |
|---|---|---|
| f_lo_7_mhz (range_low) | 217.33 | 217.34 |
| f_max_mhz (range_high) | 1408.6 | 1408.6 |
| overlap_75_pct | 41.50 | 41.49 |
| overlap_53_pct | 25.20 | 25.23 |
| step_max_pct (fine_step) | 0.4558 | 0.4559 |
| change_restarts | 12 | 12 |
| change_min_pulse_pct | 42.94 | 42.92 |

At the other corners (runs new_ring_ss_hot and new_ring_ff_cold on d3b5d46, schematic) the bench
gave f_lo_7 of 192.30 and 263.58 MHz, f_max of 1354.8 and 1686.9 MHz, overlaps of 30.70 and
18.24 % and of 45.15 and 27.02 %, step_max_pct of 0.4084 and 0.4832 %, 12 restarts each and
change_min_pulse_pct of 41.55 and 40.14 %. The clean-clone CI run of 9053cab gave the same to
its printed digits (192, 1355, 30.7, 18.3, 0.408, 41.5 at ss_hot and 264, 1687, 45.2, 27.0,
0.483, 40.2 at ff_cold). Every ring row is still met.

The DAC's transistors are simulated at every time point now, so the bench took about 9 minutes
of one core at tt against about 3 before.

## Block runs

The model's block runs drive vg through lumped parts as well: the tuning flats and the rail run
take vg from a source through 20 kOhm and 5 fF. We compared the two drives in one deck at tt
(run vg_drive_ab, by hand, schematic): two copies of the dco and outbuf on band 2, one fed by
the bias and dac at code 152 and one by a source at that code's operating-point vg (0.6622 V)
through 20 kOhm and 5 fF.

With the supply steady the two rings ran at 800.369 and 800.345 MHz from 24 to 40 ns, within
0.003 %, against the 0.015 % that a tuning flat scatters by. The lumped ring was still 0.03 %
slow from 8 to 24 ns, which the tuning run's lead-in flat already covers. The tuning flats are
left on the source, because driving them from the DAC would need either a settled flat of
several DAC time constants or a transient from its own operating point for every code.

Through a 90 mV supply step with a 1 ns edge the two differ. Times are from the start of the
step, and vg is the mean with its range over the window:

| Window | Ring on the DAC (MHz) | vg on the DAC (V) | Ring on the source (MHz) |
|---|---|---|---|
| 10 ns before the step | 800.26 | 0.662 | 800.12 |
| 1 to 5 ns | 715.3 | 0.621 (0.606 to 0.632) | 690.4 |
| 5 to 10 ns | 703.6 | 0.640 (0.633 to 0.644) | 689.4 |
| 10 to 20 ns | 699.3 | 0.646 | 689.4 |
| 20 to 40 ns | 699.5 to 700.4 | 0.645 to 0.646 | 689.4 |
| 40 to 70 ns | 700.1 to 700.7 | 0.644 to 0.645 | 689.5 |

The DAC's capacitance to vdd carries 56 mV of the step onto vg at once, which keeps the header
stronger for the first 10 ns, and vg then settles 17 mV below its level at 1.8 V. The rail run
is left on the source. The model takes the DAC's DC transfer at the drooped supply from its own
tables and filters it with the DAC's time constant, and its rail lag is meant to hold the ring
alone. A rail run on the DAC would count the 17 mV twice, and its lag read 0.77 to 1.22 ns
depending on where the run ended (27 to 70 ns after the step), against 0.31 to 0.33 ns on the
source, because the settled frequency still wanders by about 0.1 %. The
coupling of the supply into vg is not in the model. That is a gap in the model's equations, not
in the bench, and it is left open here.

The model bench at tt on 4fcde1f (run new_model_tt, tuning and chords unchanged, rail run sized
in ring cycles, schematic) gave model_gain_chord 3.93 % and a rail lag of 0.356 ns, and every
model row printed the figure of the clean-clone CI run of 9053cab. Its block runs took 312.6
CPU-seconds.
