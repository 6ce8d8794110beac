# Reference-domain logic

The logic runs on ref_clk at 50 MHz and closes the frequency loop around the ring. It retimes
the ring's Gray count, accumulates the count error e = sum(N - count), filters it into the DAC
code and runs the start-up sequence and the modes. It is synthesisable SystemVerilog under
`rtl/`, one module a file, with shared encodings in `aclk_pkg`.

| Module | Function |
|---|---|
| sync2 | Two-flop retimer of g[4:0], Gray to binary, count per reference cycle modulo 32 |
| refmon | Loss-of-reference monitor on g[4] |
| pi | Reciprocal of K, two-gear PI filter with the code floor, integrator history for the droop freeze and the surge restore |
| lockdet | Lock qualifier, loss of lock, gear rule, droop freeze and surge detection |
| feed | Points of the DAC search and the code feed-forward of a ratio change |
| regs | Register port, sticky flags |
| seq | Sequencer with the band, DAC and gain searches, warm start, modes, relock and the ring controls (sel_req, start, cnt_rst) |
| aclk_logic | Top level with a reset synchronizer (asynchronous assert, release after two ref_clk edges) |

aclk_logic has one parameter, BIAS_CYCLES, the length of the BIAS state in reference cycles.
The product value is 32. Transistor benches that start the bias at its DC operating point may
build the logic with a few cycles and must say so.

## Wait after reset

The registers are held in reset until the second rising edge of ref_clk after rst_n rises, and
a write made before then is lost. Software must leave at least three ref_clk cycles (60 ns)
after rst_n rises before its first write, or poll ID until it reads the version (ID reads 0x00
while the registers are held).

## Ports of aclk_logic

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | 50 MHz reference |
| rst_n | in | Reset, active low |
| g[4:0] | in | Gray count of ring edges |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | Register write port |
| reg_rdata[7:0] | out | Register read data, one ref_clk edge after the address |
| code[7:0] | out | DAC code, 0 fastest, 255 slowest, 255 from reset |
| sel_req[2:0] | out | Band request, one-hot or 000 |
| start | out | One reference cycle of start pulse after sel_req is loaded |
| cnt_rst | out | Gray counter reset, high in RESET |
| lock | out | Lock flag |

sel_req, start and cnt_rst come straight from flops so that no decoding glitch reaches the
select flops of a running ring.

## Count path and latency

The first retimer flop samples g at reference edge k, the second holds it at k + 1, and the
count of the window that closed at k is formed from the second flop. The filter register takes
it at edge k + 2, so the code applied in the window after k + 2 answers a window that closed two
edges earlier. With the DAC and its 3 ns RC this is the three cycles of latency that the gains
were designed for.

## Registers

| Addr | Name | Bits | Access | Reset | Contents |
|---|---|---|---|---|---|
| 0x0 | ID | [7:0] | R | 0x02 | Version |
| 0x1 | CTRL | [1:0] | RW | 0 | Mode: 0 locked, 1 hold, 2 stopped. A write of 3 is refused and the mode kept |
| | | [2] | W1 | 0 | Warm start. Reads 1 until the sequencer takes it |
| | | [3] | W1 | 0 | Clear the sticky flags. Reads 0 |
| 0x2 | RATIO | [4:0] | RW | 16 | N, 8 to 16. Other values are refused, set bad_ratio and keep the old ratio |
| 0x3 | BAND | [1:0] | RW | 0 | Warm-start band, 0 is 7 stages, 1 is 5, 2 is 3. Reads the band in use. A write above 2 is refused |
| 0x4 | CODE | [7:0] | RW | 128 | Warm-start code. Reads the code at the DAC |
| 0x5 | GAIN | [7:0] | RW | 64 | round(K x 1024), K in counts per reference cycle per LSB. Written by the gain search, and by software for a warm start. Values below 16 are used as 16 |
| 0x6 | STATUS | [0] | R | 0 | lock |
| | | [1] | R | 0 | lol, sticky |
| | | [2] | R | 0 | lor, sticky |
| | | [3] | R | 0 | cal_fail, set while the sequencer holds a failed calibration |
| | | [4] | R | 0 | droop, sticky, set by every freeze |
| | | [5] | R | 0 | bad_ratio, sticky |
| | | [6] | R | 0 | range, sticky, set when the loop runs with the code at the floor or at 255 |
| 0x7 | STATE | [3:0] | R | 0 | Sequencer state |
| | | [4] | R | 0 | Narrow gear |
| | | [5] | R | 0 | Freeze active |
| | | [6] | R | 0 | Freeze disarmed after a timeout |
| | | [7] | R | 0 | Pre-droop state kept after a timeout |
| 0x8 | FREEZE_MAX | [7:0] | RW | 64 | Longest freeze in reference cycles. 0 turns the freeze off |

