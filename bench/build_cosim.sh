#!/usr/bin/env bash
set -euo pipefail

out=${1:?usage: build_cosim.sh OUTDIR [-Gname=value ...]}
shift
root=$(cd "$(dirname "$0")/.." && pwd)

sources=(
    "$root/rtl/aclk_pkg.sv"
    "$root/rtl/clock_gate.sv"
    "$root/rtl/sync2.sv"
    "$root/rtl/refmon.sv"
    "$root/rtl/feed.sv"
    "$root/rtl/pi.sv"
    "$root/rtl/lockdet.sv"
    "$root/rtl/regs.sv"
    "$root/rtl/seq.sv"
    "$root/rtl/aclk_logic.sv"
    "$root/bench/cosim/aclk_cosim.sv"
)
for source in "${sources[@]}"; do
    [ -f "$source" ] || { echo "build_cosim: $source is missing" >&2; exit 1; }
done

mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/vlnggen
rm -rf "$work" "$out/aclk_cosim.so"
mkdir -p "$work"

# vlnggen names its library after the first argument ending in .v, and with none it
# writes a file called .so. A link with that ending gives aclk_cosim.so. Verilator
# reads every file as SystemVerilog whatever its ending. vlnggen also quits with
# status 0 when Verilator fails, so only the library shows a good build.
cd "$work"
ln -s "$root/bench/cosim/aclk_cosim.sv" aclk_cosim.v
ngspice vlnggen -- --top-module aclk_cosim "$@" "${sources[@]:0:${#sources[@]}-1}" aclk_cosim.v \
    > vlnggen.log 2>&1 || true
if [ ! -f aclk_cosim.so ]; then
    cat vlnggen.log >&2
    echo "build_cosim: vlnggen made no library; see $work/vlnggen.log" >&2
    exit 1
fi
mv aclk_cosim.so "$out/aclk_cosim.so"
echo "build_cosim: $out/aclk_cosim.so"
