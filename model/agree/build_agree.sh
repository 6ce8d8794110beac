#!/usr/bin/env bash
set -euo pipefail

out=${1:?usage: build_agree.sh OUT [RATIO BAND CODE GAIN FREEZE_MAX [BIAS_CYCLES]]}
shift
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${MODEL_BUILD_DIR:-$root/build/model}

fail() { echo "build_agree: $*" >&2; exit 1; }

for object in "$build/aclk_model.o" "$build/logic/Vaclk_logic__ALL.a"; do
    [ -f "$object" ] || fail "$object is missing; run make all first"
done
sources=(rtl/aclk_pkg.sv rtl/sync2.sv rtl/pi.sv rtl/lockdet.sv rtl/regs.sv rtl/seq.sv rtl/aclk_logic.sv)
for source in $(cd "$root" && ls rtl/*.sv); do
    case " ${sources[*]} " in *" $source "*) ;; *) sources+=("$source") ;; esac
done

# PARAMETERS
# Passed to the host as the loop bench passes them to vlnggen. BIAS_CYCLES is passed only to a
# host that declares it.
parameters=()
if [ $# -gt 0 ]; then
    [ $# -ge 5 ] || fail "give RATIO BAND CODE GAIN FREEZE_MAX and optionally BIAS_CYCLES"
    parameters=(-GRATIO="$1" -GBAND="$2" -GCODE="$3" -GGAIN="$4" -GFREEZE_MAX="$5")
    if [ $# -ge 6 ]; then
        grep -q "BIAS_CYCLES" "$root/bench/cosim/aclk_cosim.sv" || fail "the host has no BIAS_CYCLES parameter"
        parameters+=(-GBIAS_CYCLES="$6")
    fi
fi

mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/logic" && mkdir -p "$out/logic"
vroot=$(verilator --getenv VERILATOR_ROOT)
(cd "$root" && verilator --cc --build -j 1 -O3 --Mdir "$out/logic" --top-module aclk_cosim "${parameters[@]}" \
    -CFLAGS "-O2 -std=c++17" "${sources[@]}" bench/cosim/aclk_cosim.sv) > "$out/logic/verilator.log" 2>&1 \
    || { cat "$out/logic/verilator.log" >&2; fail "Verilator failed on the host"; }
flags=(-O2 -std=c++17 -Wall -Wextra -Werror -I"$root/model" -isystem "$out/logic" -isystem "$vroot/include"
       -isystem "$vroot/include/vltstd")
g++ "${flags[@]}" "$root/model/agree/aclk_agree.cpp" "$root/model/agree/cosim_logic.cpp" "$build/aclk_model.o" \
    "$out/logic/Vaclk_cosim__ALL.a" "$build/logic/Vaclk_logic__ALL.a" "$out/logic/libverilated.a" -pthread \
    -o "$out/aclk_agree" \
    || fail "the agreement tool did not build"
echo "build_agree: $out/aclk_agree"
