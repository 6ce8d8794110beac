#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
bin=$root/build/bin

fail() { echo "coldstart: $*" >&2; exit 1; }

[ -x "$bin/aclk_model" ] || fail "$bin/aclk_model is missing; run make all first"

block_root=$root
block_bin=$bin
# shellcheck source=bench/block_runs.sh
source "$root/bench/block_runs.sh"

# BLOCK RUNS
# A cold start reads each band at code 255, walks the code down in steps of 32 and searches
# between two codes, so the DAC, its filter and every 32nd code of each band at this supply are
# enough. No lock point is asked for, because a ratio that no band search reaches is the fault
# this bench is there to show.
out=$dir/tables
block_dac_start "$out" "$vdd" || fail "the DAC runs failed"

for band in 0 1 2; do
    values=""
    for code in 0 32 64 96 128 160 192 224 255; do values="$values $(block_coarse "$out" $band "$vdd" $code)"; done
    block_tag=coarse block_spawn "coarse_$band" block_tuning "$out" $band "$vdd" $values
done
block_join || fail "a tuning run failed"

# The rail's time constant enters only supply steps, and a cold start holds the supply. The
# ring's own lag behind vg is not measured here, so the ring follows vg through the filter alone.
echo "vdd filter_tau_s rail_tau_s ring_tau_s" > "$out/params.txt"
echo "$vdd $(cat "$out/filter_tau.txt") 0 0" >> "$out/params.txt"

# COLD STARTS
"$bin/aclk_model" cases "$out" cold
