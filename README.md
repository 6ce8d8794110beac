# cascade-droop

cascade-droop is an adaptive 400 to 800 MHz core clock for SKY130 at 1.8 V. A ring of 3, 5 or 7
inverters runs from the core rail through a PMOS header, and a slow frequency-locked loop trims
the header gate against a 50 MHz reference at ratios of 8 to 16. The header gate is referenced to
vss through the DAC's resistor, so a supply droop lowers the header's drive at once and the clock
period stretches with the logic it times. The header is degenerated, so 90 mV slows the ring by
about 11 to 14 % and one code moves it by at most 0.5 %. The loop sees the droop as a count
deficit and freezes, taking back what it moved during the detection window, so the code at the
release is the code from before the droop.

The logic calibrates the clock from reset: it picks the band, walks the DAC, measures the gain and
locks, and it relocks on a ratio change, on the reference's return and on leaving hold or
stopped. The analog blocks are hand-written SPICE on the kit's devices, the reference-domain
logic is SystemVerilog, and the measurements and the loop model are C++. The benches join the
logic to the transistors through ngspice's d_cosim with Verilator, and the model runs the same
logic, Verilated, around the blocks' measured tables.

## Block diagram

```
ref_in -> REFBUF -> ref_clk ------------------------------------------+
                                                                       v
vdd -> BIAS --ibias--> DAC 8b -> R_g to vss -> RC --vg--+        LOGIC (ref_clk, 50 MHz)
                         ^ code[7:0]                     v        sync2 seq pi lockdet regs
vdd ------------------------------------------> DCO: header --vring--> ring 3/5/7     |
                                                 ^ select flops         | tap         |
                                                 |                      v             |
                                                 +--- clk_int <---- OUTBUF --> clk_out (50 fF)
                                                        |                             |
                                                        +--> GRAYCNT 5b -- g[4:0] ----+
                                     code[7:0], sel_req[2:0], start <-----------------+
```

| Block | File | Notes |
|---|---|---|
| refbuf | cells/refbuf.spice | doc/counter_refbuf.md |
| bias | cells/bias.spice | doc/dac_bias.md |
| dac | cells/dac.spice | doc/dac_bias.md |
| dco | cells/dco.spice | doc/dco.md, doc/crossings_dco.md |
| outbuf | cells/outbuf.spice | doc/dco.md |
| graycnt | cells/graycnt.spice | doc/counter_refbuf.md |
| aclk (top of the leaves) | cells/aclk.spice | kit buffers at the logic interface |
| logic | rtl/ | doc/logic.md |
| loop model | model/ | doc/model.md, doc/logic_bench.md |
| measurements | meas/ | doc/measurements.md |
| closed-loop benches | bench/closed_loop.sh | doc/closed_loop.md |

Design faults found on the way, with their cause and fix, are in `doc/failures/`, and the design
review's cases with the tests that cover them in `doc/design_review.rst`.

## Results

