# Gray counter and reference buffer

## Gray counter

graycnt counts the rising edges of clk in a 5-bit reflected Gray code on g4 to g0, with g0 the
least significant bit. Every flop is clocked from clk, so each edge changes exactly one output and
the reference-domain logic can sample the code at any time through its two retimer flops. rst
is active high and asynchronous, and clears the count to 0.

| Port | Direction | Function |
|---|---|---|
| clk | in | Counted clock, clk_int of the output buffer in the top level |
| rst | in | Asynchronous clear, active high |
| g4 to g0 | out | Gray count, full swing, each loaded by one kit buffer |
| vdd, vss | supply | Core rail |

The count is split into a fast part and a slow part.

- A twisted pair of flops (j0 and j1, with j0 taking the inverse of j1) steps through the four
  states 00, 01, 11 and 10 on every edge. j0 is g0 itself.
- g1 toggles on the edge that leaves state 01.
- g4 to g2 hold a 3-bit Gray count of every fourth edge, and toggle on the edge that leaves
  state 10. The bit to toggle is chosen by the parity of g4 to g2. When the parity is even, g2
  toggles. When it is odd, g3 toggles if g2 is high and g4 toggles if not.

| State j1 j0 | Count modulo 4 | Bit that toggles on the next edge |
|---|---|---|
| 00 | 0 | g0 |
| 01 | 1 | g1 |
| 11 | 2 | g0 |
| 10 | 3 | g2, g3 or g4 |

g1 and the upper bits sit on two gated clocks. Each gate is a latch, transparent while clk is
low, that holds the enable decoded from the twisted pair, followed by a NAND with clk. The data
inputs of the gated flops come from the gated flops alone, so they have four clock periods to
settle, and only the enable decode (one NAND and the latch) is timed within one period. The
gated flops also switch only once every four edges, which keeps the power down.

The flops are static master-slave flops with an asynchronous clear, because the ring and so clk
stop for microseconds in the stopped mode and the count must hold. Three hazards that we met on
the way are designed out as follows.

- Each flop and each latch makes its own clkp from clkb with a small inverter. A shared, heavily
  loaded clkp lagged clkb enough for a toggled value to run through master and slave on the
  falling edge.
- The slave node drives one light inverter only. q is buffered from qb outside the slave loop,
  so the pin and logic loads on q never slow the slave.
- The clock gates take clk ahead of the clock buffer, and the pins are driven by q with no
  output inverter, to keep the output delay below a period at ss_hot.

The latches need no clear. While rst is high every flop is held at 0, and the first low phase of
clk after the release loads the right enable.

Device sizes follow a few rules, and the reason for each is given beside it in the cell.

- TGs are at minimum width (0.42 um) to keep the clock load low.
- Inverters are 0.84 um PMOS over 0.42 um NMOS, and the q inverter that drives a pin is 1.26 um
  over 0.64 um for about 12 fF.
- Two-high NMOS stacks are widened to 0.64 or 0.84 um, and the NAND of each clock gate is 1 um
  throughout because it drives the clocks of up to three flops.
- The clk input inverter is 1.68 um over 0.84 um for about 12 fF on clkb.

Estimated wire loads of 0.5 fF are placed on every net inside a flop, latch or gate, 1 to 1.5 fF
on nets between them and 3 to 4 fF on clkb, gclk2b and rstb.

## Reference buffer

refbuf is a six-transistor Schmitt trigger followed by one inverter, so out follows in. The
NMOS and PMOS stacks are 1 um and 3 um wide. The feedback devices are 0.42 um and 0.84 um wide
at L = 0.3 um, which keeps the window near 0.2 V at tt and the delay short. The PMOS stack is
three times the NMOS one to hold the falling threshold above 0.6 V at slow and cold. The output
inverter (1.3 um over 0.65 um) drives one kit buffer and about 5 fF of wire.

## Results

