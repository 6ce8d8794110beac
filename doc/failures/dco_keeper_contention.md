# Bands collapse at low vring

## What failed

With the header gate at 1.0 V (tt, hand run), the 3-stage band ran at 315 MHz and the 7-stage
band at 260 MHz, so the band ratio that should be near 7 : 3 had fallen to 1.2. Stage 1 took
about 1 ns to rise while stage 3 was already high.

## Cause

Two things slowed stage 1 at low vring. The keeper (an inverter of stage 1 back onto its input)
was always on and fought every transition that the band gate drove. The band gates had their
enables at vring level, and a standard-Vt gate at 1.0 V passes only about 30 uA.

## Fix

The keeper is now a clocked inverter that is enabled only while every band enable is low, so
it holds stage 1 when the ring is stopped and never fights a running ring. The band gates use
low-Vt devices (NMOS 1 um, PMOS 3 um at 0.35 um).