Figures from the schematic (junction areas and estimated wire loads, no extraction yet) and
from the loop model fitted at each corner to block runs on that schematic. Each names its bench;
the runs are named in the block notes. Limits are the specification's except where the row says
"own". Random jitter has not been estimated.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Lowest frequency, 7 stages at code 255 (MHz) | at most 400 | 217 | 192 | 264 | ring, schematic |
| Highest frequency, 3 stages at code 0 (MHz) | at least 800 | 1431 | 1357 | 1724 | ring, schematic |
| Overlap of the 7- and 5-stage bands (%) | at least 10 | 41.5 | 30.7 | 45.1 | ring, schematic |
| Overlap of the 5- and 3-stage bands (%) | at least 10 | 23.5 | 13.9 | 26.0 | ring, schematic |
| Largest fine step at the lock points, 400 to 800 MHz (%) | own, at most 0.5 | 0.456 | 0.412 | 0.483 | ring, schematic |
| Band changes that restart, of 12 | own, 12 | 12 | 12 | 12 | ring, schematic |
| Narrowest pulse in a band change (%) | own, at least 40 | 42.9 | 41.5 | 40.2 | ring, schematic |
| DAC DNL, most negative (LSB) | at least -0.5 | -0.016 | -0.020 | -0.015 | dac, schematic |
| Counter rate (MHz) | at least 1000 | 2000 (top of sweep) | 1400 | 2000 (top of sweep) | counter, schematic |
| Bias start after a supply ramp (ns) | at most 500 | 255 | 290 | 204 | bias, schematic |
| Lock from a preset 1 % slow, N = 16 (cycles) | at most 40 | 22 | 23 | 22 | loop, schematic |
| Mean frequency error, cycles 25 to 40 (%) | at most 0.5 | 0.213 | 0.190 | 0.084 | loop, schematic |
| Preset offset (% slow) | own, 1.0 to 1.5 | 1.03 | 1.07 | 1.06 | loop, schematic |
| Power at 800 MHz, 50 fF load (mW) | at most 2 at tt | 0.93 | 0.87 (printed) | 1.03 (printed) | loop, schematic |
| Model against transistors, phase (%) | at most 20 | 12.6 | 48.5 (missed) | 53.0 (missed) | loop, model against schematic |
| Drop in the second cycle after a 90 mV step (%) | at least 2.5, own at most 12 | 10.42 | 10.17 | 8.45 | droop, schematic |
| Shortest cycle against the locked period (%) | at most 1 | 0 | 0.96 | 0.15 | droop, schematic |
| Cold lock, band search included (us) | at most 10 | 6.67 | 5.93 | 6.41 | model |
| Relock after a ratio change of one (us) | at most 1.5 | 2.92 (missed) | 2.34 (missed) | 1.06 | model |
| Narrow-gear bandwidth (MHz) | 0.3 to 0.7 | 0.519 | 0.517 | 0.483 | model |
| Wide-gear bandwidth (MHz) | at most 5 | 2.52 | 2.49 | 2.97 | model |
| Mean frequency error over 1,000 cycles (%) | at most 0.05 | 0.0163 | 0.0141 | 0.0122 | model |
| Shortest locked cycle over 1,000 cycles (%) | own, at most 0.5 | 0.564 | 0.761 | 0.710 | model |
| Shortest cycle after released droops and sags (%) | own, at most 1 | 2.11 | 1.50 | 1.35 | model |
| Model gain against a two-code chord (%) | own, at most 10 | 3.8 | 3.0 | 1.8 | model against schematic |
| Logic bench failures | 0 | 0 of 136 checks | | | RTL on the model |
| Unknown outputs after reset | 0 | 0 | | | RTL in Icarus |

All figures come from the sign-off run that `.ci/run` made in a clean clone of commit 09062ff
with an empty HOME. That run took 35.6 minutes of wall time and 199 minutes of CPU on 8 cores,
over the 30 minutes and 180 CPU-minutes that CI may take; the closed-loop transients took 16.1
to 22.4 CPU-minutes (loop) and 13.5 to 18.7 (droop) against 15 each. Beside the droop's drop the
same run measured a chain of kit inverters on the drooping supply.
The open items are in `signoff/pending`.

## Running it

The main job is the sign-off of the whole configuration, after a build:

    make all && signoff run signoff/aclk.toml

The tests (C++ measurements and loop model, logic testbenches, the Icarus reset test):

    make test

`.ci/run` does both, on every configuration in `signoff/`, and prints the open items.

`signoff` is a required tool. It is not part of this project and is expected on PATH (read
`signoff help`). Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which is where this project stands now.

Other tools used: ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, g++ and GNU
make, and the sky130A PDK under `$PDK_ROOT`.

Design aids that are not sign-off figures:

    make loop-behavioural    # the logic around a behavioural ring, DAC and counter
