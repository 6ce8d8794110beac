#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
tool=$root/build/bin/logic_bench
rings=$root/tests/cases/logic_rings
work=${SIGNOFF_DIR:-$root/build/logic_bench}
mkdir -p "$work"
[ -x "$tool" ] || { echo "logic_bench: $tool is missing; run make all first" >&2; exit 1; }

# Case lines go to the log and to stderr, and only the count goes out as a figure.
"$tool" "$rings" > "$work/logic_bench.log" 2>&1 || {
    cat "$work/logic_bench.log" >&2
    echo "logic_bench: the bench did not run to its end" >&2
    exit 1
}
figure=$(grep -E '^failures = [0-9]+$' "$work/logic_bench.log") || {
    cat "$work/logic_bench.log" >&2
    echo "logic_bench: the bench printed no count" >&2
    exit 1
}
grep -v '^failures = ' "$work/logic_bench.log" >&2 || true
echo "$figure"
