# cascade-droop

cascade-droop is an adaptive 400 to 800 MHz core clock for SKY130 at 1.8 V. A ring of 3, 5 or 7
inverters runs from the core rail through a PMOS header, and a slow frequency-locked loop trims
the header gate against a 50 MHz reference at ratios of 8 to 16. The header gate is referenced to
vss through the DAC's resistor, so a supply droop lowers the header's drive at once and the clock
period stretches with the logic it times. The header is degenerated, so a 90 mV step lengthens
the second period at 800 MHz by 8.7 to 10.1 %, and one code moves the frequency by at most 0.5 %
(droop and ring benches, schematic, clean-clone CI run of 9053cab). The drawn dco gives a drop of
8.6 to 9.2 % in that period and a step of up to 0.468 % a code (extracted, clean-clone CI run of
408b17c). The loop sees the droop as a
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
| jitter estimate | bench/jitter.sh | doc/jitter.md |
| closed-loop benches | bench/closed_loop.sh | doc/closed_loop.md |

Design faults found on the way, with their cause and fix, are in `doc/failures/`, and the design
review's cases with the tests that cover them in `doc/design_review.rst`. The faults that the
sign-off plants in a copy of the design, and the runs that showed each caught, are in
`doc/faults.md`.

## Results

Every figure below comes from the clean-clone CI run of 408b17c, the sign-off run that `.ci/run`
made in a clean clone of that commit with an empty HOME. The dco is drawn by `layout/dco.py`, and
every bench of both configurations simulates its capacitance-only extraction. The other analog
blocks are schematics with junction areas and estimated wire loads. Model figures are from the
loop model, fitted at each corner to block runs that the same run made on those netlists. The
Source column names the bench. Limits are the specification's except where the row says "own".
Random jitter is an estimate from the extracted ring's impulse sensitivity and device noise, made
at ss_hot only: 0.652 ps rms of period jitter against the specification's 5 ps (stretch row),
with the locked dither (6.25 ps peak, model) and the period's supply sensitivity (2.22 ps a
millivolt, extracted ring) given apart (note on the jitter estimate). The logic's flow figures come from hand runs and are not in CI (doc/flow.md).