The state has its own register because STATUS has no room left for it. A sticky flag that is
set on the same edge as a clear stays set.

## Sequencer

| Code | State | What happens |
|---|---|---|
| 0 | RESET | cnt_rst high, ring stopped |
| 1 | BIAS | BIAS_CYCLES cycles (32) for the bias to start, ring stopped |
| 2 | BAND | Band search at code 255 |
| 3 | DAC | Code search in the chosen band |
| 4 | GAIN | K from two 64-cycle counts 32 codes apart |
| 11 | DISCARD | e held at 0 for two retimed counts, and until the gains are ready |
| 5 | ACQUIRE | Wide gear |
| 6 | LOCKED | Narrow gear |
| 7 | HOLD | Code held, lock low |
| 8 | STOPPED | sel_req 000, code held, lock low |
| 9 | RING_STOP | Warm start: presets loaded, sel_req 000, one cycle |
| 10 | RING_START | sel_req = 1 << BAND and start high, one cycle |
| 12 | FAIL | Calibration failed, the nearest end code held, lock low |
| 13 | FEED | One cycle after an accepted RATIO write, code fed forward |
| 14 | LOST | Reference back but refmon still shows its loss, code held |

A cold start runs RESET, BIAS, BAND, DAC, GAIN, DISCARD, ACQUIRE and LOCKED. Every trial of the
searches changes the code or starts the ring on one edge, ignores the counts sampled on the next
three edges and adds up the counts of the following windows, 8 for a band or DAC trial and 64
for each gain count. The first window counted is the first that opened after the change.

- BAND tries band 2 (3 stages) first. Each try clears sel_req for one cycle, which stops the ring
  on its next edge, then raises start with the band's bit for one cycle, so a band change never
  happens on a running ring. A band is taken when its 8-cycle count at code 255 is at most
  0.9 x 8 N. Otherwise the next slower band is tried. Band 0 is used when no band qualifies.
- DAC continues in that band from code 223, the count at 255 being the band's own. It steps
  down by 32 until the count reaches 8 N and then halves the step on each trial, moving up
  after a count at or above 8 N and down after one below, to a step of 1. The coarse points
  (codes 255 - 32 i, up to eight) are kept for the feed-forward.
- GAIN counts 64 cycles at the DAC result + 16 and 64 at the result - 16 (moved inside 255 and
  the floor where needed). GAIN = (difference + 1) / 2 is written to the register, which is
  where the filter takes it from. The filter then starts from the DAC result.
- cal_fail is set when band 0 at code 255 already counts 8 N or more (code 255 held) or when
  the coarse walk reaches code 0 without reaching 8 N (code 0 held). The sequencer then waits
  in FAIL until a warm start, a RATIO write or the stopped mode.

On the behavioural ring of the tests a cold start takes 5.2 to 6.6 us from reset release to the
lock flag, with the count at most 18 a cycle (900 MHz) during the searches.

A warm start loads the band, the code, the integrator (CODE in 8.16) and the GAIN written by
software, clears the search's points and floor and takes the ring through stopped even when it
is already stopped. It is taken in every state from the end of BIAS on. One written during BIAS
waits for the end of BIAS, so the bias time is never cut short. Counted from the edge before the
sequencer takes it (cycle 0), the ring is stopped at cycle 1, the start pulse is high over
cycle 2, cycles 3 and 4 are DISCARD and the first count used, at edge 6, is of the window from
edge 3 to 4, the first that opened after the pulse. Leaving hold goes through DISCARD with e
cleared, and leaving stopped goes through RING_START first. The mode is checked in DISCARD, so a
warm start written in hold or stopped mode ends in that mode. A search runs to its end before
hold or stopped is taken.

