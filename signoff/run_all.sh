#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

jobs=${JOBS:-$(nproc)}
configs=("$@")
if [ "${#configs[@]}" = 0 ]; then
    for config in signoff/*.toml; do
        case "$config" in *.limits.toml) continue ;; esac
        configs+=("$config")
    done
fi

# SIGN-OFF
# signoff runs the benches side by side, one core each. The configurations run at the same time,
# because the long loop and droop benches of aclk leave cores idle at its end, and each log is
# printed once its run is over. The wall and CPU time of each configuration are printed, so that
# the log shows the run against its budget of 30 minutes on 8 cores and 180 CPU-minutes.
mkdir -p build/ci
pids=()
names=()
for config in "${configs[@]}"; do
    [ -f "$config" ] || { echo "run_all: $config does not exist" >&2; exit 1; }
    name=$(basename "$config" .toml)
    (
        TIMEFORMAT="CI: $config took %R s wall, %U s user and %S s system CPU"
        time signoff run -j "$jobs" "$config"
    ) > "build/ci/$name.log" 2>&1 &
    pids+=("$!")
    names+=("$name")
done
status=0
for index in "${!pids[@]}"; do
    wait "${pids[$index]}" || status=$?
    echo
    echo "Sign-off of ${names[$index]}:"
    cat "build/ci/${names[$index]}.log"
done

echo
echo "Open items (signoff/pending):"
cat signoff/pending
exit "$status"
