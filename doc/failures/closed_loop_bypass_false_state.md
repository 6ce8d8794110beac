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