## Ratio change

An accepted RATIO write in ACQUIRE or LOCKED moves to FEED on its edge and the new N is used
from there. The update on the write's own edge is the last at the old N. In FEED the code is
fed forward and loaded, and DISCARD then drops two counts, so the first count used is of the
window that opened on the code step. The lock qualifier restarts and the loop relocks in the
wide gear.

The feed-forward code is interpolated between the two search points whose 8-cycle counts
bracket 8 N, 32 (8 N - s_i) / (s_i+1 - s_i) codes below point i. Past the last point, or after a
warm start, which has no points, the code moves by (8 N - base) / (8 K) from the last point or
from the present integrator. When 8 N lies below the count at code 255, or the code would fall
under the floor or above 255, the ratio is outside the band's usable codes. FEED then starts a
new band search, which takes the ring through stopped, and DAC and GAIN follow before ACQUIRE.
A RATIO write during a search restarts it, and one in FAIL starts a new search.

## Loss of reference

refmon keeps a 3-bit Gray count of reference edges. Two flops clocked by g[4] (every 32 ring
edges, 2 to 4 reference cycles) sample it, and lor is set after 4 rising edges of g[4] with no
change of the sampled count. These flops are reset asynchronously by rst_n, because g[4] stops
with the ring. lor reaches the reference domain through two flops.

While the reference is missing the reference-domain logic has no clock, so it stops with its
code held. When the reference returns, the two retimer flops pass lor on by the second edge,
before the count of the window that spans the gap is used, and the sequencer waits in LOST
with e at 0 until refmon sees the count move again. It then goes through DISCARD to ACQUIRE, or
restarts the search when the loss came during one. lor in STATUS is sticky.

A gap too short to set lor gives one count of N (k + 1) modulo 32 for k missing cycles. The
plausibility rule below catches those that land outside N / 2 to 3 N / 2. Each of the others
moves e once, by N minus that count, and the loop corrects it like a phase step.

## Code floor and plausibility

The counter aliases at 31 counts a cycle, so a ring running above 1.55 GHz reads slow and would
pull the code further down. Three rules guard against it.

- In the DAC search a faster code never counts less than a slower one. A trial whose count is
  below that of the fastest code known to be short of the target has aliased, and it is taken
  as too fast. When this happens the floor of the band is the lowest code with a plausible
  count, and the filter, the freeze and the surge restore never go below it. With no alias seen
  the floor is 0.
- A count below N / 2 or above 3 N / 2 is implausible. It is not used. The first one sends the
  loop through DISCARD with e cleared, and a second before a plausible count starts a new
  search.
- A code held at the floor with e above 8, or at 255 with e below -8, starts a new search. This
  catches a warm start preset past the alias, whose counts may read plausible (44 counts a cycle
  read as 12 at N = 16), and a band that cannot reach the target.

The floor is only found when the search sees the alias. A band whose lowest codes alias but
whose search never reaches them relies on the last two rules. An aliased count that reads
between the slower point's count and N cannot be told from a slow one. It needs a rise of more
than 32 - N counts within one coarse step of 32 codes, a K above 0.5 counts an LSB at N = 16
against 0.08 for a fine step of 0.5 % at 800 MHz. A test case that forces it is kept
as a listed miss.

## Loop filter and gains

Each update computes e' = e + N - count (saturated at +/-127), the integrator
I' = I - Ki e' and the code round(I' - Kp e'), both clamped to the floor and 255. A count short of N
makes e positive and lowers the code, which speeds the ring. The integrator has 16 fraction
bits because the narrow integral gain is only 0.003 to 0.05 LSB per count.

The gains are set as K Kp and K Ki, divided by the K in GAIN. A restoring divider forms
2^24 / GAIN at five quotient bits a cycle (five cycles), and one more cycle multiplies it by the
four constants. The divider starts whenever GAIN changes, and DISCARD waits for it, so it
delays nothing when GAIN is written before CTRL.

