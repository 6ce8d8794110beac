# Droop drop above 12 % at ss_hot on the extracted dco

## What failed

- Target: droop_drop_high (our own row) at most 12 % at every corner, with the specification's
  droop_drop of at least 2.5 % still met.
- Today: drop_pct 12.21 % at ss_hot (run droop_ss_hot_0, extracted dco with the other blocks on
  the schematic, `signoff sim signoff/aclk.toml droop --corner ss_hot`). The same run gave
  t_lock_ps 1252.3 and t2_ps 1426.5 at preset code 50 of the 3-stage band. The clean-clone CI run
  of 3c455a0 gave the same 12.21 %, and 9.62 % at tt and 8.90 % at ff_cold.

## Cause

At the ss_hot lock code the header is far more supply-sensitive on the extracted dco than on the
schematic. The extracted ring runs at about 0.78 of the schematic's speed, so 800 MHz lies at code
50 (vg 0.21 V) instead of 105, where the slices sit deep in triode and the 3-stage band's boost,
whose gate follows vg, is on in weak inversion and loses more than half of its current in the
droop (failure note on the settled droop stretch, section On the extracted dco). The second
cycle comes before the ring has slowed fully, but it already carries most of that gain.

The DAC's share is the fast fall of vg at the step, which makes the header stronger for the
first few ns. Before this change 81 fF of the filter's 115 fF went to vdd (XCC) and 34 fF to vss
(C_f), so at code 50 vg fell by up to 52 mV within 10 ns of the step.

## Fix

The 34 fF of C_f moved into XCC, which is now the only filter capacitor (115 fF, 7.4 by 7.4 um,
from vdd to vg). The code steps see the same time constant, because vdd is a small-signal ground
and the capacitance at vg is unchanged. At a droop vg now falls by up to 69 mV within 10 ns.

Hand decks of the `aclk` top at code 50, ss_hot, the bench's 90 mV step with 1 ns edges, no
logic (drop against the period just before the step, at a ring phase other than the bench's):

| Deck | Largest step | Drop of the second cycle | Settled stretch | Shortest cycle after the release |
|---|---|---|---|---|
| h_ss50, before | 40 ps | 11.19 % | 21.46 % | 0.47 % short |
| h_ss50_a1, filter capacitor to vdd | 40 ps | 9.68 % | 21.46 % | 0.48 % short |
| h_ss50_20p, before | 20 ps | 11.06 % | 21.56 % | 0.02 % short |
| h_ss50_a1_20p, filter capacitor to vdd | 20 ps | 9.53 % | 21.56 % | none shorter than before |

The change takes about 1.5 points off the drop and leaves the settled stretch where it was. The
shortest cycles at 40 ps are the simulator's scatter (failure note on the droop short cycle at
ff_cold).

Droop bench at ss_hot with this change and the droop deck's 20 ps step limit (extracted dco with
the other blocks on the schematic):

| Run | drop_pct | t_lock_ps, t2_ps | First edge after the step | short_pct | settled_stretch_pct | Transient (CPU-min) |
|---|---|---|---|---|---|---|
| droop_ss_hot_0, before | 12.21 | 1252.3, 1426.5 | | 0.262 | 21.63 | 9.06 |
| droop_ss_hot_1 | 11.01 | 1249.5, 1404.0 | 1.28 ns after it | 0.006 | 21.74 | 14.85 |

In droop_ss_hot_1 the step fell just after a ring edge, so the second period starts about 2.7 ns
into the droop, as late as any phase of the ring can put it, and the 11.01 % is near the highest
that the ring's phase at the step can give. The code stayed at 50 from cycle 14 to the end.

At the other corners the same changes give drop_pct 7.48 % at tt (run droop_tt_1, against 9.62 %
in the clean-clone CI run of 3c455a0) and 10.11 % at ff_cold (run droop_ff_cold_1, against 8.90 %
in run droop_ff_cold_0, where the step fell just before a ring edge and the second period began
about 1.1 ns earlier in the droop). The row is met at every corner, and droop_drop (at least 2.5 %)
too.
