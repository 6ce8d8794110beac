# Logic through the stock OpenROAD flow

The reference-domain logic (top module aclk_logic, the sources of RTL_SOURCES in rtl/rules.mk,
in that order) is taken through the stock OpenROAD flow (ORFS, `$FLOW_HOME`) on sky130hd by
`flow/run.sh`. It runs the flow to its final stage, simulates the synthesized netlist for the
switching activity, and reads the figures from the routed design in one OpenROAD session of its
own. It is written as a command bench with no corners, but it is not listed in signoff/aclk.toml
yet, because on today's logic the flow takes 77 to 84 CPU-minutes and CI must stay within 180
(section Figures). Until the logic is smaller it is run by hand, and the rows flow_violations,
slack_slow, slack_fast and logic_power stay on the pending list with its figures.

| File | Contents |
|---|---|
| flow/run.sh | The bench: flow, activity run, figures |
| flow/config.mk | ORFS design configuration |
| flow/aclk_logic.sdc | Constraints |
| flow/post_cts.tcl | Timing repair after the clock tree, with the SDC read again |
| flow/activity_tb.sv | Testbench of the activity run |
| flow/figures.tcl | Slack, size, antenna check and power of the routed design |

## Running it

```
flow/run.sh
```

Once the bench is listed again, `signoff sim signoff/aclk.toml flow --corner tt --out
/tmp/runs/NAME` runs it as the sign-off does. The bench has no corners of its own, because the flow times its slow and fast Liberty corners
in one run. Run by hand, `flow/run.sh` works in build/flow. The flow's folders (logs, objects,
reports, results) go under `orfs/` in the run folder, never into the source tree. NUM_CORES
is 2 unless set. `make lvs` is not called, because the flow's LVS fails as installed.

The bench prints these figures:

| Figure | Meaning |
|---|---|
| violations | routing_violations plus antenna_violations |
| routing_violations | Violations left by the detailed router (its last count) |
| antenna_violations | Nets that fail check_antennas on the routed design |
| slack_slow_ns, slack_fast_ns | Worst of setup and hold at that corner, every path group |
| setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns | The two parts of each |
| logic_power_mw | report_power of the routed design at the typical Liberty corner, activity below |
| cells, flops, clock_gates, area_um2 | Standard cells without taps and fillers, registers, kit clock gates, cell area |
| flow_wall_min, flow_cpu_min | Time of the stock flow alone |

A missing report, an unparsed figure or a failed step stops the bench with a non-zero exit.
The KLayout DRC deck of the flow is not run, so violations counts what OpenROAD itself checks.

## Constraints

| Item | Value | Why |
|---|---|---|
| ref_clk | 20 ns | The 50 MHz reference |
| ring_g0 on g[0] | 2.35 ns | g[0] rises every fourth ring edge, and the fastest ring is 1687 MHz (3 stages, code 0, ff_cold, ring bench of the dco note) |
| Derate | 0.95 early, 1.05 late, cells and nets | The specification's 5 % |
| Slow corner | sky130_fd_sc_hd__ss_100C_1v60 | The kit's slow Liberty, also sign-off's default slow corner for sky130hd |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v95 | The kit's fast Liberty, likewise |
| Register port inputs | 8 ns max, 0 min, against the mean clock arrival | The host is on ref_clk. It gets 40 % of the period |
| Outputs | 8 ns max, 0 min, against the mean clock arrival | 40 % of the period for the DAC, the ring controls and the host |
| Input drivers, output loads | sky130_fd_sc_hd__buf_2, 10 fF | A kit buffer at each end |
| Crossings between ref_clk and ring_g0 | set_max_delay 2.35 ns, no hold check | Keeps the Gray bits of one sample within one code |
| g[4:0] into sync2 | set_max_delay 2.35 ns, no hold check | The same bound for the ring's Gray count |
| rst_n | set_max_delay 5 ns, no hold check | Asynchronous assertion, the release is retimed inside |

The slow Liberty is at 1.60 V and 100 C, lower in supply and cooler than the IP's ss_hot
corner (1.71 V, 125 C), and the fast one at 1.95 V and -40 C, above ff_cold's 1.89 V. The kit
has no Liberty at the IP's own corners.

The port budgets count from the mean clock arrival at the registers (`at_mean_arrival` of
/opt/signoff/sdc.tcl). Before the tree that is the clock itself. The flow's own repair after
the tree is skipped (SKIP_CTS_REPAIR_TIMING = 1), and flow/post_cts.tcl sets
`::clock_tree_built`, reads the SDC again from ACLK_SDC and repairs. SETUP_SLACK_MARGIN and
HOLD_SLACK_MARGIN are 0.1 ns, the core utilisation 45 % and the placement density 0.65.
Synthesis reads the SystemVerilog with the slang front end.

## Activity and power

The power is that of the routed design at the typical Liberty (sky130_fd_sc_hd__tt_025C_1v80)
at 50 MHz, with the parasitics that the flow extracted. The activity comes from a run of the
synthesized netlist (1_2_yosys.v) in Icarus with the kit's functional cell models, on the
behavioural ring of tests/logic:

- warm start at N = 16, GAIN 61, ring 0.4 of a code slow so that the lock dithers between two codes;
- 100 cycles after the lock flag, a window of 1000 reference cycles (20 us) is dumped;
- one droop of 5 % for 24 cycles starts 200 cycles into the window;
- the lock flag must hold over the whole window, or the bench fails.

