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
avoid a code like 102, so the operating point at ff_cold was then still open.

## Operating point at every code

Target: every ring point converges at tt, ss_hot and ff_cold without ngspice's transient operating
point, in bands 0 to 2 and over a sweep of codes from 0 to 255 that holds code 102 and the codes
of the sign-off run of 00c487a. The closed-loop deck must do the same, with no more CPU time than
today and with the ring frequency at a code within 0.05 % of today's where both converge.

The sweep has every eighth code from 0 to 248, code 255, code 102 and the run's own codes: 111
ring points at tt, 113 at ss_hot and 111 at ff_cold. Each point is the bench's ring-point deck
with the corner's header and cells from that run, stopped after 50 ps, because the operating
point is all that is judged. The runs used the sign-off's start-up file (`ngbehavior=hsa`) and
were stopped at the fallback note (hand runs in build/hand of the worktree, `sweep.sh`).

Today's settings (KLU, a 1 TOhm node shunt, 1 GOhm at ff, and the guess of ibias, the DAC
output, vg and vring):

| Corner | Points | Converged | Fell back at codes |
|---|---|---|---|
| tt | 111 | 111 | none |
| ss_hot | 113 | 113 | none |
| ff_cold | 111 | 101 | 102, 144 and 224 in every band, 109 in band 1 |

The sign-off run of 00c487a already met one of them: the droop bench's ring point of band 1 at
code 109 fell back at ff_cold and ran 47 s of CPU against 17 to 32 s for its neighbours.

### Attempts

We tried the ten points that fell back at ff_cold with one change at a time:

| Change | Fell back |
|---|---|
| Guess of the bias's inner nodes added, from a converged point | 3 (code 144) |
| Guess of all 358 nodes, from code 104 of band 1 | 3 (code 224) |
| Guess of ibias, vring and the DAC output at 1.1 V times code / 255 | 3 (code 144) |
| `itl1=500` | 7 |
| `gminsteps=50` or `srcsteps=50` | 10 |
| `gmin=1e-10` | 3 (code 144) |
| Node shunt of 100 MOhm | 4 |
| Node shunt of 10 MOhm | 0, but ibias moves from 0.618 V to 0.585 V |
| Guess of all nodes from the 10 MOhm solution, 1 GOhm shunt | 6 |
| The DAC's XRF as a linear 4.7 kOhm resistor (netlist copy) | 4 |
| No `.ic` | 0 |
| `.nodeset` in place of the `.ic` | 0 |
| Ring held by 100 Ohm switches released at 0.5 ns, no `.ic` | 4 |
| Guess of ibias and vring only | 0 |

Without the `.ic` every point converges by dynamic gmin stepping, but the operating point is then
the ring's midpoint, with every band gate enabled and n1 at 0.76 V. A `.nodeset` of the held
nodes, and even of all 107 nodes of the dco in the held state, gives that same midpoint, because
gmin stepping loses the latches' state. The hold is what makes the operating point hard, and it
stays, because every run must start from a stopped ring.

Which codes fail depends on the guess alone, and none of the changes above that leaves the
circuit as it is converges everywhere. The guess of ibias and vring only, run over the whole
sweep at ff_cold, converged at the ten codes of today's guess and fell back at 13 others (codes
16, 136, 152 and 255 in every band, 111 in band 1). A third guess, of ibias, the DAC output and
vg, converged at 17 of the 23 points where one of the other two fell back.

### Fix

Every deck starts with today's guess. When ngspice prints its fallback note, the bench stops that
run, keeps its log as NAME.guess1.log, and runs the deck again with the guess of ibias and vring,
then with the third guess. A deck that falls back with all three fails the bench. The CPU time of
every attempt is counted in the deck's CPU figure.

Over the sweep the first two guesses cover every point: all 111 at ff_cold, and tt and ss_hot at
the first guess. Where the first two guesses both converge (88 points at ff_cold) they give the
same vg and ibias to six digits, and so does the third guess at the 17 points where it converged
alongside one of them. The ring point of band 1 at code 104 runs 813.776 MHz with either
guess, as in the loop bench of the sign-off run of 00c487a (schematic, 24 ns hand runs `fqG0` and
`fqF0`). Code 102 of band 1 fell back with the first guess and converged with the second at
817.798 MHz, in 30.7 s of CPU for both attempts (hand run `simtest`, through the bench's own
`simulate`).

A ring point that falls back now costs one stopped attempt of 10 to 20 s of CPU. Before, the
transient operating point ran to its end, in 47 s of CPU at code 109 in the run of 00c487a and in
over 8 minutes in the runs named above.

The node shunt stays at 1 TOhm at tt and ss_hot and at 1 GOhm at ff. A single value for every
corner was not measured. The model bench's block runs (bench/block_runs.sh) hold their rings with
the same `.ic` but carry no guess and no shunt. None of their 206 logs in the sign-off run of
00c487a fell back, though the chord run of band 0 at ff_cold needed source stepping, the last step
before the fallback, so they were left as they are.