The drawn dco is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic
in LVS (283 devices and 9 ports), and has a bounding box of 25,987 um2. Only the fastest band whose
enable latch is set can turn its gate on, so the ring starts in the requested band after any supply
ramp and from any state of its select flops (power-up rows). The ring configuration on it ends in
SIGNOFF PASS: its three corners, both overlaps at ff, 125 C and 1.89 V and its layout fault
pass. In the IP's benches the model's cold start locks at every ratio from 8 to
16 at ff and 125 C at 1.89 and 1.71 V too, and the extracted dco misses the logic bench at ss_hot
(one case that the ring at ss_hot cannot exercise), our own settled droop stretch and the model's
short-cycle rows. All of these are on the pending list with their figures.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Lowest frequency, 7 stages at code 255 (MHz) | at most 400 | 154 | 139 | 185 | ring, extracted dco |
| Highest frequency, 3 stages at code 0 (MHz) | at least 800 | 977 | 899 | 1201 | ring, extracted dco |
| Overlap of the 7- and 5-stage bands (%) | at least 10 | 33.6 | 27.6 | 35.4 | ring, extracted dco |
| Overlap of the 5- and 3-stage bands (%) | at least 10 | 31.7 | 26.5 | 31.8 | ring, extracted dco |
| Largest fine step at the lock points, 400 to 800 MHz (%) | own, at most 0.5 | 0.455 | 0.457 | 0.468 | ring, extracted dco |
| Band changes that restart, of 12 | own, 12 | 12 | 12 | 12 | ring, extracted dco |
| Narrowest pulse in a band change (%) | own, at least 40 | 43.8 | 44.1 | 40.7 | ring, extracted dco |
| Band-2 start after a 3 us supply ramp from 0 V, error (%) | own, at most 2 | 0.539 | 0.119 | 0.076 | powerup, extracted dco |
| Band-2 start from each select-flop state, worst error (%) | own, at most 2 | 0.512 | | | powerup, extracted dco |
| DAC DNL, most negative (LSB) | at least -0.5 | -0.016 | -0.020 | -0.015 | dac, schematic |
| DAC DNL over 10 mismatch samples, most negative (LSB) | at least -0.5 | -0.237 (sample 9) | | | dac, schematic |
| Counter rate (MHz) | at least 1000 | 2000 | 1400 | 2000 | counter, schematic |
| Bias start after a supply ramp (ns) | at most 500 | 255 | 290 | 204 | bias, schematic |
| Lock from a preset 1 % slow, N = 16 (cycles) | at most 40 | 22 | 23 | 23 | loop, extracted dco |
| Mean frequency error, cycles 25 to 40 (%) | at most 0.5 | 0.038 | 0.092 | 0.027 | loop, extracted dco |
| Preset offset (% slow) | own, 1.0 to 1.5 | 1.21 | 1.29 | 1.30 | loop, extracted dco |
| Cycles held in the narrow gear at the end | own, at least 16 | 24 | 23 | 23 | loop, extracted dco |
| Power at 800 MHz, 50 fF load (mW) | at most 2 at tt | 1.33 | 1.21 (printed) | 1.46 (printed) | loop, extracted dco |
| Model against transistors, phase (%) | at most 20 | 1.59 | 4.62 | 2.21 | loop, model against extracted dco |
| Drop in the second cycle after a 90 mV step (%) | at least 2.5, own at most 12 | 8.56 | 8.91 | 9.21 | droop, extracted dco |
| Shortest cycle against the locked period (%) | at most 1 | 0.45 | 0.58 | 0.66 | droop, extracted dco |
| Settled stretch, 40 ns after the step to the release (%) | own, at most 12 | 13.28 (missed) | 16.87 (missed) | 15.97 (missed) | droop, extracted dco |
| Kit inverter chain slowed by the same step (%) | none | 9.69 | 10.39 | 6.72 | droop, schematic of kit cells |
| Cold lock, band search included, worst of N = 8 to 16 (us) | at most 10 | 6.59 | 6.63 | 6.63 | model |
| Relock after a ratio change of one (us) | at most 1.5 | 0.92 | 1.06 | 1.16 | model |
| Narrow-gear bandwidth (MHz) | 0.3 to 0.7 | 0.481 | 0.470 | 0.516 | model |
| Wide-gear bandwidth (MHz) | at most 5 | 2.95 | 2.76 | 2.83 | model |
| Mean frequency error over 1,000 cycles (%) | at most 0.05 | 0.0185 | 0.0167 | 0.0169 | model |
| Shortest locked cycle over 1,000 cycles (%) | own, at most 0.5 | 0.752 (missed) | 0.613 (missed) | 0.725 (missed) | model |
| Shortest cycle after released droops and sags (%) | own, at most 1 | 1.79 (missed) | 1.43 (missed) | 1.96 (missed) | model |
| Shortest cycle after frequency drops (%) | own, at most 1 | 1.77 (missed) | 1.14 (missed) | 1.94 (missed) | model |
| Shortest cycle after reference gaps (%) | own, at most 1 | 0.89 | 0.54 | 0.61 | model |
| Shortest cycle after droops early in lock (%) | own, at most 1 | 0.76 | 1.19 (missed) | 1.18 (missed) | model |
| Model gain against a two-code chord (%) | own, at most 10 | 2.38 | 2.02 | 2.15 | model against extracted dco |
| Logic bench failures, of about 200 checks | 0 | 0 | 1 (missed) | 0 | RTL on the model |
| Unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| Error after a lasting 5 % step (%) | own, at most 0.1 | 0.0703 | | | freeze, RTL on a behavioural ring |
| Recovery after a lasting 5 % step (cycles) | own, at most 400 | 239 | | | freeze, RTL on a behavioural ring |
| Fastest cycle after a released droop (%) | own, at most 1 | 0.98 | | | freeze, RTL on a behavioural ring |

