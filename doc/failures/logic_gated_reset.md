# Gated registers without their reset values in Verilator

## What failed

The first build with clock gates passed the four Icarus testbenches and the reset test with
identical logs, but in the model every cold start ended in FAIL in band 0 at code 255, and the
warm starts did not lock (`logic_bench tables` on the tables of run boost_model_tt, model).

## Cause

There were two. A hand run that stepped the old and the gated logic side by side in the model
(not kept) showed the first one on the first reference edge: the integrator read 0 against
ff0000 and the code 0 against 255.

- Verilator starts every register at 0 and gives no edge on the reset, so an asynchronous reset
  acts only on a clock edge. The ungated registers take their reset values on the first
  ref_clk edge, while a gated register keeps 0 until its gate first opens. Icarus starts the
  registers unknown, and the testbenches' fall of rst_n at 1 ns gave every register its reset.
- The model applied a register write on the same evaluation as the rising edge. A clock gate
  takes its enable while the clock is low, so a gate whose enable comes from the write (regs'
  writes, and a search start on a RATIO write) missed it.

## Fix

Every gate is open while the reference-domain reset is asserted, which costs one OR gate each,
and the model applies the register port with the clock low, then moves g and raises the clock.
The model with the old logic and the new order printed the same logic bench log as before.
With both changes every check listed in the note on the logic printed what it did before the
gates.

Icarus also left the enable of a gate unknown from time 0 when it was written as an expression
in the port list with an enum comparison (`state == S_BIAS`), and the search stopped in BIAS.
The enables in seq are named nets.