| Gear | K Kp | K Ki | Bandwidth | Phase margin |
|---|---|---|---|---|
| Wide | 0.140 | 0.00105 | 2.07 MHz | 65.6 degrees |
| Narrow | 0.0388 | 0.00074 | 0.500 MHz | 59.7 degrees |

These figures are a linear estimate of the RTL's constants by `tests/logic/loop_gains.cpp`,
printed by `make rtl-test`. It models the two cycles from window to filter, the code held over
a cycle with the 3 ns RC as 0.15 of it, and the filter. They are not from the model. With K off
by 10% either way the narrow bandwidth stays within 0.458 to 0.543 MHz.

The narrow gear sits at the architecture's 0.5 MHz and 60 degrees. The wide gear keeps about
2 MHz, and we lowered its integral gain below the 60-degree value (0.0031) because the
integrator then overshoots into cycles 25 to 40 of the loop run. In hand runs of the loop-run
testbench on patched copies of `rtl/pi.sv` (not kept), the worst |ferr16| over its 13 cases was
0.540% with K Ki = 0.00307, 0.475% with 0.00210 and 0.401% with 0.00105, the value kept.

A change of Kp, from the gear or from GAIN, is bumpless. On that update the integrator takes
(Kp_old - Kp_new) e' in place of its Ki e' term, so the code does not move.

## Lock, gear and loss of lock

- Lock is set after 8 updates in a row with |e'| <= 2 and |count - N| <= 1. An update is every
  cycle of ACQUIRE and LOCKED with a plausible count while lor is low.
- The narrow gear is taken no sooner than 24 updates after the lock flag, with the last 16
  counts summing to 16 N +/- 1 and |e'| <= 1.
- Loss of lock is |e'| > 8 outside a freeze. It clears the lock flag, sets lol and returns to
  ACQUIRE in the wide gear with e kept.

## Droop freeze

The freeze is armed whenever the lock flag is set, in either gear, unless a timeout has disarmed it. It fires
when e' is 3 or more above any of the last W values of e, where W is 8 cycles at N = 16 scaled by
16 / N (16, 14, 13, 12, 11, 10, 9, 9, 8 for N = 8 to 16). The integrator is restored to its value
W updates back, the code to that value rounded, the proportional term is dropped and e is
cleared. While frozen e stays at 0 and the filter holds. The freeze ends on the first two-cycle
count of 2 N or more.

After FREEZE_MAX frozen cycles the freeze times out. The loop then keeps its corrections and
the freeze stays disarmed until the lock qualifier has again seen 8 good updates, which happens
once the count is back at N. Without this a lasting supply step re-triggers the freeze every
few cycles and is never corrected.

The pre-droop state restored by the freeze is kept after a timeout. When e then falls by 3 or
more below any of its last W values, the mirror of the freeze trigger, the supply is taken to be
back. The integrator and code return to the kept state, e is cleared and the freeze is armed
again. The kept state is dropped by the restore, by a freeze that ends on its own and by any
restart of the loop. The restore comes 7 to 12 cycles after the supply returns in the tests, and
until then the ring runs fast by what the loop corrected (2.46 % after a 3 % droop of 100
cycles), which is why the droop_3pct_100 case still misses.

The error history and the integrator history are ring buffers, so an update writes one entry of
each and the other entries keep their clocks disabled. The 16-cycle count of the gear rule is
taken from the error history (16 N - (e_k - e_k-16)), so no count history is kept. The
integrator history holds 8.4 values, so a restore lands within 1/16 LSB of the old integrator.

## Verification

`make rtl-test` lints the RTL and the cosimulation wrapper with `verilator --lint-only -Wall`,
runs four Icarus testbenches on a behavioural ring in the testbench (`tests/logic/ring_model.sv`),
runs the reset test and builds `build/cosim/aclk_cosim.so`. The ring accumulates phase at
N (1 + offset + droop) - K (code - 128) counts a cycle, or with `banded` set at
top_b - slope_b code for band b, through the 3 ns RC, and counts it in a 5-bit Gray counter that
aliases like the real one. Every figure below comes from that behavioural ring in the runs of
`make test` on this tree, not from the model, the schematic or a layout. The cases are in
`tests/cases/`, and a case that fails stays there as a listed miss.