The ring configuration's own bench (the dco alone, vg from the dac cell) gives 139.1 to 184.7 MHz
at the slow end, 896.8 to 1197.1 MHz at the top and overlaps of 27.4 to 35.1 % and 26.4 to
31.7 % over the three corners, and 12.41 and 11.89 % at ff, 125 C and 1.89 V with low R and C.
At ss, -40 C and 1.71 V the extracted dco's top is 612.5 MHz, below 800 MHz, because the boost
stays off in the cold (hand run sscold_top on the drawing of 299da16), and 10 of 12 band changes
restart there (runs outside CI on the drawing of f0777bd). The note on the dco crossings has the
other crossings.

The dac, counter and bias benches print no figures of their own, so the run's report gives the
worst corner and the range over the three corners. The logic bench runs inside the model bench
on the tables that the model bench measured in the same run. Its one miss at ss_hot is
ratio_across, which is not run because band 2 also holds N = 8 there (failure note on the ratio
feed past the floor).

The model's lasting 90 mV step at N = 16 loses lock at ss_hot (3.67 % slow after 800 cycles):
at ss_hot's 1.71 V less 90 mV, below the specification's supply range, the 3-stage band no
longer reaches 800 MHz with the boost's source resistor. No row is set on it.

The clean-clone run of 408b17c on 8 quiet cores at -j 8 took 44 min 27 s of wall time and 284
CPU-minutes (aclk 2123 s and 263 CPU-minutes, ring 430 s and 21 CPU-minutes), over the 30 minutes
and 180 CPU-minutes that CI may take (pending row ci_time). The configurations run one after the
other, with one bench a core. The quiet run of a784a05, before
the jitter estimate, the faults and the power-up bench, took 23 min 53 s and 163 CPU-minutes.

## Running it

Two commands on a fresh machine, from the project's root:

    make coldstart
    make ci

`make coldstart` is the main job. It builds everything, runs the model bench at tt through
`signoff sim` (the block runs that fit the model on the transistors of refbuf, bias, dac, the
extracted dco, outbuf and graycnt, then the model's cases and the logic bench on those tables),
and then a cold start of the model at N = 16 on the same tables. The trace, the lock time and
the lock plot go to `build/coldstart/` (coldstart_tt.txt, coldstart_tt.log and
coldstart_tt.png). The block runs take most of it, one ngspice process at a time. The same model
bench took 823 CPU-seconds at tt in the clean-clone CI run of 408b17c. An earlier run of the
target, on two processes, took 6 min 46 s of wall time and 10 CPU-minutes. Its lock flag came
6.585 us after reset release, and its trace matched, line for line, the one that the datasheet
plots from the tables of the clean-clone CI run of 7c7766e (model).

`make ci` passes the tests and signs off. It builds everything, runs `make test` (the C++
measurements and loop model, the logic testbenches, the Icarus reset test and the logic bench on
the typed-in rings) and then `signoff run` on every configuration in `signoff/`, one after the other
(`signoff/run_all.sh`), and prints the open items. `.ci/run` installs its packages and calls it.
Only a last line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which is where this project stands now.

| Needed | make coldstart | make ci |
|---|---|---|
| g++, GNU make | yes | yes (`.ci/run` installs them with rsync and procps) |
| ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog | yes | yes |
| Python with the klayout module (`$PYTHON_EXE` or python3), for the layout | yes | yes |
| Magic, for the dco's extraction | yes | yes |
| Netgen and KLayout, for LVS and DRC of the dco | no | yes |
| python3 with matplotlib and numpy (`PLOT_PYTHON`), for the plot | yes | no |
| The sky130A PDK under `$PDK_ROOT` (/opt/pdk when unset) | yes | yes |
| `signoff` on PATH | yes | yes |

`signoff` is a required tool. It is not part of this project and is expected on PATH (read
`signoff help`). `make tools` checks the tools, the klayout module and the PDK, and both
targets run it first. `JOBS` sets the parallel jobs of `make ci` (all cores by default).

Single configurations and benches, while working:

    make layout && signoff run signoff/ring.toml                  # the drawn dco alone
    signoff sim signoff/aclk.toml ring --corner tt --out RUN      # one bench at one corner
    make test

The datasheet, with the integration notes and the plots, is `doc/datasheet.md`.

Design aids that are not sign-off figures:

    make loop-behavioural    # the logic around a behavioural ring, DAC and counter
