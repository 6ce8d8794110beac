# cascade-droop datasheet

cascade-droop is an adaptive core clock of 400 to 800 MHz for SKY130 at 1.8 V, frequency-locked to
a 50 MHz reference at ratios N of 8 to 16. Its ring oscillator runs from the core rail through a
PMOS header whose gate is referenced to vss, so a droop of the rail stretches the clock period
within two cycles, by about as much as the droop slows kit logic on the same rail. A slow
frequency-locked loop in the reference domain trims the header gate through an 8-bit DAC and
freezes while a droop lasts, so it does not pull the stretch back.

The IP is delivered as two parts:

- `aclk`, the analog macro (cells/aclk.spice): reference buffer, bias, DAC, dco, output buffer and
  Gray counter, with the kit buffers at its interface to the logic. Of its blocks only the dco is
  drawn (layout/dco.py). The others are schematics.
- `aclk_logic`, synthesisable SystemVerilog (rtl/) on ref_clk: sequencer, PI filter, lock and droop
  detection, and the register port. It is placed and routed with the tile's logic.

A C++ model of the loop (model/) runs the Verilated logic around tables measured on the
transistors, and is what we use for cold starts, relocks and long runs.

Every figure in this datasheet comes from the clean-clone CI run of 408b17c unless its text names
another run. In that run every bench simulates the capacitance-only extraction of the drawn dco,
and the other blocks as schematics with junction areas and estimated wire loads. Model figures come
from the model fitted at each corner to block runs that the same CI run made on those netlists.

## Architecture

```
ref_in -> refbuf -> ref_clk -----------------------------------> aclk_logic (50 MHz)
vdd -> bias -> DAC (code[7:0]) -> vg ----+                         ^        |
                                         v                         |        | code, sel_req,
vdd ------------------------> dco: header -> ring of 3, 5 or 7 ----+        | start, cnt_rst
                                         |                         |        |
                                         +-> outbuf -> clk_out     +-- graycnt g[4:0]
```

| Block | Function |
|---|---|
| refbuf | Schmitt trigger and inverter from ref_in to ref_clk |
| bias | Threshold-referenced current for the DAC, with start-up |
| DAC | 8-bit current-steering DAC into a poly resistor to vss, RC filter to the header gate vg. Code 0 is the fastest, 255 the slowest |
| dco | Four-slice PMOS header and boost on vring, a ring of 7 inverters with band gates after stages 3, 5 and 7, select flops clocked by the ring |
| outbuf | Restores vring swing to vdd, drives clk_out and clk_int |
| graycnt | 5-bit Gray counter of clk_int edges, sampled by the logic's two-flop retimer |

The band (3, 5 or 7 stages) changes only through stopped. The logic clears sel_req, the ring stops
on its next edge, and one start pulse with the new band's bit restarts it. The counter aliases
above 31 edges a reference cycle (1.55 GHz), which the search and the loop guard against.

## Ports

### aclk macro

| Port | Direction | Function |
|---|---|---|
| vdd | supply | Core rail, 1.8 V +/- 5 %. Feeds every analog block and the ring's header |
| vdd_dig | supply | Supply of the kit buffers at the logic interface |
| vss | supply | Ground |
| ref_in | in | 50 MHz reference, full swing |
| clk_out | out | Core clock, benched into 50 fF |
| ref_clk_l | out | Buffered reference, the logic's clock |
| g4_l to g0_l | out | Gray count of clk_int edges |
| code7_l to code0_l | in | DAC code from the logic |
| sel2_l, sel1_l, sel0_l | in | Band request, one-hot (sel2 is 3 stages, sel0 is 7) or 000 to stop |
| start_l | in | Start pulse of the ring after a band change |
| cnt_rst_l | in | Counter reset |

### aclk_logic

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | 50 MHz reference from the macro |
| rst_n | in | Reset, active low, asserted asynchronously and released after two ref_clk edges |
| g[4:0] | in | Gray count from the macro |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | Register write port, on ref_clk |
| reg_rdata[7:0] | out | Register read data, one ref_clk edge after the address |
| code[7:0] | out | DAC code, 255 from reset |
| sel_req[2:0] | out | Band request, one-hot or 000 |
| start | out | Start pulse, one reference cycle |
| cnt_rst | out | Counter reset, high in RESET |
| lock | out | Lock flag, the same as STATUS[0] |

