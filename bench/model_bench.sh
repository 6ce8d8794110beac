#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
bin=$root/build/bin

fail() { echo "model_bench: $*" >&2; exit 1; }

for tool in "$bin/aclk_model" "$bin/model_tables"; do
    [ -x "$tool" ] || fail "$tool is missing; run make all first"
done

block_root=$root
block_bin=$bin
# shellcheck source=bench/block_runs.sh
source "$root/bench/block_runs.sh"

# BLOCK RUNS
started=$(date +%s)
block_tables "$dir/tables" "$vdd" || fail "the block runs failed"
cpu_blocks=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
echo "block runs: $(( $(date +%s) - started )) s"
echo "tables in $dir/tables: DAC filter $(cat "$dir/tables/filter_tau.txt") s, rail $(cat "$dir/tables/rail_tau.txt") s"
echo "lock points (ratio band code):"
sed 's/^/  /' "$dir/tables/lockpoints.txt"

# MODEL
"$bin/aclk_model" chords "$dir/tables"
"$bin/aclk_model" cases "$dir/tables"

# CPU TIME
# Children's times in clock ticks, ngspice included.
ticks=$(getconf CLK_TCK)
awk -v t="$ticks" '{ printf "cpu: %.1f s for the block runs, %.1f s in all\n", '"$cpu_blocks"' / t, ($16 + $17) / t }' /proc/$$/stat
