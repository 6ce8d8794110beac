# cascade-droop

cascade-droop is an adaptive 400 to 800 MHz core clock for SKY130 at 1.8 V. A ring of 3, 5 or 7
inverters runs from the core rail through a PMOS header, and a slow frequency-locked loop trims
the header gate against a 50 MHz reference at ratios of 8 to 16. The header gate is referenced to
vss through the DAC's resistor, so a supply droop lowers the header's drive at once and the clock
period stretches with the logic it times. The header is degenerated, so a 90 mV step lengthens
the second period at 800 MHz by 8.7 to 10.1 %, and one code moves the frequency by at most 0.5 %
(droop and ring benches, schematic, clean-clone CI run of 9053cab). The drawn dco gives 8.9 to
12.2 % and up to 0.575 % (extracted, clean-clone CI run of 3c455a0). The loop sees the droop as a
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
| dco | cells/dco.spice, layout/dco.py | doc/dco.md, doc/dco_layout.md, doc/crossings_dco.md |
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

Every figure below comes from the clean-clone CI run of 3c455a0, the sign-off run that `.ci/run`
made in a clean clone of that commit with an empty HOME. The dco is drawn by `layout/dco.py`, and
every bench of both configurations simulates its capacitance-only extraction. The other analog
blocks are schematics with junction areas and estimated wire loads. Model figures are from the
loop model, fitted at each corner to block runs that the same run made on those netlists. The
Source column names the bench. Limits are the specification's except where the row says "own".
Random jitter has not been estimated.

The drawn dco is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic
in LVS (240 devices), measures 339 by 63 um and carries 954 fF of extracted wiring. The ring
configuration on it ends in SIGNOFF PASS, with its layout fault caught. In the IP's benches the
extracted dco loses rows that the schematic met: band changes, the fine step at ss_hot, the droop
rows and the model's gain against its chords. They are on the pending list with their figures,
and the notes on the dco layout and on band changes on the extracted dco give the causes found
so far.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Lowest frequency, 7 stages at code 255 (MHz) | at most 400 | 148 | 134 | 178 | ring, extracted dco |
| Highest frequency, 3 stages at code 0 (MHz) | at least 800 | 1078 | 1057 | 1272 | ring, extracted dco |
| Overlap of the 7- and 5-stage bands (%) | at least 10 | 41.3 | 29.8 | 44.5 | ring, extracted dco |
| Overlap of the 5- and 3-stage bands (%) | at least 10 | 23.3 | 18.1 | 22.5 | ring, extracted dco |
| Largest fine step at the lock points, 400 to 800 MHz (%) | own, at most 0.5 | 0.430 | 0.575 (missed) | 0.471 | ring, extracted dco |
| Band changes that restart, of 12 | own, 12 | 9 (missed) | 8 (missed) | 6 (missed) | ring, extracted dco |
| Narrowest pulse in a band change (%) | own, at least 40 | not measured | not measured | not measured | ring, extracted dco |
| DAC DNL, most negative (LSB) | at least -0.5 | -0.015 to -0.020 | -0.020 | -0.015 to -0.020 | dac, schematic |
| DAC DNL over 10 mismatch samples, most negative (LSB) | at least -0.5 | -0.237 (sample 9) | | | dac, schematic |
| Counter rate (MHz) | at least 1000 | 1400 to 2000 | 1400 | 1400 to 2000 | counter, schematic |
| Bias start after a supply ramp (ns) | at most 500 | 204 to 290 | 290 | 204 to 290 | bias, schematic |
| Lock from a preset 1 % slow, N = 16 (cycles) | at most 40 | 22 | 25 | 21 | loop, extracted dco |
| Mean frequency error, cycles 25 to 40 (%) | at most 0.5 | 0.227 | 0.017 | 0.117 | loop, extracted dco |
| Preset offset (% slow) | own, 1.0 to 1.5 | 1.05 | 1.62 (missed) | 1.03 | loop, extracted dco |
| Cycles held in the narrow gear at the end | own, at least 16 | 24 | 17 | 25 | loop, extracted dco |
| Power at 800 MHz, 50 fF load (mW) | at most 2 at tt | 1.32 | 1.21 (printed) | 1.44 (printed) | loop, extracted dco |
| Model against transistors, phase (%) | at most 20 | 14.5 | 5.6 | 19.8 | loop, model against extracted dco |
| Drop in the second cycle after a 90 mV step (%) | at least 2.5, own at most 12 | 9.62 | 12.21 (missed) | 8.90 | droop, extracted dco |
| Shortest cycle against the locked period (%) | at most 1 | 0.74 | 0.26 | 1.36 (missed) | droop, extracted dco |
| Settled stretch, 40 ns after the step to the release (%) | own, at most 12 | 12.96 (missed) | 21.63 (missed) | 14.55 (missed) | droop, extracted dco |
| Kit inverter chain slowed by the same step (%) | none | 7.83 | 10.07 | 9.17 | droop, schematic of kit cells |
| Cold lock, band search included (us) | at most 10 | 6.37 | 6.59 | 6.63 | model |
| Relock after a ratio change of one (us) | at most 1.5 | 1.12 | never (missed) | 0.94 | model |
| Narrow-gear bandwidth (MHz) | 0.3 to 0.7 | 0.542 | 0.663 | 0.456 | model |
| Wide-gear bandwidth (MHz) | at most 5 | 2.58 | 3.27 | 2.66 | model |
| Mean frequency error over 1,000 cycles (%) | at most 0.05 | 0.0156 | 0.0168 | 0.0234 | model |
| Shortest locked cycle over 1,000 cycles (%) | own, at most 0.5 | 0.663 (missed) | 0.918 (missed) | 0.780 (missed) | model |
| Shortest cycle after released droops and sags (%) | own, at most 1 | 1.22 (missed) | 1.36 (missed) | 1.90 (missed) | model |
| Shortest cycle after frequency drops (%) | own, at most 1 | 1.10 (missed) | 1.32 (missed) | 1.87 (missed) | model |
| Shortest cycle after reference gaps (%) | own, at most 1 | 0.68 | 0.41 | 0.90 | model |
| Shortest cycle after droops early in lock (%) | own, at most 1 | 1.08 (missed) | 1.23 (missed) | 1.75 (missed) | model |
| Model gain against a two-code chord (%) | own, at most 10 | 59.9 (missed) | 117 (missed) | 14.7 (missed) | model against extracted dco |
| Logic bench failures, of 200 checks | 0 | 0 | 2 (missed) | 0 | RTL on the model |
| Unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| Error after a lasting 5 % step (%) | own, at most 0.1 | 0.0703 | | | freeze, RTL on a behavioural ring |
| Recovery after a lasting 5 % step (cycles) | own, at most 400 | 239 | | | freeze, RTL on a behavioural ring |
| Fastest cycle after a released droop (%) | own, at most 1 | 0.98 | | | freeze, RTL on a behavioural ring |

