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
# The configurations run one after the other, so that no bench meets its time-out on a machine
# that another configuration keeps busy. signoff gives each bench one core, but the aclk
# configuration's loop, droop and model benches each run two or three ngspice processes at a
# time (the block tables beside the transient), so that configuration runs half as many benches
# at once as there are cores. The wall and CPU time of each configuration are printed, so that
# the log shows the run against its budget of 30 minutes on 8 cores and 180 CPU-minutes.
jobs_for() {
    case "$(basename "$1" .toml)" in
        aclk) echo $(( cores / 2 > 0 ? cores / 2 : 1 )) ;;
        *) echo "$cores" ;;
    esac
}

mkdir -p build/ci
status=0
for config in "${configs[@]}"; do
    [ -f "$config" ] || { echo "run_all: $config does not exist" >&2; exit 1; }
    name=$(basename "$config" .toml)
    jobs=$(jobs_for "$config")
    config_status=0
    (
        TIMEFORMAT="CI: $config took %R s wall, %U s user and %S s system CPU at -j $jobs"
        time signoff run -j "$jobs" "$config"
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
