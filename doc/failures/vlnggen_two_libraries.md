# Two vlnggen libraries in one run

## What failed

The behavioural loop first had a second d_cosim library for the ring's select flop and Gray
counter, and it crashed. To tell this apart from the trace crash, two minimal vlnggen libraries
(a 2-bit and a 3-bit counter) were loaded in one 100 ns deck. ngspice hung after the initial
solution and was stopped after 10 minutes.

## Cause

Every vlnggen library defines the same Vlng class and Cosim_setup, and d_cosim opens them with
RTLD_GLOBAL, so the second library can bind to the first one's code. We did not trace it further.

## Fix

An Icarus model through ivlng was tried next. It printed "time reversal" and "event in the past"
warnings and the counter did not count. The select flop, counter and phase step of the deck are
now XSPICE gates with explicit 1 ps delays.
