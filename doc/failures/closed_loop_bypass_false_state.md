# Device bypass and the bias's false state at ff_cold

## What failed

The loop and droop benches at ff_cold (schematic, `signoff sim signoff/aclk.toml loop --corner
ff_cold`, run build/signoff/lead_loop_ff_cold) stopped in their ring points: band 0 ran 645 MHz
at code 0 and 643 MHz at code 255, and the bench found no code for the target. Neither bench
had been run at ff_cold since its decks took `.options klu bypass=1`.

## Cause

With device bypass the operating point of the ring-point deck lands on the bias's false state:
ibias sits at 1.71 V, vg at 1.88 V at time zero, and vg then falls to 8 mV within 24 ns as the
DAC's mirror starves, so the header is fully on whatever the code. The same deck with
`.options klu` alone, or with no options, gives vg = 0.568 V and ibias = 0.619 V at code 128
(hand runs of band0_c0.sp with its print lines changed, in the same run folder).

## Fix

The closed-loop decks use KLU alone. The CPU time saved by bypass is lost, and the benches'
CPU figures are measured again in the next sign-off run. The bias start itself is covered by the
bias bench, which ramps the supply.

## KLU at the fast process

With KLU alone the loop bench at ff_cold then stopped at its ring point of band 1, code 88: gmin
and source stepping both failed on a singular matrix at the bias's reference resistor, and the
transient operating point ran 15 minutes of CPU for a 24 ns point (run
build/signoff/lead2_loop_ff_cold). The same deck with the default solver converged by true gmin
stepping in 80 s of CPU. The decks at the fast process keep the default solver.

## The fast process without a starting guess

With the default solver at ff the ring point of band 2 at code 255 gave a flat clk_out (swing
5 pV) in the sign-off run of dcd2fa7, so the loop and droop benches gave no figure at ff_cold.
Dynamic gmin, true gmin and source stepping all failed there (singular matrix at the bias's
resistor string), and the transient operating point that ngspice falls back on returned a false
state: vg at -870 kV, the DAC output at 3.08 V, vring at -0.85 V and the ring's nodes below
ground, although ibias sat at its true 0.619 V (run build/signoff/ffc1, `band2_c255.log`).

The same deck with `.nodeset` of ibias (0.62 V), the DAC output, vg and vring (1.0 V each)
converged by dynamic gmin stepping and ran 806.9 MHz with the default solver and with KLU
(hand runs in build/hand-ff, 21.5 s and 16.4 s of CPU), against 808.3 MHz for the same band and
code in the ring bench. Adding the bias's inner nodes to the guess gave 807.4 MHz.

The ring points and the closed-loop decks now carry that guess, and KLU serves every corner.

A sweep of 28 ring points at ff_cold in band 1 (codes 0 to 255, every second code from 100 to
120), with the guess and KLU, needed ngspice's transient operating point at one code with the
default solver, and none with KLU and 1 TOhm from every node to ground (`.options rshunt=1e12`),
which keeps the matrix regular through gmin stepping (hand runs in build/hand-ff, `sweep.out`).
The two solvers' frequencies agreed within 0.07 %. With that setting the loop and droop benches
gave their first figures at ff_cold (runs build/signoff/ffc_loop3 and ffc_droop3, schematic):
lock in 22 cycles, ferr16 0.065 %, preset 1.04 % slow, narrow gear held 24 cycles, droop drop
10.25 %, shortest cycle 0.20 %. Their transients took 17.6 and 14.5 minutes of CPU, with every
core of the machine busy, so the loop transient at ff_cold is over its 15-minute budget.

With the cells of the top-speed rework (the boost header and the DAC's XCG and XCC) KLU failed
again at ff_cold: the loop bench's ring point of band 1 at code 88 fell back on the transient
operating point and ran over 8 minutes of CPU (run build/signoff/lead_loop_ff_cold, stopped).
A hand sweep of twelve ring points at ff_cold (bands 0 to 2, codes 0 to 255, deck of that run,
build/hand-ff2) converged at every code with the default solver, the guess and the 1 TOhm
shunt, by gmin stepping alone and in 16 to 29 s of CPU each. KLU with a 1 GOhm shunt still
failed at code 255 of bands 1 and 2. The fast process therefore keeps the default solver, with
the guess and the shunt. The two solvers' frequencies differ by up to 0.3 % at the same code,
so a bench's ring points and transient always use the same one.

The hand sweeps above ran without the sign-off's simulator settings (`ngbehavior=hsa`), and
with them the default solver failed at code 88 of band 1 as KLU had. With those settings
(build/hand-ff2, `sw2.sh`) KLU with a 1 GOhm shunt converged by gmin stepping at 19 of 20 ring
points at ff_cold, all but code 102 of band 1, which fell back on the transient operating
point. The fast process now takes that setting. The bench's searches have not been shown to
avoid a code like 102, so the operating point at ff_cold is still open.