The ring configuration's own bench (the dco alone, vg from the dac cell) gives 134.1 to 177.8 MHz
at the slow end, 1054.5 to 1270.8 MHz at the top and overlaps of 29.7 to 44.4 % and 18.0 to
23.2 % over the three corners. At ss, -40 C and 1.71 V the extracted dco's top is 630 MHz, below
800 MHz (note on the dco layout, a run outside CI).

The dac, counter and bias benches print no figures of their own, so the run's report gives the
worst corner and the range over the three corners. The logic bench runs inside the model bench
on the tables that the model bench measured in the same run. Its two misses at ss_hot are slow
relocks after ratio changes across band 2 on the extracted dco's tables. On the schematic's
tables it passed at every corner.

The clean-clone run of 3c455a0 on 8 cores took 36 min 5 s of wall time and 201 CPU-minutes
(aclk 1793 s and 188 CPU-minutes, ring 253 s and 11 CPU-minutes). That is over the 30 minutes
and 180 CPU-minutes that CI may take, and stands on the pending list. The schematic's run of
9053cab took 20 min 41 s and 130 CPU-minutes. It exited with SIGNOFF FAIL for aclk, because the
pending list committed with it was written before the run; the list was then rewritten from
that run's report, which names exactly the 17 failing items that it now holds.

## Running it

The main job is the sign-off of the whole configuration, after a build:

    make all && signoff run signoff/aclk.toml

The drawn dco alone, with its DRC, LVS, extraction, range rows and layout fault:

    make layout && signoff run signoff/ring.toml

The tests (C++ measurements and loop model, logic testbenches, the Icarus reset test):

    make test

`.ci/run` does both, on every configuration in `signoff/`, and prints the open items.

`signoff` is a required tool. It is not part of this project and is expected on PATH (read
`signoff help`). Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which is where this project stands now.

Other tools used: ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, g++ and GNU
make, Python with the klayout module (`$PYTHON_EXE` or python3) for the layout, Magic, Netgen and
KLayout, which the sign-off runs, and the sky130A PDK under `$PDK_ROOT`.

Design aids that are not sign-off figures:

    make loop-behavioural    # the logic around a behavioural ring, DAC and counter
