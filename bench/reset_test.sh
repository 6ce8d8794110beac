#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"
rm -f "$work/reset_tb.vvp" "$work/reset.log"

iverilog -g2012 -o "$work/reset_tb.vvp" "$root/rtl/aclk_pkg.sv" "$root/bench/reset_tb.sv" "$root/rtl/clock_gate.sv" \
    "$root/rtl/sync2.sv" "$root/rtl/refmon.sv" "$root/rtl/feed.sv" "$root/rtl/pi.sv" "$root/rtl/lockdet.sv" \
    "$root/rtl/regs.sv" "$root/rtl/seq.sv" "$root/rtl/aclk_logic.sv" > "$work/build.log" 2>&1 || {
    cat "$work/build.log" >&2
    echo "reset_test: the testbench did not build" >&2
    exit 1
}
vvp -n "$work/reset_tb.vvp" > "$work/reset.log" 2>&1 || {
    cat "$work/reset.log" >&2
    echo "reset_test: the simulation failed" >&2
    exit 1
}

figure=$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset.log") || {
    cat "$work/reset.log" >&2
    echo "reset_test: the simulation printed no count" >&2
    exit 1
}
grep -v '^unknown_outputs = ' "$work/reset.log" >&2 || true
echo "$figure"
