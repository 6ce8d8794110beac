# cascade-droop

cascade-droop is an adaptive 400 to 800 MHz core clock for SKY130 at 1.8 V. A ring of 3, 5 or 7
inverters runs from the core rail through a PMOS header, and a slow frequency-locked loop trims
the header gate against a 50 MHz reference at ratios of 8 to 16. The header gate is referenced to
vss through the DAC's resistor, so a supply droop lowers the header's drive one for one and the
clock period stretches at once with the logic it times. The loop sees the droop as a count
deficit and freezes, taking back what it moved during the detection window, so no cycle comes
out short when the supply recovers.

The analog blocks are hand-written SPICE on the kit's devices, the reference-domain logic is
SystemVerilog, and the measurements are C++. The benches join the logic to the transistors
through ngspice's d_cosim with Verilator.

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
| dco | cells/dco.spice | doc/dco.md |
| outbuf | cells/outbuf.spice | doc/dco.md |
| graycnt | cells/graycnt.spice | doc/counter_refbuf.md |
| aclk (top of the leaves) | cells/aclk.spice | kit buffers at the logic interface |
| logic | rtl/ | doc/logic.md |
| measurements | meas/ | doc/measurements.md |

## Results

Figures from the schematic (junction areas and estimated wire loads, no extraction yet), taken
from the `signoff run signoff/aclk.toml` that `.ci/run` made in a clean clone of commit f9c1032.
Limits are the specification's, but for the last four rows, which are the project's own. The
last two come from the RTL on a behavioural ring, not from transistors.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest frequency, 7 stages at code 255 | at most 400 MHz | 231.0 | 239.8 | 321.9 | ring |
| Highest frequency, 3 stages at code 0 | at least 800 MHz | 1705 | 1286 | 2239 | ring |
| Overlap of the 7- and 5-stage bands | at least 10 % | 344 | 220 | 310 | ring |
| Overlap of the 5- and 3-stage bands | at least 10 % | 365 | 243 | 318 | ring |
| DAC DNL, most negative | at least -0.5 LSB | -0.016 | -0.020 | -0.015 | dac |
| DAC DNL over 10 mismatch samples | at least -0.5 LSB | -0.238 | | | dac |
| Counter rate | at least 1000 MHz | 2000 (top of sweep) | 1400 | 2000 (top of sweep) | counter |
| Bias start after a supply ramp | at most 500 ns | 255 | 290 | 204 | bias |
| Lock from preset codes, N = 16 | at most 40 cycles | 27 | 22 | 25 | loop |
| Mean frequency error, cycles 25 to 40 | at most 0.5 % | 0.070 | 0.033 | 0.036 | loop |
| Power at 800 MHz, 50 fF load | at most 2 mW at tt | 0.90 | 0.84 (printed) | 0.98 (printed) | loop |
| Frequency drop, second cycle after a 90 mV step | at least 2.5 % | 24.8 | 19.9 | 27.7 | droop |
| Shortest cycle against the locked period | at most 1 % | 2.34 (missed) | 2.63 (missed) | 1.36 (missed) | droop |
| Band changes that restart, of 12 | 12 | 12 | 12 | 12 | ring |
| Narrowest pulse in a band change | at least 40 % | 28.9 (missed) | 44.7 | 35.1 (missed) | ring |
| Error after a lasting 5 % step, logic on a behavioural ring | at most 0.1 % | 0.070 | | | freeze |
| Cycles from the freeze timeout back to lock, same case | at most 400 | 239 | | | freeze |

The logic's reset test in Icarus leaves no output unknown (reset bench). Rows from the model
(cold lock, relock, bandwidths, mean error over 1,000 cycles, the jitter estimate and the
model's agreement with the transistors), the self-checking logic bench and the logic's flow
are not built yet.

No figure comes from the model or from an extracted layout. The open items, with their
figures and reasons, are in `signoff/pending`. In that run the closed-loop transients took 18
to 21 minutes of CPU for the loop bench and 24 to 30 minutes for the droop bench, on one thread
each, and the whole of `.ci/run` took 40 minutes on 8 cores.

## Running it

The main job is the sign-off of the whole configuration, after a build:

    make all && signoff run signoff/aclk.toml

The tests (C++ measurements, logic testbenches, the Icarus reset test):

    make test

`.ci/run` does both, on every configuration in `signoff/`, and prints the open items.

`signoff` is a required tool. It is not part of this project and is expected on PATH (read
`signoff help`). Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which is where this project stands now.

Other tools used: ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, g++ and GNU
make, and the sky130A PDK under `$PDK_ROOT`.

Design aids that are not sign-off figures:

    make loop-behavioural    # the logic around a behavioural ring, DAC and counter
