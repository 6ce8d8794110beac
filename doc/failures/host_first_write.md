# Cosimulation host lost its first write

## What failed

A loop-bench run at tt that asked for N = 8 counted 16 edges a cycle, ended near 815 MHz and
never set lock. Every transistor run before it had run at N = 16 whatever its RATIO.

## Cause

The host in `bench/cosim/aclk_cosim.sv` wrote RATIO on the first reference edge after rst_n
rose. The logic's reset synchronizer holds the registers until the second edge, so the write
was dropped and RATIO kept its reset value of 16. Nothing read the register back.

## Fix

The host now polls ID until it reads the version, writes its presets, reads every one of them
back and writes `host: mismatch` or `host: ok` into the trace. The wait that software must leave
after reset is given in the logic note. With a refused BAND of 3 and BIAS_CYCLES = 2 on the
behavioural loop deck the trace showed `host: mismatch BAND wrote 0x03 read 0x00` and no
`host: ok`. With the loop-behavioural presets it showed `host: ok`.
