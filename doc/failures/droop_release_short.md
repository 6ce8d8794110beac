# Short cycles after the droop's release

## What failed

The droop bench at tt (schematic, `signoff sim signoff/aclk.toml droop --corner tt`) gave
drop_pct = 24.8 % and short_pct = 2.34 %, against the specification's 1 %. The loop behaved as
planned: the freeze fired on the first short count, the code stayed at 201 through the whole
droop and the release, and the count came back to 16. The short cycles come 5 to 20 ns after
the supply steps back up, and the shortest is about 10 ns after it.

## Cause

A run of the ring at a fixed code 201 with the same 90 mV step (dco, outbuf, dac and bias, no
logic, 400 ns) shows the same cycles, so the cause is analog and lies on the vg path.

| Time | vdd (V) | vg (V) | ibias (V) | Period against before |
|---|---|---|---|---|
| before | 1.800 | 0.875 | 0.614 | 0 % |
| 1 ns after the release | 1.800 | 0.896 | 0.616 | 7.6 % long |
| 10 ns after | 1.800 | 0.868 | 0.615 | 2.5 % short |
| 60 ns after | 1.800 | 0.879 | 0.614 | 1.3 % long |
| 150 ns after | 1.800 | 0.875 | 0.614 | 0 % |

The header's gate capacitance couples the step into vg, and the DAC current then undershoots
by about 1 % while the bias settles (ibias moves by about 2 mV over 50 ns). At code 201 the DCO
gives K = 0.24 counts per LSB, so one millivolt on vg is 0.35 % of frequency, and the 7 mV dip
makes cycles 2.5 % short.

## Fix

Two changes, not made yet, each of which should bring the dip under 1 %:

- Supply rejection of the DAC current: cascode the reference sink in the bias and the DAC's unit
  sources, so that a supply step moves I_ref and the mirror by well under 0.5 %, and damp the
  bias loop so it settles without the 50 ns wobble.
- A flatter DCO tuning curve near 800 MHz. With K near 0.06 counts per LSB, as the frequency
  plan intends, the same dip on vg moves the frequency four times less.

The droop_short row stays on the pending list with this figure until then.
