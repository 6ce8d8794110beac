# Band changes with the switched header slices

## What failed

Target: every band change of the ring bench restarts (12 of 12) and no pulse at stage 1 or
clk_int is narrower than 40 % of its band's period, at tt, ss_hot and ff_cold (schematic).

- Slices B, C and D switched by the select flops alone (run build/signoff/dco_ring_ff_cold):
  10 of 12 changes restarted at ff_cold. The changes out of the 3-stage band at code 255 never
  stopped. When q2 cleared, the header fell from four slices to one, vring fell to about 1.0 V,
  and the hold in the gate enable lifted enb2 only to 0.55 V while stage 1 was low, so the band
  gate never turned off (hand run of the 3 to 5 change from that run's deck).
- All three switched slices held on while their band gates were still enabled (runs
  build/signoff/dco_ring2_tt and dco_ring2_ss_hot): every change restarted, but the narrowest
  pulse was 12.9 % at tt and 18.5 % at ss_hot, a runt high pulse at stage 1 as the 3-stage gate
  opened with the ring at full speed.

## Cause

The stop relies on the ring slowing as the old band's gate opens. Losing three quarters of the
current starves the enable logic at the slow end, and losing none leaves the gate's turn-off
edge too slow against stage 1.

## Fix

C and D follow q2 alone, and B stays on while q1, q2 or either gate enable is set, so a stop out
of the 3-stage band drops the header from four slices to two. The enables reach the vdd domain
through a cross-coupled level shifter each. A hand run of the failing ff_cold change then
stopped and restarted, and a hand run of the ss_hot 3 to 5 change at code 0 showed no runt (the
narrowest stage-1 pulse near the stop was 43 % of the old period). The ring bench results at
every corner are in the DCO note.
