# Bands too close together for a 2.8 : 1 span

## What failed

Hand runs at tt, ss_hot and ff_cold of current-limiting headers with an always-on PMOS in
parallel (schematic, dco and outbuf alone, vg from a source through 20 kOhm and 300 fF). No
header met f_max(3) of 1.0 GHz at ss_hot, f_min(7) of 330 MHz or less at ff_cold and spans of
2.8 : 1 or less at the same time.

| Header | f_max(3), ss_hot | f_min(7), ff_cold (vg = 1.18 V) | Spans at tt |
|---|---|---|---|
| pfet_01v8_lvt 3 / 0.35 um, fixed pfet_01v8 1 / 1 um | 951 MHz | 488 MHz | about 2.3 (7) to 2.7 (3) |
| pfet_01v8 2.5 / 0.15 um and pfet_01v8_lvt 1 / 0.35 um, same fixed path | 1059 MHz | 341 MHz | 3.5 (7) and 4.5 (3) |

## Cause

At equal codes the 3-stage band runs only 1.2 to 1.45 times as fast as the 7-stage band. With
vring from a source the ratio is 1.6, because the band gates, keeper, enable load and tap
driver add a fixed delay at stage 1. A current-limited header lowers it further, because the
7-stage ring draws less current and settles at a higher vring. The whole range of 1.0 GHz
at ss_hot down to 330 MHz at ff_cold must then come mostly from the span of each band.

## Fix

Not found yet. The second header meets both range targets at the points run and keeps K at tt
between about 0.04 and 0.13 counts per reference cycle per LSB, at the cost of the span target.
Cutting the fixed delay at stage 1 is the way to get both. Halving the tap driver and a
standard-Vt band-gate PMOS changed the band frequencies by under 5 %.
