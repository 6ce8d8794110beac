# vlnggen wrote a library called .so

## What failed

`bench/build_cosim.sh` first passed only .sv files. vlnggen reported success but wrote a hidden
file `.so` and a folder `_obj_dir`, so the script found no library.

## Cause

vlnggen takes the library name from the first argument ending in .v, and its fallback name is
lost when no argument has that ending. It also quits with status 0 when Verilator fails.

## Fix

The script links `aclk_cosim.v` to the wrapper and passes the link, which gives
`aclk_cosim.so`, and it checks that the library exists. A run with a bad Verilator option now
exits with status 1.