| Test | Case | Result |
|---|---|---|
| warm_start | Bands 0, 1 and 2 | One start pulse with sel_req 000 before it, two counts discarded, lock at cycle 13, narrow gear at cycle 37 |
| warm_start | Modes and registers | Hold, stopped, ratio refusal and change, flags, read-back: all checks pass |
| loop_run | main (GAIN 61, true K) | Lock at cycle 22, ferr16 0.117% |
| loop_run | 13 cases, true K 0.58 to 1.73 of GAIN | All within 0.5%, lock by cycle 34, worst 0.392% |
| freeze | 2.5 to 8% droops of 10 to 40 cycles | Freeze 5 to 8 cycles after onset, right restore, ring at most 0.22% fast after release |
| freeze | 3% for 100 cycles, FREEZE_MAX 64 | Listed miss: 2.46% fast after release, until the surge restore |
| freeze | 3% for 100 cycles, FREEZE_MAX 128 | 0.22% fast after release |
| freeze | 2000 locked cycles, 0.3% random error a cycle | 145 counts off N, no freeze, lock held |
| freeze | Lasting 5% step | Freeze held 64 cycles, one loss of lock, back at N and locked 239 cycles after the timeout, -0.070% over the last 64 cycles |
| freeze | 3% for 100 and 5% for 200 cycles, FREEZE_MAX 64 | Pre-droop integrator restored exactly, once, 12 and 7 cycles after the release |
| sequence | Cold start at N = 16, 12, 8 (typical ring) | Bands 2, 1, 0, GAIN exact, cal_fail and range clear, lock 5.68, 6.60 and 6.64 us after reset release |
| sequence | Cold start at N = 16, 8 (fast ring, 44 counts at code 0) | Bands 2, 0, GAIN exact, lock 5.24 and 5.98 us after reset release |
| sequence | Target above every band, below every band | cal_fail, FAIL with code 0 in band 2, code 255 in band 0 |
| sequence | Write on the first edge after rst_n rises | Lost, ID reads the version on the first poll, the next write taken |
| sequence | RATIO 12 to 13, 13 to 12 in band 1 | Through FEED, within 0.5% after 0.34 us |
| sequence | RATIO 12 to 16 (outside band 1) | Band search to band 2 through stopped, one start pulse, within 0.5% after 4.98 us |
| sequence | RATIO 7, 17, 0 and 31 | Refused, bad_ratio set, lock kept |
| sequence | Reference gone 40 cycles at N = 16 | lor set, code held, 5 cycles LOST, 2 DISCARD, no cycle more than 1% fast |
| sequence | Reference gone 3 cycles at N = 16, 2 at N = 12 | No lor. At N = 12 the gap count is implausible and goes through DISCARD |
| sequence | Locked 3000 cycles at N = 8, 12 and 16 | lor never set |
| sequence | 5% droop 2 cycles after the lock flag | Freeze in the wide gear 6 cycles later |
| sequence | Band 2 steepening below code 218, the coarse trial at 191 aliased to 8 counts | Taken as too fast, floor 207, locked at code 217, error 0.250% over 64 cycles |
| sequence | The same with the trial at 191 aliased to 15 counts | Listed miss: the search ends on an aliased code, the loop's rules restart it, and it ends there again |
| sequence | Warm start at code 0 of band 2 on the fast ring (44 counts read as 12) | One search restart, range flag set, locked in band 2 at code 238, error 0.232% |
| reset | Icarus, all outputs and 16 register reads | unknown_outputs = 0 |

ferr16 is the ring's phase advance from the edge of cycle 25 to that of cycle 41 against 16 N.
The aim of 0.3% with K off by 0.58 to 1.73 is not met in the three loop-run cases at 0.58 with
GAIN 31, 102 and 143, at 0.320%, 0.357% and 0.392%. There the loop runs at 0.93 MHz and has not
finished paying back the 3-count step by cycle 25. A wider gear would reach it but leaves the
architecture's 2 MHz.