The VCD is read onto the routed design by instance pin names. Nets that the flow added, such
as the clock tree and repair buffers, take propagated activity. The cell models switch their
flops 1 ns after the clock and every gate at once, so glitches are not counted and the
combinational share is a lower bound. A cold start, the searches and relocks are outside the
window. ring_g0 toggles at the ring's own rate in the VCD (200 MHz at N = 16).

The issue gives 1.5 mW for the IP with its analog blocks. The loop bench at tt drew 1.332 mW
(extracted dco with the other blocks on the schematic, run window_loop_tt), which leaves
0.17 mW for the logic. Our own row logic_power holds the routed logic to 0.5 mW, so the IP's
1.5 mW needs the logic below 0.17 mW or the analog share lower.

## Figures

All figures below are from the routed layout of the logic (OpenROAD's extraction, 6_final.spef),
with the power read at the typical Liberty and the activity of the run above.

| Figure | rtl of main at 7c7766e | rtl of s5/logic at 09885d4 |
|---|---|---|
| Run | flow_main | flow_logic |
| cells | 16,473 | 15,489 |
| flops | 658 | 647 |
| clock_gates | 0 | 29 |
| area_um2 | 148,564 | 137,848 |
| violations (routing, antenna) | 0 (0, 0) | 0 (0, 0) |
| setup_slow_ns, hold_slow_ns | -29.161, 0.395 | -29.678, 0.294 |
| setup_fast_ns, hold_fast_ns | 0.998, 0.182 | 0.185, 0.120 |
| slack_slow_ns (at least 0) | -29.161 | -29.678 |
| slack_fast_ns (at least 0) | 0.182 | 0.120 |
| logic_power_mw (at most 0.5) | 4.327 | 2.052 |
| flow_wall_min, flow_cpu_min | 40.4, 77.4 | 44.8, 84.2 |

On the rtl of main the power splits into 1.76 mW in the flops, 2.03 mW in the clock tree and
0.53 mW in the gates. The 658 flops take the reference clock on every edge. With the clock gates
of s5/logic it is 0.43 mW in the flops, 1.07 mW in the clock tree (its buffers and the 29 gates)
and 0.55 mW in the gates, 2.05 mW in all against our 0.5 mW.

Three path groups miss at the slow corner on the rtl of main:

- ref_clk, -29.161 ns. The count path from sync2's second stage through the Gray decode, e, the
  filter and its products to pi's history and code registers arrives at 51.0 ns against a
  required 21.8 ns, about 130 cells deep. The design puts this whole update in one reference
  cycle so that the loop keeps its three cycles of latency, so a fix is a change of the logic.
- ring_g0, -2.353 ns. refmon's stale limit (3 N + 7) / 8 from ratio_ring to stale_ring takes
  5.4 ns against the 2.35 ns ring clock.
- The ratio crossing into refmon, -0.135 ns against its 2.35 ns bound.

On the rtl of s5/logic the ref_clk path ends at the enable of pi's code clock gate, at -29.678 ns.
refmon there takes the ratio without its ring-side flops, so the stale limit now lies on the
crossing from ref_clk and misses its 2.35 ns bound by 4.617 ns, and ring_g0 misses by 1.824 ns.
If the ratio is to be taken as static while refmon reads it, the SDC needs an exception for
that crossing with its reason, and none is written yet.

The fast corner is met on main's rtl, by 0.182 ns of hold on the reset's removal checks.
Every net routed with no violation left, and check_antennas found none.

On main's rtl the flow took 77.4 CPU-minutes on 2 cores, and 84.2 on the rtl of s5/logic. Of
the 77.4, detailed routing took 39.6 (with a second pass after the antenna repair), global
routing with its timing repair 20.5, the clock tree stage with our repair 7.0, the floorplan's
repair 3.4 and synthesis 2.2. About 10 minutes of wall time went into timing repair that could
not close the 29 ns miss. CI must stay within 180 CPU-minutes and was at about 163, so the
bench does not fit. The design is to get smaller, not the check.

Run flow_main is `signoff sim signoff/aclk.toml flow --corner tt` with the scripts of af81f3d
less one fix. Its last print stopped on an awk error after the figures session, and the steps
after the flow were run again on its results with the fix. Run flow_logic is `flow/run.sh` of
af81f3d with the rtl/ and tests/logic of s5/logic at 09885d4.

Five nets of the ring_g0 clock tree, whose buffers are named after g[0], get no parasitics:
OpenRCX writes their names with escaped brackets and OpenSTA finds no such nets when it reads
the SPEF. refmon's ring-side clock pins are therefore timed with pin loads only.

## Traps met

- The flow repairs one corner unless CORNERS is set. With CORNERS = slow fast and their Liberty
  lists, every repair sees both.
- A `set_max_delay -from` on an input port without an input delay starts no path, so the bound
  is dropped without a warning from the flow (failure note on the asynchronous inputs).
- Setting the clocks propagated in the SDC times the unbuffered clock net before the tree.
- SDC_FILE is unset when POST_CTS_TCL runs, so the path goes under ACLK_SDC.
- With clock gates in the netlist, a simulation without cell delays lets a gated flop take the
  data of its own edge. The flops' 1 ns delay in the activity run avoids it.
- OpenSTA warns that the VCD period of ring_g0 differs from the SDC's 2.35 ns. That is the
  ring at N = 16 against the fastest ring of the constraint.