sel_req, start and cnt_rst come straight from flops, so no decoding glitch reaches the select flops
of a running ring. The parameter BIAS_CYCLES (32) is the length of the bias wait and must be left
at its value in a product build.

## Registers

| Addr | Name | Bits | Access | Reset | Contents |
|---|---|---|---|---|---|
| 0x0 | ID | [7:0] | R | 0x02 | Version. Reads 0x00 while the registers are held in reset |
| 0x1 | CTRL | [1:0] | RW | 0 | Mode: 0 locked, 1 hold, 2 stopped. A write of 3 is refused |
| | | [2] | W1 | 0 | Warm start. Reads 1 until the sequencer takes it |
| | | [3] | W1 | 0 | Clear the sticky flags. Reads 0 |
| 0x2 | RATIO | [4:0] | RW | 16 | N, 8 to 16. Other values are refused and set bad_ratio |
| 0x3 | BAND | [1:0] | RW | 0 | Warm-start band: 0 is 7 stages, 1 is 5, 2 is 3. Reads the band in use |
| 0x4 | CODE | [7:0] | RW | 128 | Warm-start code. Reads the code at the DAC |
| 0x5 | GAIN | [7:0] | RW | 64 | round(K x 1024), K in counts per reference cycle per LSB. Written by the gain search, or by software for a warm start. Values below 16 are used as 16 |
| 0x6 | STATUS | [0] | R | 0 | lock |
| | | [1] | R | 0 | lol, loss of lock, sticky |
| | | [2] | R | 0 | lor, loss of reference, sticky |
| | | [3] | R | 0 | cal_fail, set while a failed calibration is held |
| | | [4] | R | 0 | droop, sticky, set by every freeze |
| | | [5] | R | 0 | bad_ratio, sticky |
| | | [6] | R | 0 | range, sticky, set when the loop runs with the code at its floor or at 255 |
| 0x7 | STATE | [3:0] | R | 0 | Sequencer state (table below) |
| | | [4] | R | 0 | Narrow gear |
| | | [5] | R | 0 | Freeze active |
| | | [6] | R | 0 | Freeze disarmed after a timeout |
| | | [7] | R | 0 | Pre-droop state kept after a timeout |
| 0x8 | FREEZE_MAX | [7:0] | RW | 255 | Longest droop held frozen, in reference cycles from its first freeze. 0 turns the freeze off |

A sticky flag set on the same edge as a clear stays set.

| STATE | Name | | STATE | Name |
|---|---|---|---|---|
| 0 | RESET | | 8 | STOPPED |
| 1 | BIAS | | 9 | RING_STOP |
| 2 | BAND | | 10 | RING_START |
| 3 | DAC | | 11 | DISCARD |
| 4 | GAIN | | 12 | FAIL |
| 5 | ACQUIRE | | 13 | FEED |
| 6 | LOCKED | | 14 | LOST |
| 7 | HOLD | | | |

## Operation

### Reset and first access

The registers are held until the second rising edge of ref_clk after rst_n rises, and a write
before then is lost. Software must wait at least three ref_clk cycles (60 ns) after rst_n rises
before its first write, or poll ID until it reads 0x02. The reference must run during and after
reset, because the logic has no other clock. Only the fastest band whose enable latch is set can
turn its gate on, so after any supply ramp the ring stops while the logic holds it in reset and
starts in the first band the logic requests, whatever state its select flops and latches came up
in.

### Cold start

After reset the sequencer calibrates the ring on its own. Software only writes RATIO, if N is not
16, and waits for the lock flag. RATIO should be written during BIAS, because a write after the
band search has begun restarts the search.

