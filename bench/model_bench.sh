#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
bin=$root/build/bin

fail() { echo "model_bench: $*" >&2; exit 1; }

for tool in "$bin/aclk_model" "$bin/model_tables" "$bin/logic_bench"; do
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
"$bin/aclk_model" cases "$dir/tables" | tee "$dir/model_cases.log"

# LOGIC BENCH
# The RTL runs its cases on the tables measured above. Its case lines go to its log and to
# stderr, and its count of failed checks is a figure of this bench.
cpu_before_logic=$(awk '{ print $16 + $17 }' /proc/$$/stat)
logic_status=0
if "$bin/logic_bench" tables "$dir/tables" "$corner" > "$dir/logic_bench.log" 2>&1 \
    && logic_figure=$(grep -E '^failures = [0-9]+$' "$dir/logic_bench.log"); then
    grep -vE '^(checks|failures) = ' "$dir/logic_bench.log" >&2 || true
    grep -E '^checks = [0-9]+$' "$dir/logic_bench.log" | sed 's/^/logic_/'
    echo "logic_$logic_figure"
else
    cat "$dir/logic_bench.log" >&2
    echo "model_bench: the logic bench did not run to its end or printed no count" >&2
    logic_status=1
fi
cpu_logic=$(( $(awk '{ print $16 + $17 }' /proc/$$/stat) - cpu_before_logic ))

# JITTER
# The jitter row is judged at ss_hot alone, so the other corners print no jitter figure. The
# random part is an estimate from the extracted ring's impulse sensitivity and device noise. The
# locked dither is the model's shortest cycle at N = 16 against its mean period of 1250 ps.
jitter_status=0
if [ "$corner" = ss_hot ]; then
    if "$root/bench/jitter.sh" "$dir/tables" "$dir/jitter" > "$dir/jitter.log" 2>&1; then
        cat "$dir/jitter.log"
    else
        cat "$dir/jitter.log" >&2
        echo "model_bench: the jitter estimate failed" >&2
        jitter_status=1
    fi
    dither=$(sed -nE 's/^  ratio 16 band [0-9]+ code [0-9.]+: mean error -?[0-9.]+ %, shortest cycle ([0-9.]+) % under the mean$/\1/p' "$dir/model_cases.log")
    if [ -n "$dither" ]; then
        awk -v pct="$dither" 'BEGIN { printf "jitter_dither_ps = %.4g\n", pct / 100 * 1250 }'
    else
        echo "model_bench: no locked shortest cycle at N = 16 for the dither" >&2
        jitter_status=1
    fi
fi

# CPU TIME
# Children's times in clock ticks, ngspice included.
ticks=$(getconf CLK_TCK)
awk -v t="$ticks" '{ printf "cpu: %.1f s for the block runs, %.1f s for the logic bench, %.1f s in all\n", '"$cpu_blocks"' / t, '"$cpu_logic"' / t, ($16 + $17) / t }' /proc/$$/stat
[ "$jitter_status" = 0 ] || exit 1
exit "$logic_status"