The 100-cycle droop misses because a droop longer than FREEZE_MAX is taken as a new supply level.
The loop corrects it after the timeout, and the release then runs the ring fast until e has
fallen by 3 and the kept state is restored. A FREEZE_MAX above the longest droop to be ridden
through avoids it.

In Icarus, rst_n starts unknown and falls at 1 ns in the testbenches, because refmon's flops
clocked by g[4] see no clock during reset and an asynchronous reset acts only on an edge there.

A generic Yosys synthesis (`synth -top aclk_logic` after `read_slang`) gave 13531 cells with 752
flops, of which 672 have an enable. By our count from the RTL, not from a simulation of the
netlist, about 200 of them are clocked on a reference cycle in lock: the ring buffers write one
entry of 5 bits and one of 12 bits an update, and the search, feed-forward and divider registers
hold. The first cut had 756 flops with 470 shifting every cycle.

`make loop-behavioural` closes the same loop in ngspice through d_cosim (`bench/loop_behavioural.sp`).
The ring is a B-source phase integrator with a sine output into an adc_bridge, the DAC is a
sum of the bridged code bits into a 3 ns RC, and the select flop and Gray counter are XSPICE
gates. The host presets code 128, 1% slow on this ring, with GAIN 61 and BAND 0. In the run made
on this tree it printed lock_cycles = 22 and ferr16_pct = 0.1169, in 3.3 s of ngspice CPU. It is a design aid and no
sign-off figure.

## Cosimulation

`bench/cosim/aclk_cosim.sv` wraps aclk_logic for d_cosim with one input vector
{ref_clk, rst_n, g[4:0]} and one output vector {code[7:0], sel_req[2:0], start, cnt_rst, lock}.
Its host polls ID until it reads the version, writes RATIO, GAIN, FREEZE_MAX, BAND and CODE one a
cycle, reads back RATIO, GAIN and FREEZE_MAX and writes CTRL with the warm start. A warm start
written during BIAS is taken as BIAS ends. Because BAND and CODE read the band and code in use,
the host reads them back on the two cycles after RING_START, before the loop moves the code,
and then reads the mode field of CTRL. The presets and BIAS_CYCLES are parameters, set per run
with -G options of `bench/build_cosim.sh OUTDIR`. The host writes CTRL about 17 edges after
rst_n rises, so with BIAS_CYCLES below 17 the band search starts the ring in band 2 before the
warm start stops it again. In the behavioural deck with BIAS_CYCLES = 2 the warm start came
during DAC, the host printed `host: ok` and the loop locked.

Every read-back that differs adds a line `host: mismatch NAME wrote 0xWW read 0xRR` to the
trace, and a line `host: ok` follows the last read-back when all of them matched. These lines
fall between the cycle lines, so a reader of the trace must skip them, and a bench must fail on
a mismatch or on a missing `host: ok`. `bench/loop_behavioural.sh` does both.

The wrapper writes `logic_trace.txt` in the working folder, one line per rising edge of ref_clk:

| Column | Contents |
|---|---|
| edge | Rising edge of ref_clk, counted from 1 |
| cycle | edge minus the edge before the sequencer took the warm start (the edge that wrote CTRL, unless that was during BIAS) |
| state | Sequencer state name |
| lock, gear, freeze | Lock flag, narrow gear, freeze active |
| e | Error after the edge |
| count | Count used at the edge |
| code, integrator | Code and integrator after the edge |

Note the following about the tools:

- vlnggen names its library after the first argument ending in .v, so the script passes a link
  called aclk_cosim.v. It also returns 0 when Verilator fails, so the script checks for the library.
- The file is written from C++ in the wrapper, because $fopen in a vlnggen library corrupts the heap.
- Two vlnggen libraries in one ngspice run hung, which is why the behavioural deck uses XSPICE gates.
- d_cosim delays its outputs by 1 ns unless `delay` is set. The deck sets 10 ps.

## Not built yet

- The noise shaper on the code fraction.
- The self-checking logic bench around the C++ model, with its unreachable-target case. The
  sequence cases above run on the behavioural ring only.
- The OpenROAD flow.
