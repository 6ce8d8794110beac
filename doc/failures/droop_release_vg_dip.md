# Dip of vg after the droop's release

## What failed

The droop bench at tt gave short_pct = 1.23 % against the specification's 1 %, with the
shortest cycle 9.8 ns after the supply steps back up (sign-off run of dcd2fa7, and run
droop_tt_base of the same cells with the same figure, schematic). At ss_hot it gave 0.60 %.

- Target: droop_short at most 1 % at tt and ss_hot, with drop_pct still between the
  specification's 2.5 % and our own 12 %.
- Today: 1.2277 % at tt, drop_pct 11.55 % (run droop_tt_base, schematic).

## Where the short cycle comes from

The logic trace of droop_tt_base shows the code at 187 from cycle 23 through the droop, the
release and the end of the run, so the loop did not move it. Two parts add up to the figure.

- The locked mean period is taken over the 160 ns before the step. In that window the wide gear
  still moved the code to 189 for cycles 19 to 22, so the mean is 1250.4 ps while the ring at
  code 187 runs at 1245.0 ps. That alone reads as 0.43 % short.
- After the release the period at code 187 fell to 1235.1 ps, 0.80 % under its own settled
  period, and came back within 40 ns. This part is analog.

Hand decks of the bias, dac, dco and outbuf with the code held at 187 (under build/hand-droop,
90 mV step with 1 ns edges, tt) gave the path. The first runs had the ring stopped, which
costs a fifth of the CPU time and shows the same vg. The table is from such a run (droop held
480 ns, 95 s of CPU).

| Time after the release | vg (V) | ibias (V) | Vsg of the DAC mirror (V) |
|---|---|---|---|
| in the droop | 0.8010 | 0.5264 | 1.1836 |
| 1 ns | 0.8369 | 0.6155 | 1.1845 |
| 10 ns | 0.8075 | 0.6151 | 1.1849 |
| 30 ns | 0.8149 | 0.6139 | 1.1861 |
| settled | 0.8143 | 0.6142 | 1.1858 |

- I_ref falls 1.6 % in the droop (dc operating points at 1.80 and 1.71 V). Of that, 1.2 %
  is XMP4 of the bias, whose source-drain voltage (vdd - nb, 0.41 V at 1.8 V) sits near the
  knee of its output curve and loses 90 mV, and 0.4 % is the output conductance of XMN8A to
  XMN8D. The mirror's source-gate voltage is then 2.2 mV lower in the droop, which is the whole
  13 mV fall of vg.
- The mirror gate carries about 1300 um2 of gate area against the gm of the 64-unit diode, so
  after the release its source-gate voltage takes tens of ns to come back. Until then the DAC
  current is low and vg sits up to 7 mV under its old level. At code 187 one millivolt of vg
  is about 0.1 % of frequency.
- The fast swings of vg at the steps (40 mV down at the droop, 28 mV up at the release, gone
  within 5 ns) shrink when the mirror's source-gate voltage moves at the step (attempt 1
  below). We read them as channel charge of the unit sources that the models move into the
  drains, which was not checked further. The fall at the droop holds the second cycle's drop
  down, so it should be kept.
- The same numbers at the other corners: the mirror's source-gate voltage falls 3.1 mV at
  ss_hot and 1.6 mV at ff_cold for the 90 mV step, and vg falls 16.3 and 10.7 mV.

## Attempts

Hand runs with the ring running (decks under build/hand-droop, not kept in the repository; tt,
code 187, droop held 200 ns, about 280 s of CPU each). Periods are at clk_out, against the
mean over 15 ns before the step. These figures use a shorter hold than the bench and serve to
compare the attempts.

| Attempt | Shortest cycle after the release | vg after the release |
|---|---|---|
| today's cells | 0.85 % short | +28 mV, then -13 mV |
| 1. 150 fF (ideal) from ibias to vss | none shorter than before the droop | +13 mV, then above its old level |
| 1'. 207 fF MIM from ibias to vss | none | +12 mV, then above |
| 2. 150 fF MIM from ibias to vss and 27 fF MIM from vdd to vg | none | +24 mV, then above |
| 2'. 102 fF and 17 fF | 0.03 % longer at worst | +24 mV, then above |

