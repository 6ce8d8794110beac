# Asynchronous inputs left untimed in the stock flow

## What failed

The first SDC of the logic bounded g[4:1] and rst_n with `set_max_delay -from` on the ports
and gave them no input delay. OpenSTA then started no path at these ports, so check_setup on
the floorplan of the first flow run listed five inputs without an input delay and the four
sync2 first-stage flops as unconstrained endpoints. The bounds were silently dropped, and the
reset's recovery checks went with them.

The same SDC set every clock propagated. Before the tree is built that times ref_clk as one
unbuffered net to 658 flops, which read 5.6 ns of clock latency at the slow corner and
misled the repair in the floorplan.

## Cause

- A path delay exception only narrows paths that exist. An input port without an input delay
  has no arrival, so no path starts there and the exception matches nothing.
- ORFS sets the clocks propagated itself once the tree is built.

## Fix

- The asynchronous inputs take a zero input delay against ref_clk as a start, and the
  set_max_delay and set_false_path -hold that follow give their real bound. check_setup on the
  routed design is clean.
- The SDC leaves the clocks ideal. The post-tree step reads the SDC again with
  `::clock_tree_built` set, which also moves the port budgets to the mean clock arrival.
