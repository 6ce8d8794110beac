# Reference-domain logic

The logic runs on ref_clk at 50 MHz and closes the frequency loop around the ring. It retimes
the ring's Gray count, accumulates the count error e = sum(N - count), filters it into the DAC
code and runs the start-up sequence and the modes. It is synthesisable SystemVerilog under
`rtl/`, one module a file, with shared encodings in `aclk_pkg`.

| Module | Function |
|---|---|
| sync2 | Two-flop retimer of g[4:0], Gray to binary, count per reference cycle modulo 32 |
| pi | Reciprocal of K, two-gear PI filter, integrator history for the droop freeze |
| lockdet | Lock qualifier, loss of lock, gear rule and droop freeze |
| regs | Register port, sticky flags |
| seq | Sequencer, warm start, modes and the ring controls (sel_req, start, cnt_rst) |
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
| 0x0 | ID | [7:0] | R | 0x01 | Version |
| 0x1 | CTRL | [1:0] | RW | 0 | Mode: 0 locked, 1 hold, 2 stopped. A write of 3 is refused and the mode kept |
| | | [2] | W1 | 0 | Warm start. Reads 1 until the sequencer takes it |
| | | [3] | W1 | 0 | Clear the sticky flags. Reads 0 |
| 0x2 | RATIO | [4:0] | RW | 16 | N, 8 to 16. Other values are refused, set bad_ratio and keep the old ratio |
| 0x3 | BAND | [1:0] | RW | 0 | Warm-start band, 0 is 7 stages, 1 is 5, 2 is 3. Reads the band in use. A write above 2 is refused |
| 0x4 | CODE | [7:0] | RW | 128 | Warm-start code. Reads the code at the DAC |
| 0x5 | GAIN | [7:0] | RW | 64 | round(K x 1024), K in counts per reference cycle per LSB. Values below 16 are used as 16 |
| 0x6 | STATUS | [0] | R | 0 | lock |
| | | [1] | R | 0 | lol, sticky |
| | | [2] | R | 0 | lor (0 until refmon is built) |
| | | [3] | R | 0 | cal_fail (0 until the searches are built) |
| | | [4] | R | 0 | droop, sticky, set by every freeze |
| | | [5] | R | 0 | bad_ratio, sticky |
| 0x7 | STATE | [3:0] | R | 0 | Sequencer state |
| | | [4] | R | 0 | Narrow gear |
| | | [5] | R | 0 | Freeze active |
| | | [6] | R | 0 | Freeze disarmed after a timeout |
| 0x8 | FREEZE_MAX | [7:0] | RW | 64 | Longest freeze in reference cycles. 0 turns the freeze off |

The state has its own register because STATUS has no room left for it. A sticky flag that is
set on the same edge as a clear stays set.

## Sequencer

| Code | State | What happens |
|---|---|---|
| 0 | RESET | cnt_rst high, ring stopped |
| 1 | BIAS | 32 cycles for the bias to start |
| 2 | BAND | Waits for a warm start |
| 3, 4 | DAC, GAIN | Encoded but never entered yet |
| 9 | RING_STOP | Presets loaded, sel_req 000, one cycle |
| 10 | RING_START | sel_req = 1 << BAND and start high, one cycle |
| 11 | DISCARD | e held at 0 for two retimed counts, and until the gains are ready |
| 5 | ACQUIRE | Wide gear |
| 6 | LOCKED | Narrow gear, freeze armed |
| 7 | HOLD | Code held, lock low |
| 8 | STOPPED | sel_req 000, code held, lock low |

The band, DAC and gain searches of the cold start are not built, so a cold start goes RESET,
BIAS and waits in BAND. A warm start is taken in BAND and in every running or stopped state.
It loads the band, the code and the integrator (CODE in 8.16) and takes the ring through
stopped even when it is already stopped. Counted from the edge that writes CTRL (cycle 0), the
ring is stopped at cycle 1, the start pulse is high over cycle 2, cycles 3 and 4 are DISCARD and
the first count used, at edge 6, is of the window from edge 3 to 4, the first that opened after
the pulse. An accepted RATIO write, and leaving hold, also pass through DISCARD with e cleared.
Leaving stopped goes through RING_START first. The mode is checked in DISCARD, so a warm start
written in hold or stopped mode ends in that mode.

## Loop filter and gains

Each update computes e' = e + N - count (saturated at +/-127), the integrator
I' = I - Ki e' and the code round(I' - Kp e'), both clamped to 0 to 255. A count short of N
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

- Lock is set after 8 updates in a row with |e'| <= 2 and |count - N| <= 1.
- The narrow gear is taken no sooner than 24 updates after the lock flag, with the last 16
  counts summing to 16 N +/- 1 and |e'| <= 1.
- Loss of lock is |e'| > 8 outside a freeze. It clears the lock flag, sets lol and returns to
  ACQUIRE in the wide gear with e kept.

## Droop freeze

