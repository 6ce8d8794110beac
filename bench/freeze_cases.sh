#!/usr/bin/env bash
set -euo pipefail
test=build/rtl/freeze.vvp
[ -f "$test" ] || { echo "freeze_cases: $test is missing; run make all first" >&2; exit 1; }
log=${SIGNOFF_DIR:-build/rtl}/freeze.log
vvp -n "$test" > "$log" 2>&1 || { cat "$log" >&2; exit 1; }
grep -q 'finish called' "$log" || { cat "$log" >&2; echo "freeze_cases: the test did not finish" >&2; exit 1; }
grep -E '^[a-z0-9_]+ = ' "$log"