| Step | What happens | Time at N = 16, tt |
|---|---|---|
| BIAS | Ring stopped, 32 reference cycles for the bias to start | 0.08 to 0.70 us |
| BAND | Bands tried from 3 stages down at code 255, 8 cycles each. A band is taken when it counts at most 0.9 x 8 N | 0.26 us a band |
| DAC | Code walk down from 223 in steps of 32 to the first 8-cycle count of 8 N, then a binary search to a step of 1 | 2.6 us |
| GAIN | K from two 64-cycle counts 16 codes either side of the result, checked against the search and measured again up to three times | 2.7 us |
| DISCARD, ACQUIRE | Two counts dropped, then the wide gear until the lock flag | 0.3 us |
| LOCKED | Narrow gear, at least 24 updates after the lock flag | |

The times are those of the model on the tables of the CI run at tt. The lock flag came 6.59 us
after reset release at N = 16 and 6.19 us at N = 8. The worst ratio of 8 to 16 is the row Cold
lock below, 6.59 to 6.63 us over the three corners against 10 us. At ff and 125 C every ratio
locks too, within 6.89 us at 1.89 V and 6.41 us at 1.71 V (model fitted to the DAC and every
32nd code of each band there, coldstart bench).

The calibration fails, sets cal_fail and holds the nearest end code when band 0 at code 255 already
counts 8 N or more, when the code walk reaches code 0 short of 8 N, or when the third gain
measurement fails its check. The sequencer then waits in FAIL until a warm start, a RATIO write or
the stopped mode.

### Warm start

A warm start skips the searches. Software writes RATIO, BAND, CODE and GAIN and then CTRL with bit
2 (and the mode in bits 1:0). The sequencer loads the presets, stops the ring on the next cycle,
raises start with the band's bit on the cycle after, drops two counts and enters ACQUIRE. Counted
from the edge before the sequencer takes it, the first count used is at edge 6. A warm start
written during BIAS waits for the end of BIAS. It is taken in every other state, also in FAIL.

The usual use is to restore a calibration that software read back in lock (BAND, CODE and GAIN)
after a stop, a hold or a reset of the logic, which saves the cold start's searches. The transistor
loop run is such a start, 1.21 to 1.30 % slow and three counts of phase behind, and sets the lock
flag 22 to 23 cycles after it (loop run below). In the logic's loop-run tests a GAIN between 0.58
and 1.73 times the true K still locked within 0.5 % by cycle 34 (RTL on a behavioural ring).

### Modes

- Locked (CTRL mode 0): the loop runs, wide gear to the lock flag and narrow gear after it.
- Hold (1): the code is held and the lock flag cleared. Leaving hold resumes from the held code
  through DISCARD.
- Stopped (2): sel_req goes to 000 and the ring stops on its next edge. Leaving stopped restarts
  the ring with one start pulse.

A search runs to its end before hold or stopped is taken, and a warm start written in hold or
stopped ends in that mode.

### Ratio change

A RATIO write in ACQUIRE or LOCKED feeds the code forward from the search's points and relocks in
the wide gear. Within a band the loop is within 0.5 % of the new target 0.92 to 1.16 us after the
write (model, row Relock below) and sets the lock flag about 16 updates after the feed. A ratio
that the band in use cannot reach starts a new band search through stopped, and one that it can
reach stays in that band. The model's case of the nearest ratio change across the band search's
choice came within 0.5 % after 0.6 us at tt, 0.8 us at ss_hot and 0.4 us at ff_cold. No row is set
on it. A write in hold, stopped or any other state is kept and fed forward
when the loop resumes.

### Droop

A droop of vdd lowers the header's source-gate voltage at once, and the ring slows within two
cycles. The loop sees it as a count deficit. When the error rises by 3 counts within W cycles (16
at N = 16, about 1.2 % at every ratio) it freezes, restores the code it had before the droop's
onset and holds it. It releases on the first two-cycle count of 2 N or more. A droop longer than
FREEZE_MAX cycles is taken as a new supply level, and the loop then corrects the frequency back to
N. The pre-droop state is kept, and it is restored when the rail comes back.

### Loss of reference