All figures below are from the schematic, with junction areas and the estimated wire loads.

The counter figures come from `signoff sim signoff/aclk.toml counter --corner C --out
build/signoff/counter` at each corner. The bench drives clk from a 50 ps pulse through a kit
inverter, releases rst through a kit buffer 1 ns before the first edge, loads each output with a
kit buffer and 5 fF, and runs 76 edges at each of the ten frequencies. f_max_mhz is printed by
counter_figures. The power is that of the counter's own supply at 800 MHz, averaged over 64
cycles. The output delay, from clk to each output at half swing in the 800 MHz run, was read
from the same waveform files with a scratch script that is not part of the project.

| Corner | f_max_mhz | First failing frequency | Power at 800 MHz | Worst output delay at 800 MHz | CPU time of the bench |
|---|---|---|---|---|---|
| tt | 2000 | none up to 2000 MHz | 193.9 uW | 422 ps | 153 s |
| ss_hot | 1400 | 1600 MHz | 182.2 uW | 582 ps | 139 s |
| ff_cold | 2000 | none up to 2000 MHz | 210.3 uW | 313 ps | 152 s |

The count_rate row (at least 1000 MHz) is met at all three corners, and the budget of 0.25 mW at
800 MHz and tt is met. At tt and ff_cold the figure is the top of the sweep, not a measured limit.
A scratch check of the same files also found that every change of the decoded count is a single
step of +1, at every time point, in every file that passes.

The reference buffer figures come from hand runs of `bench/refbuf.sp`, with the signoff header of
each corner in place of the kit's `.lib` line. The source is a 50 MHz pulse with 0 to 100% ramps
of 1 ns, through 1 kOhm. The delay runs from the source at half swing to out at half swing in
the second period. The thresholds come from a 1 us ramp up and down through the same resistor.

| Corner | Rising delay | Falling delay | Power at 50 MHz | Rising threshold | Falling threshold | Hysteresis |
|---|---|---|---|---|---|---|
| tt | 0.332 ns | 0.315 ns | 4.7 uW | 1.043 V | 0.827 V | 216 mV |
| ss_hot | 0.392 ns | 0.329 ns | 4.2 uW | 1.011 V | 0.845 V | 166 mV |
| ff_cold | 0.279 ns | 0.286 ns | 5.6 uW | 1.067 V | 0.839 V | 229 mV |

The budgets of 0.5 ns and 0.05 mW are met at every corner.

## Crossings

We ran both blocks once by hand at the two supply and temperature crossings, with the corner
header changed and nothing else. Neither block uses a kit resistor or capacitor, so the crossing
of passives against transistors does not apply to them.

| Crossing | Counter | refbuf delay, rising and falling | refbuf hysteresis |
|---|---|---|---|
| ss, 1.71 V, -40 C | counts right at 500, 1000 and 1200 MHz, fails at 1400 and 1600 MHz | 0.398 ns, 0.443 ns | 399 mV |
| ff, 1.71 V, 125 C | counts right at 500, 1000, 1400 and 2000 MHz | 0.332 ns, 0.225 ns | 97 mV |

The counter results at the crossings come from the scratch check, which samples just before each
edge, and not from counter_figures. The count rate at ss and -40 C (1200 MHz) is lower than at
ss_hot, but still above the 1000 MHz of the specification.

## Not done

- The bench drives clk through a kit inverter. The edge of clk_int from the output buffer is not
  in these figures.
- The counter power leaves out the charge of its clk input, which the driver supplies.
- No mismatch run was made for either block.
- Neither block is drawn, so there is no extracted figure, and the wire loads are estimates.
- rst is only exercised before counting starts. A clear while counting, and a clock that stops
  and starts again as in the stopped mode, are not simulated by any bench.
- `bench/refbuf.sp` is not listed in the signoff configuration, so CI does not run it, and its
  figures above are from hand runs.
- The crossing runs covered only the frequencies in the table.
