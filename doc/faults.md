# Planted faults

Each fault is a slip that a designer could make, kept as a patch in `tests/cases/` whose first
lines say that it is a deliberate test bug. The sign-off applies it to a copy of the project and
the fault must turn an item that passes on the clean design into one that fails. Three of them
are listed in the aclk configuration. dac_bit3_weight reruns the model bench at three corners,
about 30 CPU-minutes, and CI with it would take about 210 CPU-minutes against its 180, so it is
marked to run with `signoff run --release` only. CI does not run it on a landing. The hand runs
below, on a copy of 543aff1, showed it caught at every corner. The layout fault of the ring configuration is described in
the note on the dco layout (section Layout fault).

| Fault | Patch of | Slip | Caught by |
|---|---|---|---|
| dac_column_decode | cells/dac.spice | second column of the thermometer decode driven from code4 instead of code5 | dac_monotonic_corners (DAC bench) |
| dac_bit3_weight | cells/dac.spice | bit 3 on a 16-unit source instead of an 8-unit one | relock (model bench) |
| lockdet_rise_sign | rtl/lockdet.sv | operands of the droop trigger's rise test swapped | freeze cases of the logic bench on the typed-in rings |

The clean figures below are those of the clean-clone CI run of 7c7766e, except the logic
bench's, which ran on the clean tree of 543aff1. The circuit faults' figures come from hand runs
of `signoff sim` on a copy of 543aff1 with the patch applied, and the logic fault's from its
command on such a copy after its build. Each run is named by its output folder or log. The DNL
is from the DAC and bias schematics. The relock row and the other model rows are from the loop
model, fitted at each corner to block runs on the extracted dco with the DAC, bias and outbuf on
their schematics. The logic bench runs the RTL in the model on rings typed in from earlier runs.

## DAC column decode

The column decode makes col2 from code5 alone, and the slip takes code4 instead. Codes 16 to 31
of every group of 64 then turn on one segment too many and codes 32 to 47 one too few, so vg
falls by 31 LSB from code 31 to code 32 and at the same step of every other group. The DAC bench
prints the most negative DNL directly.

| Corner | Clean DNL min (LSB) | With the slip (LSB) | Run |
|---|---|---|---|
| tt | -0.016 | -32.10 | flt_dac_decode_tt |
| ss_hot | -0.020 | -32.12 | flt_dac_decode_ss_hot |
| ff_cold | -0.015 | -32.10 | flt_dac_decode_ff_cold |

The limit is -0.5 LSB. The ten mismatch samples at tt gave -32.22 to -31.96 LSB with the slip,
so dac_monotonic fails as well.

## DAC bit 3 weight

Bit 3 takes the 16-unit source of the segment lines above it. Codes 8 to 15 of each group of 16
then run 8 LSB high, vg jumps by 9 LSB at each step onto bit 3 and falls back by 7 at each step
off it, and 8 of every 16 LSB of the range are never reached. The model takes this in through
the DAC transfer of its block runs, which is measured at every fourth code and at every code
within 3 of a lock code.

A lock code between codes 16 k + 7 and 16 k + 8 means that the target lies in one of the gaps.
The loop can then only dither between two outputs 9 LSB apart, which is more than 2 % of the
frequency at the fine steps of 0.24 to 0.47 % a code that the ring bench measured at the lock
points (clean-clone CI run of 7c7766e). The relock row asks that every 16-cycle mean after a
ratio change stays within 0.5 % of the target over 500 cycles, and with that dither it never
does, so the case reads 99 us. A target lands in a gap with a chance of about 9/16, and the
relock sweep changes to eight or nine different ratios within their bands at each corner, so we
expect it to be caught at every corner.

| Corner | Clean relock (us) | With the slip (us) | Cases within 1.5 us | Ratios whose lock code is in a gap | Run |
|---|---|---|---|---|---|
| tt | 0.72 | 99 | 12 of 28 | 9, 11, 13, 14, 16 | flt_dac_bit3_tt |
| ss_hot | 0.78 | 99 | 12 of 28 | 10, 12, 14, 15, 16 | flt_dac_bit3_ss_hot |
| ff_cold | 0.74 | 99 | 18 of 28 | 9, 11, 13 | flt_dac_bit3_ff_cold |

The clean runs had 28 of 28 cases within 1.5 us at every corner. With the slip every failed case
but one is a change to a ratio whose lock code lies in a gap, counting N = 9 at ss_hot, whose
lock code of 183.00 sits on the edge of one. The exception is 16 to 15 at tt with K 10 % low,
which settled after 4.98 us. A few changes into a gap still settled within 1.5 us, where the
folded transfer offers a second lock code: 14 to 13 at tt with K 10 % high, and 13 to 14 and one
of the changes from 15 to 14 at ss_hot. At ff_cold every change into a gap failed and every
other case relocked within 1.24 us.

The same runs moved other model rows, which the fault does not name: bandwidth_narrow read
1.109, 1.395 and 0.275 MHz (0.3 to 0.7 MHz), reference_gap_short 1.68 and 3.33 % at tt and
ss_hot, and ferr_mean 0.253 % at ss_hot. At tt the cold start at N = 8 did not lock, so
cold_lock was not printed, and bandwidth_wide was not printed because the wide gear's step
response gave no -3 dB point. model_gain_chord stayed met (2.68, 8.87 and 6.72 %), because the
model and the transistor chords see the same DAC. The DAC bench was not run with this slip. Its
steps off bit 3 would give a DNL of about -8 LSB.

## Freeze trigger sign

The droop trigger fires when e has risen by 3 or more within the droop window. The slip swaps
the operands of that test, so it fires on a fall of e instead. At N = 16 the window is 16
updates or less and the rise comes from this test alone, so a droop no longer fires the freeze
while the supply is low.

The fault's command is the logic bench on the typed-in rings with `--require freeze_` (note on
the logic bench), which fails when any of the 18 freeze checks misses and leaves the other cases
as listed misses. Its build remakes the Verilated logic and the bench.

| Run | Freeze checks missed | All checks missed | Exit |
|---|---|---|---|
| clean copy (flt_lockdet_clean) | 0 of 18 | 0 of 600 | 0 |
| with the slip (flt_lockdet_rise_sign) | 9 of 18 | 9 of 600 | 1, "required checks missed: 9" |

With the slip the 90 mV droop at N = 16 fires no freeze on any of the three rings and lock
drops, so its three checks miss on each ring. The 3 % droops still pass, because the freeze
fires on the fall of e after the release (33 to 34 cycles after the onset, against 7 on the
clean logic) and the code is then within one of its value before the droop.