With the reference gone the logic has no clock, so the code stays where it was and the ring runs on
open loop. The ring-side monitor flags the loss 3.75 reference periods after the last edge at N =
16 and 7.5 at N = 8. On the reference's return lor is set, the sequencer waits in LOST until the
count moves again and resumes through DISCARD. Gaps too short to set lor have their counts dropped
in lock.

## Specification

Rows of the specification first and our own rows after them ("own" in the Limit column). The Source
column names the bench and whether the figure comes from the extracted dco (with the other blocks
on their schematics), the schematic or the model. Every figure is from the clean-clone CI run of
408b17c.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Lowest frequency, 7 stages at code 255 (MHz) | at most 400 | 154.1 | 139.1 | 184.9 | ring bench, extracted dco |
| Highest frequency, 3 stages at code 0 (MHz) | at least 800 | 976.7 | 899.2 | 1201.0 | ring bench, extracted dco |
| Overlap of the 7- and 5-stage bands (%) | at least 10 | 33.6 | 27.6 | 35.4 | ring bench, extracted dco |
| Overlap of the 5- and 3-stage bands (%) | at least 10 | 31.7 | 26.5 | 31.8 | ring bench, extracted dco |
| Cold lock, reset release to lock flag, worst of N = 8 to 16 (us) | at most 10 | 6.59 | 6.63 | 6.63 | model |
| Relock within 0.5 % after a ratio change of one in a band (us) | at most 1.5 | 0.92 | 1.06 | 1.16 | model |
| Lock flag from a preset 1 % slow, N = 16 (reference cycles) | at most 40 | 22 | 23 | 23 | loop run, extracted dco |
| Mean frequency error over reference cycles 25 to 40 (%) | at most 0.5 | 0.038 | 0.092 | 0.027 | loop run, extracted dco |
| Narrow-gear bandwidth (MHz) | 0.3 to 0.7 | 0.481 | 0.470 | 0.516 | model |
| Wide-gear bandwidth (MHz) | at most 5 | 2.95 | 2.76 | 2.83 | model |
| Drop of the second cycle after a 90 mV, 1 ns step at 800 MHz (%) | at least 2.5 | 8.56 | 8.91 | 9.21 | droop bench, extracted dco |
| Shortest cycle against the locked mean, droop and release (%) | at most 1 | 0.445 | 0.584 | 0.660 | droop bench, extracted dco |
| Mean frequency error in lock over 1,000 reference cycles (%) | at most 0.05 | 0.0185 | 0.0167 | 0.0169 | model |
| Power at 800 MHz, clk_out into 50 fF (mW) | at most 2 at tt | 1.33 | 1.21 (printed) | 1.46 (printed) | loop run, extracted dco |
| Period jitter at 800 MHz, rms (ps), stretch row | at most 5 at ss_hot | | 0.652 | | estimate from the extracted ring's impulse sensitivity and .noise, model bench |
| Model against transistors, phase response to a 1 % error (%) | at most 20 | 1.59 | 4.62 | 2.21 | loop run, model against extracted dco |
| DAC DNL, most negative (LSB) | at least -0.5 | -0.016 | -0.020 | -0.015 | DAC bench, schematic |
| DAC DNL over 10 mismatch samples at tt, most negative (LSB) | at least -0.5 | -0.237 (sample 9) | | | DAC bench, schematic |
| Counter rate, every edge counted (MHz) | at least 1000 | 2000 | 1400 | 2000 | counter bench, schematic |
| Bias within 10 % of its final current after a supply ramp (ns) | at most 500 | 255 | 290 | 204 | bias bench, schematic |
| Failed checks of the logic bench, about 200 (failures) | 0 | 0 | 1 (missed) | 0 | RTL on the model |
| Unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| Routing and DRC violations of the logic after the stock OpenROAD flow | 0 | 0 (not in CI) | | | routed logic, hand run flow_logic |
| Worst setup or hold slack at the slow corner, 5 % derate (ns) | at least 0 | -29.678 (missed, not in CI) | | | routed logic at ss_100C_1v60, hand run flow_logic |
| Worst setup or hold slack at the fast corner, 5 % derate (ns) | at least 0 | 0.120 (not in CI) | | | routed logic at ff_n40C_1v95, hand run flow_logic |
| Preset offset of the loop run (% slow) | own, 1.0 to 1.5 | 1.21 | 1.29 | 1.30 | loop run, extracted dco |
| Cycles held in the narrow gear at the end of the loop run | own, at least 16 | 24 | 23 | 23 | loop run, extracted dco |
| Drop of the second cycle, upper bound (%) | own, at most 12 | 8.56 | 8.91 | 9.21 | droop bench, extracted dco |
| Settled stretch, 40 ns after the step to the release (%) | own, at most 12 | 13.28 (missed) | 16.87 (missed) | 15.97 (missed) | droop bench, extracted dco |
| Shortest locked cycle over 1,000 cycles, worst of N = 8 to 16 (%) | own, at most 0.5 | 0.752 (missed) | 0.613 (missed) | 0.725 (missed) | model |
| Shortest cycle after released droops and sags (%) | own, at most 1 | 1.79 (missed) | 1.43 (missed) | 1.96 (missed) | model |
| Shortest cycle after frequency drops of 2.5 to 8 % (%) | own, at most 1 | 1.77 (missed) | 1.14 (missed) | 1.94 (missed) | model |
| Shortest cycle after reference gaps of 1 to 60 periods (%) | own, at most 1 | 0.890 | 0.541 | 0.610 | model |
| Shortest cycle after droops early in lock (%) | own, at most 1 | 0.761 | 1.19 (missed) | 1.18 (missed) | model |
| Model gain against a two-code chord (%) | own, at most 10 | 2.38 | 2.02 | 2.15 | model against extracted dco |
| Band changes that restart, of 12 | own, 12 | 12 | 12 | 12 | ring bench, extracted dco |
| Narrowest pulse in a band change (%) | own, at least 40 | 43.8 | 44.1 | 40.7 | ring bench, extracted dco |
| Largest fine step at the lock points of 400 to 800 MHz (%) | own, at most 0.5 | 0.455 | 0.457 | 0.468 | ring bench, extracted dco |
| Error of a band-2 start after a 3 us supply ramp from 0 V (%) | own, at most 2 | 0.539 | 0.119 | 0.076 | powerup bench, extracted dco |
| Error of a band-2 start from each select-flop state, worst of 8 (%) | own, at most 2 | 0.512 | | | powerup bench, extracted dco |
| Error after a lasting 5 % step (%) | own, at most 0.1 | 0.0703 | | | RTL on a behavioural ring |
| Recovery after a lasting 5 % step (reference cycles) | own, at most 400 | 239 | | | RTL on a behavioural ring |
| Fastest cycle after a released droop (%) | own, at most 1 | 0.984 | | | RTL on a behavioural ring |

