# cascade-droop

cascade-droop is an adaptive 400 to 800 MHz core clock for SKY130 at 1.8 V. A ring of 3, 5 or 7
inverters runs from the core rail through a PMOS header, and a slow frequency-locked loop trims
the header gate against a 50 MHz reference at ratios of 8 to 16. The header gate is referenced to
vss through the DAC's resistor, so a supply droop lowers the header's drive at once and the clock
period stretches with the logic it times. The header is degenerated, so a 90 mV step lengthens
the second period at 800 MHz by 8.7 to 10.1 %, and one code moves the frequency by at most 0.5 %
(droop and ring benches, schematic, clean-clone CI run of 9053cab). The loop sees the droop as a
count deficit and freezes, taking back what it moved during the detection window, so the code at the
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

Every figure below comes from the clean-clone CI run of 9053cab, the sign-off run that `.ci/run`
made in a clean clone of that commit with an empty HOME. Its dco has slices C and D of the header
on high-Vt pfets (commit 61c0d6e). Transistor figures are from the
schematic (junction areas and estimated wire loads, no extraction yet). Model figures are from
the loop model, fitted at each corner to the block runs that the same run made on that
schematic. The Source column names the bench. Limits are the specification's except where the
row says "own". Random jitter has not been estimated.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Lowest frequency, 7 stages at code 255 (MHz) | at most 400 | 217 | 192 | 264 | ring, schematic |
| Highest frequency, 3 stages at code 0 (MHz) | at least 800 | 1409 | 1355 | 1687 | ring, schematic |
| Overlap of the 7- and 5-stage bands (%) | at least 10 | 41.5 | 30.7 | 45.2 | ring, schematic |
| Overlap of the 5- and 3-stage bands (%) | at least 10 | 25.2 | 18.3 | 27.0 | ring, schematic |
| Largest fine step at the lock points, 400 to 800 MHz (%) | own, at most 0.5 | 0.456 | 0.408 | 0.483 | ring, schematic |
| Band changes that restart, of 12 | own, 12 | 12 | 12 | 12 | ring, schematic |
| Narrowest pulse in a band change (%) | own, at least 40 | 42.9 | 41.5 | 40.2 | ring, schematic |
| DAC DNL, most negative (LSB) | at least -0.5 | -0.015 to -0.020 | -0.020 | -0.015 to -0.020 | dac, schematic |
| DAC DNL over 10 mismatch samples, most negative (LSB) | at least -0.5 | -0.237 (sample 9) | | | dac, schematic |
| Counter rate (MHz) | at least 1000 | 1400 to 2000 | 1400 | 1400 to 2000 | counter, schematic |
| Bias start after a supply ramp (ns) | at most 500 | 204 to 290 | 290 | 204 to 290 | bias, schematic |
| Lock from a preset 1 % slow, N = 16 (cycles) | at most 40 | 24 | 24 | 23 | loop, schematic |
| Mean frequency error, cycles 25 to 40 (%) | at most 0.5 | 0.041 | 0.077 | 0.025 | loop, schematic |
| Preset offset (% slow) | own, 1.0 to 1.5 | 1.31 | 1.28 | 1.03 | loop, schematic |
| Cycles held in the narrow gear at the end | own, at least 16 | 22 | 22 | 23 | loop, schematic |
| Power at 800 MHz, 50 fF load (mW) | at most 2 at tt | 0.94 | 0.87 (printed) | 1.03 (printed) | loop, schematic |
| Model against transistors, phase (%) | at most 20 | 6.82 | 3.50 | 4.25 | loop, model against schematic |
| Drop in the second cycle after a 90 mV step (%) | at least 2.5, own at most 12 | 10.07 | 9.38 | 8.73 | droop, schematic |
| Shortest cycle against the locked period (%) | at most 1 | 0.43 | 0.18 | 0.62 | droop, schematic |
| Kit inverter chain slowed by the same step (%) | none | 8.21 | 10.03 | 8.09 | droop, schematic |
| Cold lock, band search included (us) | at most 10 | 6.665 | 6.025 | 6.405 | model |
| Relock after a ratio change of one (us) | at most 1.5 | 1.24 | 2.22 (missed) | 1.08 | model |
| Narrow-gear bandwidth (MHz) | 0.3 to 0.7 | 0.493 | 0.524 | 0.484 | model |
| Wide-gear bandwidth (MHz) | at most 5 | 2.55 | 2.92 | 2.99 | model |
| Mean frequency error over 1,000 cycles (%) | at most 0.05 | 0.0168 | 0.0133 | 0.0193 | model |
| Shortest locked cycle over 1,000 cycles, locked_short_cycle (%) | own, at most 0.5 | 0.542 (missed) | 0.715 (missed) | 0.658 (missed) | model |
| Shortest cycle after released droops and sags, droop_release_short (%) | own, at most 1 | 1.64 (missed) | 1.72 (missed) | 1.47 (missed) | model |
| Shortest cycle after frequency drops, frequency_drop_short (%) | own, at most 1 | 1.25 (missed) | 1.63 (missed) | 0.990 | model |
| Shortest cycle after reference gaps, reference_gap_short (%) | own, at most 1 | 0.51 | 0.79 | 1.45 (missed) | model |
| Shortest cycle after droops early in lock, early_droop_short (%) | own, at most 1 | 1.65 (missed) | 1.15 (missed) | 1.09 (missed) | model |
| Model gain against a two-code chord (%) | own, at most 10 | 3.93 | 3.68 | 1.50 | model against schematic |
| Logic bench failures | 0 | 1 of 136 checks (missed) | | | RTL on the model |
| Unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| Error after a lasting 5 % step (%) | own, at most 0.1 | 0.0703 | | | freeze, RTL on a behavioural ring |
| Recovery after a lasting 5 % step (cycles) | own, at most 400 | 239 | | | freeze, RTL on a behavioural ring |
| Fastest cycle after a released droop (%) | own, at most 1 | 0.98 | | | freeze, RTL on a behavioural ring |

