# Logic trace crashed ngspice

## What failed

The first run of `make loop-behavioural` stopped at its first time step with a segmentation
fault. A deck with the logic alone stopped with "free(): double free detected", and
`logic_trace.txt` was created but stayed empty.

## Cause

The Verilator shim that vlnggen links creates the VerilatedContext in a local unique_ptr inside
Cosim_setup, so the context is freed as soon as setup returns (read in the installed
verilator_shim.cpp). The model keeps a pointer to it, and $fopen and $fwrite keep their file
handles in that context, so the first write corrupted the heap.

## Fix

The wrapper writes the trace through a small C++ function placed with `systemc_implementation`
and called with $c, and it uses no system task that reaches the context. The deck with the logic
alone and the behavioural loop then ran to the end with a complete trace.