The lock rows at tt are also the rows for the typical corner alone, which the specification sets
apart. The specification gives power at tt only. The figures at ss_hot and ff_cold are printed by
the same bench and judged by no row. The DAC, counter and bias rows are judged at their worst
corner, and the counter's 2000 MHz is the top of its sweep, not a measured limit. The flow rows
come from hand runs, because CI does not run the flow.

The ring configuration runs the dco alone on its extraction, with vg from the DAC's schematic. In
the same CI run it gave 139.1 to 184.7 MHz at the slow end, 896.8 to 1197.1 MHz at the top, and
overlaps of 27.4 to 35.1 % and 26.4 to 31.7 % over the three corners, and 12.41 and 11.89 % at
ff, 125 C and 1.89 V with low R and C. The drawn dco is clean in DRC, matches its schematic in LVS
(283 devices and 9 ports) and carries 1123 fF of extracted wiring.

### Rows not met

Each of these rows is on the project's pending list with its figure.

- Settled stretch (own, 12 %). The ring goes on slowing for about 40 ns after a droop step, because
  the header slices' current follows the supply one for one and their floor resistors add to it. A
  fix needs a stiffer boost or a header gate referenced to vdd. The clock then stretches more than
  the logic it times, which costs frequency during a droop, not timing margin.