The dac, counter and bias benches print no figures of their own. For them the run's report
gives the worst corner and the range over the three corners, and the tt and ff_cold cells above
give that range. The figures of the frequency drops, reference gaps and early droops are the
model bench's r1_short_pct, gap_short_pct and early_droop_short_pct, and the model bench lists
every case that misses.

The logic bench's rings are typed in from the ring runs dco3_ring_tt, dco3_ring_ss_hot and
dco3_ring_ff_cold of the same cell, and the ring bench of this run gives the same frequencies to
the digits the rings hold. Its one miss is refloss_n8.typical.shortest_50, whose shortest cycle
after a 50-period reference gap is 0.9838 of the locked mean against 0.99. Rings typed in the
same way from the cell before the header change give the same miss (note on the logic bench,
section Rings).

Four clean-clone runs of `.ci/run` on 8 cores, each with an empty HOME, gave these times against
the 30 minutes and 180 CPU-minutes that CI may take:

| Run | Wall | CPU-minutes | Closed-loop transients (CPU-min a corner) | Machine |
|---|---|---|---|---|
| 66ad380 | 26 min 36 s | 140 | loop 8.1 to 9.5, droop 9.0 to 11.0 | two other ngspice sessions beside it |
| 28a460e | 30 min 14 s | 161 | loop 10.2 to 12.5, droop 10.5 to 14.2 | one other ngspice session beside it for most of the run |
| 6e27024 | 26 min 21 s | 155 | loop 9.4 to 11.5, droop 9.8 to 13.6 | quiet |
| 9053cab | 20 min 41 s | 130 | loop 8.0 to 9.4, droop 8.2 to 10.7 | quiet |

The runs of 9053cab and 6e27024 exited 0 with SIGNOFF OPEN, with every failing item on the
pending list. The run of 66ad380 ended in SIGNOFF FAIL, because nothing failed any more under
the pending row of model_agreement, and signoff requires such a row to be removed. The earlier
clean-clone run of 90f1f25 took 50 minutes and 346 CPU-minutes on a machine about twice as slow,
over both limits, so the margin depends on the machine. The open items are in `signoff/pending`.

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