The freeze is armed when locked in the narrow gear, unless a timeout has disarmed it. It fires
when e' is 3 or more above any of the last W values of e, where W is 8 cycles at N = 16 scaled by
16 / N (16, 14, 13, 12, 11, 10, 9, 9, 8 for N = 8 to 16). The integrator is restored to its value
W updates back, the code to that value rounded, the proportional term is dropped and e is
cleared. While frozen e stays at 0 and the filter holds. The freeze ends on the first two-cycle
count of 2 N or more.

After FREEZE_MAX frozen cycles the freeze times out. The loop then keeps its corrections and
the freeze stays disarmed until the lock qualifier has again seen 8 good updates, which happens
once the count is back at N. Without this a lasting supply step re-triggers the freeze every
few cycles and is never corrected.

## Verification

`make rtl-test` lints the RTL and the cosimulation wrapper with `verilator --lint-only -Wall`,
runs three Icarus testbenches on a behavioural ring in the testbench (`tests/logic/ring_model.sv`:
phase accumulation of N (1 + offset + droop) - K (code - 128) counts a cycle, the 3 ns RC and a
Gray counter), runs the reset test and builds `build/cosim/aclk_cosim.so`. Its figures come from
that behavioural ring, not from the model, the schematic or a layout.

| Test | Case | Result |
|---|---|---|
| warm_start | Bands 0, 1 and 2 | Stopped from reset, one start pulse with sel_req 000 before it, two counts discarded, lock at cycle 13, narrow gear at cycle 37 |
| warm_start | Modes and registers | Hold, stopped, ratio refusal and change, flags, read-back: all checks pass |
| loop_run | main (GAIN 61, true K) | Lock at cycle 22, ferr16 0.117% |
| loop_run | 13 cases, true K 0.58 to 1.73 of GAIN | All within 0.5%, lock by cycle 34, worst 0.401% |
| freeze | 2.5 to 8% droops of 10 to 40 cycles | Freeze 5 to 8 cycles after onset, right restore, ring at most 0.22% fast after release |
| freeze | 3% for 100 cycles, FREEZE_MAX 64 | Listed miss: 2.46% fast after release |
| freeze | 3% for 100 cycles, FREEZE_MAX 128 | 0.22% fast after release |
| freeze | 2000 locked cycles, 0.3% random error a cycle | 137 counts off N, no freeze, lock held |
| freeze | Lasting 5% step | Freeze held 64 cycles, one loss of lock, back at N and locked 239 cycles after the timeout, -0.070% over the last 64 cycles |
| reset | Icarus, all outputs and 16 register reads | unknown_outputs = 0 |

ferr16 is the ring's phase advance from the edge of cycle 25 to that of cycle 41 against 16 N.
The aim of 0.3% with K off by 0.58 to 1.73 is not met in the four loop-run cases at 0.58, at
0.320%, 0.357%, 0.392% and 0.401%. There the loop runs at 0.93 MHz and has not finished paying
back the 3-count step by cycle 25. A wider gear would reach it but leaves the architecture's
2 MHz.

The 100-cycle droop misses because a droop longer than FREEZE_MAX is taken as a new supply level.
The loop corrects it after the timeout, and the release then runs the ring fast. A FREEZE_MAX
above the longest droop to be ridden through avoids it.

`make loop-behavioural` closes the same loop in ngspice through d_cosim (`bench/loop_behavioural.sp`).
The ring is a B-source phase integrator with a sine output into an adc_bridge, the DAC is a
sum of the bridged code bits into a 3 ns RC, and the select flop and Gray counter are XSPICE
gates. The host presets code 128, 1% slow on this ring, with GAIN 61 and BAND 0. In the run made
on this tree it printed lock_cycles = 22 and ferr16_pct = 0.1169, in 1.4 s of ngspice CPU. It is a design aid and no
sign-off figure.

## Cosimulation

`bench/cosim/aclk_cosim.sv` wraps aclk_logic for d_cosim with one input vector
{ref_clk, rst_n, g[4:0]} and one output vector {code[7:0], sel_req[2:0], start, cnt_rst, lock}.
Its host polls ID until it reads the version, writes RATIO, GAIN, FREEZE_MAX, BAND and CODE one a
cycle, reads back RATIO, GAIN and FREEZE_MAX and writes CTRL with the warm start. A warm start
written during BIAS is taken as BIAS ends. Because BAND and CODE read the band and code in use,
the host reads them back on the two cycles after RING_START, before the loop moves the code,
and then reads the mode field of CTRL. The presets and BIAS_CYCLES are parameters, set per run
with -G options of `bench/build_cosim.sh OUTDIR`.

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

- The band, DAC and gain searches of the cold start, and cal_fail.
- refmon and lor, and the relock when the reference returns.
- The ratio feed-forward from the DAC search's points. A ratio change now relocks in the wide gear from the old code.
- The noise shaper on the code fraction.
- The self-checking logic bench around the C++ model, with its unreachable-target case.
- The OpenROAD flow. A generic Yosys synthesis of aclk_logic gave 8857 cells with 756 flops.