- Shortest locked cycle (own, 0.5 %). One count of error at N = 8 alone moves the ring by 0.49 %
  through the narrow gear.
- Shortest cycle after released droops and sags, and after frequency drops (own, 1 %). A sag or
  drop too small or too short to fire the freeze is tracked by the narrow gear, and after its
  release the code it moved runs the ring up to 1.66 % fast until the loop pays it back.
- Shortest cycle after droops early in lock (own, 1 %), at ss_hot and ff_cold. A droop before the
  settled test has passed still meets the wide gear's proportional kick after its release.
- Logic bench at ss_hot, one failure. The case ratio_across is not run, because the 3-stage band
  reaches down to 376 MHz at ss_hot and so also holds N = 8.

## Plots

![Tuning curves](plots/tuning_curves.png)

Tuning curves at clk_out, one point a band run of the ring bench. The solid lines are the extracted
dco at tt, ss_hot and ff_cold, from the clean-clone CI run of 0e99135, and the dashed ones the
schematic dco at tt, from run ds_ring_sch3 (`signoff sim signoff/aclk.toml ring --corner tt
--schematic`) on the same netlists. The other blocks are schematics in both. The dotted lines are
400 and 800 MHz.

Without the wiring of the extraction the schematic dco runs 275.2 to 1573 MHz at tt, with overlaps
of 34.4 and 29.6 %, a largest fine step of 0.471 % and every band change restarted, the narrowest
pulse 43.4 % (run ds_ring_sch3). The rows are judged on the extracted dco, and the schematic run is
shown for comparison only.

![Cold start on the model](plots/coldstart_model_tt.png)

Cold start at N = 16 on the model fitted at tt, on the tables that the model bench of the
clean-clone CI run of 0e99135 measured (model). The upper panel is the ring's mean frequency over
each reference cycle and the lower one the DAC code. The band search takes the 3-stage band at its
first try, the code walk and binary search end at code 60, and the two gain counts sit at codes 76
and 44. The lock flag comes 6.59 us after reset release. `make coldstart` makes the same plot from
a fresh model bench run.

![Loop run on transistors](plots/loop_transistors_tt.png)

The loop run of the loop bench at tt, from the clean-clone CI run of 0e99135 (extracted dco, the
other blocks on their schematics, the logic through d_cosim). The logic's bias wait is shortened to
20 cycles and the reference runs faster during it, and the host takes a warm start at band 2, code
62 (1.21 % slow), with the ring three counts behind. The lock flag is set at cycle 22 and the
narrow gear at cycle 46.

![Layout of the dco](plots/dco_layout.png)

The drawn dco, 414.3 by 62.7 um (25,987 um2), the GDS that layout/dco.py draws at this commit and
that the CI run of 0e99135 checked and extracted. The long strip is the row with its routing
channel and the block below it holds the header's resistors.

The phase noise by source, from the run that the jitter note names, is plotted in that note.

The plots are made by the scripts beside them in doc/plots/, with python3 and matplotlib:

    python3 doc/plots/tuning_curves.py doc/plots/tuning_curves.png --schematic SCHEMATIC_RUN/spec/ring/tt \
        --extracted CI/aclk/spec/ring/tt CI/aclk/spec/ring/ss_hot CI/aclk/spec/ring/ff_cold
    build/bin/aclk_model coldstart CI/aclk/spec/model/tt/tables 16 coldstart_tt.txt
    python3 doc/plots/lock_transient.py model coldstart_tt.txt doc/plots/coldstart_model_tt.png
    python3 doc/plots/lock_transient.py transistors CI/aclk/spec/loop/tt doc/plots/loop_transistors_tt.png
    python3 doc/plots/dco_layout.py build/gds/dco.gds doc/plots/dco_layout.png

where CI is the build/signoff folder of the CI run, each with a `--title` that names its run.

## Power

The loop bench prints the power of vdd alone, the supply of every analog block, with the kit
buffers of the logic interface on vdd_dig. It does not split it by block. The block benches print
their own supplies, under other conditions than the loop run:

| Block | tt | ss_hot | ff_cold | Condition | Source |
|---|---|---|---|---|---|
| Whole macro on vdd (mW) | 1.334 | 1.209 | 1.464 | Locked at 800 MHz, clk_out into 50 fF, cycles 35 to 50 | loop bench, extracted dco |
| DAC (uW) | 131 | 106 | 165 | Code 255, I_ref included | DAC bench, schematic |
| Bias (uW) | 22.3 | 17.6 | 28.8 | Settled after the supply ramp | bias bench, schematic |
| Gray counter (uW) | 194 | 182 | 210 | 800 MHz input | counter bench, schematic |
| Reference buffer (uW) | 4.7 | 4.2 | 5.6 | 50 MHz input | hand runs of bench/refbuf.sp, schematic |

The dco and the output buffer are not measured alone. The difference at tt, about 0.98 mW, is our
estimate of the two together. The DAC's current is steered between its output and vss, so its power
changes little with the code.

The routed aclk_logic takes 2.052 mW at the typical Liberty corner (hand run flow_logic of
`flow/run.sh`, activity of a gate-level run locked at N = 16 with one 5 % droop, doc/flow.md):
1.07 mW in the clock tree, 0.43 mW in the flops and 0.55 mW in the gates. That is over our own
0.5 mW, and with the macro's 1.333 mW the IP takes about 3.4 mW against its 1.5 mW budget. The
logic's slow-corner timing also misses, so its power and size are open items (below).

## Integration notes

### Supplies and decoupling

- vdd must be the rail of the logic that clk_out times, taken from the tile's own power grid near
  the macro. The droop response depends on the ring seeing the same droop as that logic, so no
  regulator or RC filter may sit between them.
- vdd_dig feeds only the kit buffers at the logic interface, and it can be the same rail. It is a
  separate pin so that vdd's current is the macro's own.
- The specification's range is 1.71 to 1.89 V from -40 to 125 C. Every bench drives vdd from an
  ideal source, and none has simulated the grid or its decoupling. The droop bench steps vdd by 90
  mV in 1 ns. The macro adds no decoupling of its own, and the decoupling of the tile sets the
  droops that the clock sees.
- The dco and the output buffer take about 0.98 mW of the 1.33 mW at 800 MHz (section Power), most
  of it through the header straight from vdd.

### Reference

- ref_in takes a full-swing 50 MHz clock on the vdd domain. The benches drive it through 1 kOhm
  with 1 ns edges. refbuf is a Schmitt trigger with thresholds of about 1.04 V rising and 0.83 V
  falling at tt (hysteresis 166 to 229 mV over the corners, hand runs, schematic).
- Only rising edges are used. The reference's phase noise passes to clk_out within the narrow
  gear's bandwidth of about 0.5 MHz, and its frequency error passes one for one.
- The reference must run from before reset release. A lost reference is flagged (lor) and the code
  held, so the clock runs open loop at its last code until the reference returns.

### Placement

- The benches assume the wire loads of cells/aclk.spice, with the logic's retimer within about 60
  um of the Gray counter and of the reference buffer, and the code bus about 80 um long. Inside the
  macro the header gate is 40 um from the DAC's filter. A layout of the whole macro is not made,
  and longer routes than these are not simulated.
- The dco is 414.3 by 62.7 um. It should sit in or at the edge of the tile it clocks, on that
  tile's grid, so that both see the same droop.
- clk_out was benched into 50 fF, about the input of a clock tree's root buffer. A larger load was
  not simulated and should be driven by that buffer.
- The Gray outputs g[4:0] change on the ring's clock and are retimed by two flops on ref_clk in the
  logic. Those flops must be kept as a synchronizer in the flow and placed together.

### Host software

A cold start after reset:

1. Wait three ref_clk cycles after rst_n rises, or poll ID until it reads 0x02.
2. Write RATIO if N is not 16.
3. Poll STATUS until lock is set, with a time-out of 15 us. The model's cold starts locked within
   6.6 us at every corner.
4. If cal_fail is set, the calibration failed. The ratio is out of reach of every band at this
   corner and supply, or the gain measurement failed its check three times.