1. A capacitor from ibias to a ground-referenced node holds a fraction of the step off the
   gate. When that fraction matches the static shift (2.2 mV of 90 mV at tt, so an estimated
   2.4 % of the gate's capacitance), the mirror's source-gate voltage jumps to its new value at
   the step and the slow part is gone. It also cut the fall of vg at the droop from 40 to 27 mV.
2. The same capacitor and a small MIM from vdd to vg, which gives back the fast fall of vg at
   the step. On the droop bench at tt (run droop_tt_capA, schematic) short_pct came down to
   0.48 %, but drop_pct rose to 12.43 %, over our own 12 %. In that run the wide gear had the
   code at 189 when the step came, where droop_tt_base had it at 187, and the locked mean
   covers both codes, so the second cycle reads about 0.9 point longer against the same mean.
3. Kept: a larger MIM from vdd to vg, so that the drop stays under 12 % with the code at either
   end of the wide gear's dither. Short hand runs of the onset only, with the step placed at
   the same ring phase as in the bench (1.09 ns after a rising edge, code 187, about 65 s of
   CPU each), gave the drop of the second cycle against the period just before the step:

| Capacitor from ibias to vss | Capacitor from vdd to vg | Drop of the second cycle |
|---|---|---|
| none (today's cells) | none | 11.93 % |
| 150 fF | 27 fF | 11.89 % |
| 150 fF | 53 fF | 11.28 % |
| 102 fF | 53 fF | 11.08 % |
| 150 fF | 81 fF (kept) | 10.69 % |
| 150 fF | 111 fF | 10.08 % |

The capacitor from vdd to vg also adds to the filter's load, so the DAC's tau_ns grows (see the
result below).

A lower supply sensitivity of I_ref itself was looked at and not tried. XMP4 loses 1 % of its
current from 0.41 to 0.32 V of source-drain voltage and still 0.3 % from 0.5 to 0.6 V, so it
needs about 0.2 V more room or a cascode, and nb sits at 1.39 V on the follower XMN2.

## Result

The kept cells (XCG and XCC in the DAC) on the droop bench, schematic:

| Run | Corner | drop_pct | short_pct | Code at the step | CPU of the transient |
|---|---|---|---|---|---|
| droop_tt_base (today's cells) | tt | 11.55 % | 1.23 % | 187 | 13.6 min |
| droop_tt_capA (attempt 2) | tt | 12.43 % | 0.48 % | 189 | 12.4 min |
| droop_tt_capE (kept) | tt | 11.17 % | 0.46 % | 189 | 14.9 min |
| droop_ss_hot_capE (kept) | ss_hot | 9.05 % | 0.91 % | 144 | 12.3 min |

In droop_tt_capE no cycle within 60 ns of the release is shorter than the locked mean. The
0.46 % is a cycle 180 ns after the release at code 187 (1244.7 ps) against the locked mean of
1250.4 ps, which holds cycles at 187 and 189, so what is left of short_pct at tt is the wide
gear's dither before the droop.

At ss_hot the sign-off run of dcd2fa7 gave 10.23 % and 0.60 %. In droop_ss_hot_capE the
shortest cycle within 60 ns of the release is 0.04 % short, but the cycles from 20 to 100 ns
after it run 0.2 to 0.35 % long, and the first count after the freeze (cycle 53) came out 15.
The wide gear then moved the code from 144 to 141, and the cycles at 141 are the 0.91 %. So
at ss_hot short_pct now comes from the loop's answer to the long cycles after the release,
and it is met with less margin than before. A run of the old cells with the same trace at
ss_hot was not made, so whether that count would have read 15 without the change is not
known.

The DAC bench at tt (run droop_dac_tt_capE) gives tau_ns 5.75 and settle_ns 44.7, against 3.85
and 33.8 before, because XCC adds to the filter's load. DNL, INL, full scale and power are
unchanged. The bias bench does not include the DAC and gives the same figures (run
droop_bias_tt). The loop bench at tt (run droop_loop_tt_capE, schematic) locked in 22 cycles
with ferr16_pct 0.135 %, preset_offset_pct 1.15 % and narrow_held_cycles 24, all met. The loop
bench at ss_hot and the model bench were not run again with these cells, and the model's fit
of the filter will move with tau_ns.

The compensation matches the static shift at tt. At ss_hot the shift is 3.5 % of the step and
XCG covers an estimated 2.4 %, so part of the slow dip remains there. At ff_cold (1.7 %) the
gate overshoots, which makes cycles after the release long rather than short. The closed-loop
bench gives no figure at ff_cold yet.

## Status

droop_short is met at tt (0.46 %) and ss_hot (0.91 %), and drop_pct stays between 2.5 and 12 %
at both (schematic, runs droop_tt_capE and droop_ss_hot_capE). The closed-loop bench gives no
figure at ff_cold, for the reason on the pending list, so the row stays open there.
