#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
tool=$root/build/bin/logic_bench
rings=$root/tests/cases/logic_rings
work=${1:-$root/build/logic_bench}
mkdir -p "$work"
[ -x "$tool" ] || { echo "logic_bench: $tool is missing; run make all first" >&2; exit 1; }

# The quick test on the rings typed in from earlier runs. A miss is printed and listed, and
# only a bench that stops before its count fails.
"$tool" rings "$rings" > "$work/logic_bench.log" 2>&1 || {
    cat "$work/logic_bench.log"
    echo "logic_bench: the bench did not run to its end" >&2
    exit 1
}
cat "$work/logic_bench.log"
grep -qE '^failures = [0-9]+$' "$work/logic_bench.log" || { echo "logic_bench: the bench printed no count" >&2; exit 1; }
echo "listed misses on the typed-in rings:"
grep -E '^[^ ]+ +miss ' "$work/logic_bench.log" | sed 's/^/  /' || echo "  none"