5. Read back BAND, CODE and GAIN in lock if a later warm start is wanted.

A warm start writes RATIO, BAND, CODE and GAIN, then CTRL = 0x04 (with the wanted mode in bits
1:0), and waits for lock as above. CODE should be within about 1.5 % of the target, and GAIN within
the factors of 0.58 to 1.73 that the tests cover. A code past the band's alias is caught by the
loop's rules and restarts the search.

The STATUS flags mean:

| Flag | Meaning for software |
|---|---|
| lock | The loop is locked: eight counts in a row within one of N, with the phase error within 2 counts |
| lol | The lock was lost since the last clear (the error passed 8 counts outside a freeze) |
| lor | The reference was lost since the last clear. The code was held over the gap |
| cal_fail | The last calibration failed. The nearest end code is held until a warm start, a RATIO write or the stopped mode |
| droop | At least one droop froze the loop since the last clear |
| bad_ratio | A RATIO write was refused. The old ratio is kept |
| range | The loop ran with the code at its floor or at 255, so the band may not hold the target across the supply range |

Sticky flags are cleared by writing CTRL with bit 3 and the current mode. A flag set on the same
edge as the clear stays set.

### What the droop response gives the logic

The droop bench steps vdd down 90 mV in 1 ns at 800 MHz and times ten kit inverter delays
(sky130_fd_sc_hd__inv_1) on the same rail beside the clock. It prints the drop of the clock's
second cycle next to the slow-down of that chain:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Drop of the second clock cycle's frequency (%) | 8.56 | 8.91 | 9.21 |
| The same as a stretch of its period (%) | 9.36 | 9.78 | 10.15 |
| Kit inverter chain slowed by the same step (%) | 9.69 | 10.39 | 6.72 |
| Stretch of the mean period, 40 ns after the step to the release (%) | 13.28 | 16.87 | 15.97 |
| Shortest cycle after the release, against the locked mean (%) | 0.445 | 0.584 | 0.660 |

The figures are from the droop bench in the clean-clone CI run of 408b17c, on the extracted dco
with the other blocks on their schematics, and the chain is the kit cells' own netlist. The bench
prints the drop as 1 - T_lock / T2, and the stretch of the period in the second row is 1 / (1 -
drop) - 1, worked out here. In the second cycle the period has stretched by 97 % of the chain's
slow-down at tt, 94 % at ss_hot and 151 % at ff_cold, and 40 ns later by more than the chain at
every corner. These are the figures of one step time a corner. The drop of the second cycle
depends on where in the clock cycle the step begins, so at another step time the second cycle can
cover less of the chain's slow-down, and the logic's timing must cover the rest. In this run the
rest was about 0.3 % of the period at tt, 0.6 % at ss_hot and none at ff_cold. The logic must
also cover the first cycle after the step, which the bench does not report.
While the droop lasts the loop is frozen and the clock stays slow, for up to FREEZE_MAX cycles (5.1
us at its reset value). On the release the pre-droop code is restored and no cycle was more than
0.66 % short of the locked mean on the transistors. The model's released droops and sags reach 1.96
% (rows not met above).

A droop longer than FREEZE_MAX is taken as a new supply level, and the loop pulls the frequency
back to N on the lower rail, so the logic must meet timing at the target frequency at the low end
of the supply range. The model's lasting 90 mV step at ss_hot, below that range, loses lock 3.67 %
slow, because the 3-stage band no longer reaches 800 MHz there.

## Open items

- The logic's flow figures above come from hand runs. The flow takes 77 to 84 CPU-minutes on
  today's logic, so CI does not run it until the logic is smaller, and the slow-corner slack and
  the logic's power are missed.
- Random period jitter is 0.652 ps rms at ss_hot, an estimate from the extracted ring's impulse
  sensitivity and device noise (doc/jitter.md, with the phase noise by source in
  doc/plots/phase_noise.png). The locked dither, 6.25 ps peak from the model, and the supply
  sensitivity, 2.22 ps a millivolt, come on top of it.
