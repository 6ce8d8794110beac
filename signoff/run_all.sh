#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

cores=${JOBS:-$(nproc)}
configs=("$@")
if [ "${#configs[@]}" = 0 ]; then
    for config in signoff/*.toml; do
        case "$config" in *.limits.toml) continue ;; esac
        configs+=("$config")
    done
fi

# SIGN-OFF
# The configurations run one after the other, each at one bench a core, because signoff gives
# every bench one core. Every bench runs one ngspice process at a time, except that the loop
# bench fits its model tables beside its transient. Two configurations at once, or benches with
# their own parallel runs, loaded the machine past the cores and pushed the ring and model benches
# past their time-outs. The wall and CPU time of each configuration are printed, so that the log
# shows the run against its budget of 30 minutes on 8 cores and 180 CPU-minutes.
mkdir -p build/ci
status=0
for config in "${configs[@]}"; do
    [ -f "$config" ] || { echo "run_all: $config does not exist" >&2; exit 1; }
    name=$(basename "$config" .toml)
    config_status=0
    (
        TIMEFORMAT="CI: $config took %R s wall, %U s user and %S s system CPU at -j $cores"
        time signoff run -j "$cores" "$config"
    ) > "build/ci/$name.log" 2>&1 || config_status=$?
    [ "$config_status" = 0 ] || status=$config_status
    echo
    echo "Sign-off of $name:"
    cat "build/ci/$name.log"
done

echo
echo "Open items (signoff/pending):"
cat signoff/pending
exit "$status"
