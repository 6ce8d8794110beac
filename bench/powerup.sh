#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
bin=$root/build/bin

fail() { echo "powerup: $*" >&2; exit 1; }
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }

[ -x "$bin/powerup_figures" ] || fail "$bin/powerup_figures is missing; run make all first"

# Seconds from a time with an optional SPICE suffix (3u, 20n, 3e-6).
seconds() {
    awk -v text="$1" 'BEGIN {
        if (!match(text, /^[0-9.]+([eE][-+]?[0-9]+)?/)) exit 1
        value = substr(text, 1, RLENGTH) + 0; suffix = tolower(substr(text, RLENGTH + 1))
        if (suffix == "") scale = 1; else if (suffix == "m") scale = 1e-3; else if (suffix == "u") scale = 1e-6
        else if (suffix == "n") scale = 1e-9; else if (suffix == "p") scale = 1e-12; else exit 1
        if (value <= 0) exit 1
        printf "%.9g", value * scale
    }'
}

# SIMULATOR SETTINGS
# As in the loop bench, on the same aclk top: KLU, the node shunt of the process, and a rerun
# with the next operating guess whenever ngspice falls back on its transient operating point,
# because that fallback can return a ring that never starts.
# The step is left to ngspice's truncation control under a 1 ns cap, so that the quiet ramp
# costs little. A longer cap let the ramp at ff_cold land on a false state with vg in the kV
# range, where the voltage coefficient of the DAC's res_xhigh_po turns its resistance negative
# (failure note on the false state in the power-up ramp). A cap of 40 ps,
# as in the ring points, would hold the 3.56 us ramp to about 89,000 steps, some 40 CPU-minutes
# a corner. The running ring then takes steps of about 80 ps, which at tt read band 2 up to 1 %
# slower than 40 ps steps, and decks that run the same ring agree to about 0.6 % where 40 ps
# steps agree to 0.02 %. The reference runs under the same control, and 0.6 % leaves the 2 % rows
# their use, which is to tell a ring that starts in band 2 from one that does not run or runs in
# another band.
solver=".options klu rshunt=1e12"
[ "${SIGNOFF_PROCESS:-}" != ff ] || solver=".options klu rshunt=1e9"
operating_guesses=(
    ".nodeset v(xaclk.ibias)=0.62 v(xaclk.xdac.out)=1.0 v(xaclk.vg)=1.0 v(xaclk.xdco.vring)=1.0"
    ".nodeset v(xaclk.ibias)=0.62 v(xaclk.xdco.vring)=1.0"
    ".nodeset v(xaclk.ibias)=0.62 v(xaclk.xdac.out)=1.0 v(xaclk.vg)=1.0"
)
max_step=1n
parallel=${POWERUP_JOBS:-1}
case $parallel in [1-4]) ;; *) fail "POWERUP_JOBS must be 1 to 4, not $parallel" ;; esac

# CASES
# CI runs the ramp at every corner and the eight flop states at tt. By hand, POWERUP_CASES
# replaces that list with any of ramp, state_XYZ (q2 q1 q0), latch_XYZ (l2 l1 l0, 1 for a set
# latch, with the flops cleared) and latch_XYZ_state_XYZ, POWERUP_RAMP sets the ramp time and
# POWERUP_JOBS the decks run at once.
states="state_000 state_001 state_010 state_011 state_100 state_101 state_110 state_111"
if [ -n "${POWERUP_CASES:-}" ]; then
    cases=$POWERUP_CASES
elif [ "$corner" = tt ]; then
    cases="ramp $states"
else
    cases=ramp
fi
ramp_s=$(seconds "${POWERUP_RAMP:-3u}") || fail "POWERUP_RAMP '${POWERUP_RAMP:-}' is not a time"
for name in $cases; do
    [[ $name =~ ^(ramp|state_[01]{3}|latch_[01]{3}|latch_[01]{3}_state_[01]{3})$ ]] || fail "unknown case $name"
    [ "$(tr ' ' '\n' <<< "$cases" | grep -cx "$name")" = 1 ] || fail "case $name is listed twice"
done

# REQUESTS
# The logic's band search: band 2 with a start pulse of one reference period, a stop with
# sel = 000 and band 2 again. The ramp keeps the search's own waits, its first request 300 ns
# after the supply is up, the stop 140 ns later and the second request 60 ns after that, and
# clk_out is measured from 20 to 60 ns after the second request. The decks from the operating
# point compress them to a request at 15 ns, a stop as its start pulse ends and a second request
# at 45 ns, and measure from 20 to 35 ns after it. Each deck runs 1 ns past its window.
timing() {
    local first=$1
    if [ "$first" = ramp ]; then
        first=$(calc "$ramp_s + 300e-9")
        echo "$first $(calc "$first + 140e-9") $(calc "$first + 200e-9") $(calc "$first + 220e-9") $(calc "$first + 260e-9")"
    else
        echo "15e-9 35e-9 45e-9 65e-9 80e-9"
    fi
}

# LOGIC SOURCES
# A logic output as a PWL: its level at the start (0 or 1), then pairs of time and new level,
# with 0.2 ns edges. Under a ramp its high level follows vdd_dig up.
logic_wave() {
    local level=$1 ramp=$2 points t next
    shift 2
    if [ "$ramp" = 1 ]; then
        points="0 0 $ramp_s $(calc "$level * $vdd")"
    else
        points="0 $(calc "$level * $vdd")"
    fi
    while [ $# -gt 0 ]; do
        t=$1 next=$2
        shift 2
        points+=" $t $(calc "$level * $vdd") $(calc "$t + 0.2e-9") $(calc "$next * $vdd")"
        level=$next
    done
    echo "pwl($points)"
}

# Select and start for the two band-2 requests at FIRST and AGAIN with the stop at STOP, cnt_rst
# released at the first request and the code held at 128.
logic_sources() {
    local first=$1 stop=$2 again=$3 ramp=$4 bit port
    echo "vsel2 sel2_src 0 $(logic_wave 0 "$ramp" "$first" 1 "$stop" 0 "$again" 1)"
    echo "vsel1 sel1_src 0 $(logic_wave 0 "$ramp")"
    echo "vsel0 sel0_src 0 $(logic_wave 0 "$ramp")"
    echo "vstart start_src 0 $(logic_wave 0 "$ramp" "$first" 1 "$(calc "$first + 20e-9")" 0 \
        "$again" 1 "$(calc "$again + 20e-9")" 0)"
    echo "vrst cnt_rst_src 0 $(logic_wave 1 "$ramp" "$first" 0)"
    echo "vcode7 code7_src 0 $(logic_wave 1 "$ramp")"
    for bit in 6 5 4 3 2 1 0; do echo "vcode$bit code${bit}_src 0 $(logic_wave 0 "$ramp")"; done
    for port in sel2 sel1 sel0 start cnt_rst code7 code6 code5 code4 code3 code2 code1 code0; do
        echo "r$port ${port}_src ${port}_l 1k"
    done
}

# INITIAL STATES
# Flop states are set on q, latch states on the latch node l, which is low while its band's
# latch is set. A cleared latch is set at half the supply, between half of vring and vring
# (1.1 to 1.4 V in these decks), so that it settles high. Every state starts with stage 1's
# input low.
ring_held="v(xaclk.xdco.q0)=0 v(xaclk.xdco.q1)=0 v(xaclk.xdco.q2)=0 v(xaclk.xdco.en0)=0 v(xaclk.xdco.en1)=0 v(xaclk.xdco.en2)=0 v(xaclk.xdco.n1)=0"
initial_state() {
    local name=$1 bits flops=000 latches="" k
    if [ "$name" = reference ]; then
        echo ".ic $ring_held"
        return
    fi
    [[ $name =~ state_([01]{3}) ]] && flops=${BASH_REMATCH[1]}
    [[ $name =~ latch_([01]{3}) ]] && latches=${BASH_REMATCH[1]}
    bits="v(xaclk.xdco.n1)=0"
    for k in 0 1 2; do
        bits+=" v(xaclk.xdco.q$((2 - k)))=$(calc "${flops:k:1} * $vdd")"
    done
    if [ -n "$latches" ]; then
        for k in 0 1 2; do
            bits+=" v(xaclk.xdco.l$((2 - k)))=$(calc "(1 - ${latches:k:1}) * $vdd / 2")"
        done
    fi
    echo ".ic $bits"
}

probes="v(clk_out) v(xaclk.xdco.n1) v(xaclk.xdco.s1) v(xaclk.xdco.s3) v(xaclk.xdco.q2) v(xaclk.xdco.q1) v(xaclk.xdco.q0) v(xaclk.xdco.en2) v(xaclk.xdco.en1) v(xaclk.xdco.en0) v(xaclk.xdco.vring) v(xaclk.xdco.stop)"

# DECKS
# The ramp starts every node at 0 V with uic, so ngspice takes no operating point. The other
# decks start from the operating point at the full supply with their initial state. ref_in is
# driven through 1 kOhm at 50 MHz with 1 ns edges, and under a ramp it starts once vdd is up,
# because no input may rise above a ramping supply.
write_deck() {
    local name=$1 first stop again from to ramp=0 supplies start="" guess="" reference_delay=5e-9 initial=""
    if [ "$name" = ramp ]; then
        ramp=1
        read -r first stop again from to <<< "$(timing ramp)"
        supplies="vdd vdd 0 pwl(0 0 $ramp_s $vdd)
vdig vdd_dig 0 pwl(0 0 $ramp_s $vdd)"
        start=uic
        reference_delay=$ramp_s
    else
        read -r first stop again from to <<< "$(timing operating)"
        supplies="vdd vdd 0 $vdd
vdig vdd_dig 0 $vdd"
        guess=${operating_guesses[0]}
        initial=$(initial_state "$name")
    fi
    cat > "$dir/$name.sp" <<DECK
* power-up case $name
.include "$header"
.include "$netlist"
.include "$root/cells/aclk.spice"
$solver
$guess
$supplies
vref ref_src 0 pulse(0 $vdd $reference_delay 1n 1n 9n 20n)
rref ref_src ref_in 1k
xaclk vdd vdd_dig 0 ref_in clk_out ref_clk_l g4_l g3_l g2_l g1_l g0_l
+ code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l sel2_l sel1_l sel0_l start_l cnt_rst_l aclk
cload clk_out 0 50f
$(logic_sources "$first" "$stop" "$again" "$ramp")
$initial
.save $probes
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p $(calc "$to + 1e-9") 0 $max_step $start
wrdata $name.txt $probes
.endc
.end
DECK
    echo "$from $to" > "$dir/$name.window"
}

# Runs DIR/NAME.sp and keeps its CPU seconds, of every attempt, in NAME.cpu.
simulate() {
    local name=$1 attempt count=${#operating_guesses[@]} fallback=0
    local TIMEFORMAT='%3U %3S'
    : > "$dir/$name.time"
    for ((attempt = 0; attempt < count; attempt++)); do
        if [ "$attempt" -gt 0 ]; then
            grep -qxF -- "${operating_guesses[attempt - 1]}" "$dir/$name.sp" \
                || fail "$name fell back on the transient operating point and holds no guess to change"
            cp "$dir/$name.log" "$dir/$name.guess$attempt.log"
            awk -v old="${operating_guesses[attempt - 1]}" -v new="${operating_guesses[attempt]}" \
                '$0 == old { $0 = new } { print }' "$dir/$name.sp" > "$dir/$name.sp.next"
            mv "$dir/$name.sp.next" "$dir/$name.sp"
        fi
        { time (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1); } 2>> "$dir/$name.time" \
            || fail "ngspice failed on $name; see $dir/$name.log"
        fallback=0
        grep -q "Transient op started" "$dir/$name.log" && fallback=1
        [ "$fallback" = 1 ] || break
        echo "powerup: $name fell back on the transient operating point with guess $((attempt + 1))" >&2
    done
    [ "$fallback" = 0 ] || fail "$name found no operating point with any guess; see $dir/$name.log"
    awk '{ total += $1 + $2 } END { printf "%.3f\n", total }' "$dir/$name.time" > "$dir/$name.cpu"
    ! grep -qiE "^(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector" "$dir/$name.log" \
        || fail "ngspice reported an error; see $dir/$name.log"
    [ -s "$dir/$name.txt" ] || fail "$name wrote no waveform"
}

# RUNS
# Each deck is its own ngspice process, at most four at once. Every job leaves its exit status
# in a file, because bash forgets a finished job's status once its pid is taken again.
decks="$cases reference"
[[ " $cases " == *" ramp "* ]] && decks="ramp ${decks/ramp /}"
started=$(date +%s)
for name in $decks; do
    write_deck "$name"
    rm -f "$dir/$name.status"
    while [ "$(jobs -rp | wc -l)" -ge "$parallel" ]; do wait -n || true; done
    ( set +e; ( set -e; simulate "$name" ); echo "$?" > "$dir/$name.status" ) > "$dir/$name.out" 2>&1 &
done
wait
for name in $decks; do
    if [ "$(cat "$dir/$name.status" 2> /dev/null)" != 0 ]; then
        cat "$dir/$name.out" >&2
        fail "the $name deck failed"
    fi
done

# FIGURES
arguments=("$dir/reference.txt" $(cat "$dir/reference.window"))
for name in $cases; do
    arguments+=("$name" "$dir/$name.txt" $(cat "$dir/$name.window"))
done
all_states=1
for name in $states; do [[ " $cases " == *" $name "* ]] || all_states=0; done
[ "$all_states" = 0 ] || arguments+=(--worst states_error_pct state_)
[[ " $cases " != *" latch_"* ]] || arguments+=(--worst latches_error_pct latch_)
"$bin/powerup_figures" "${arguments[@]}"

# CPU TIME
total=0
for name in $decks; do
    minutes=$(awk '{ printf "%.2f", $1 / 60 }' "$dir/$name.cpu")
    echo "${name}_cpu_min = $minutes"
    total=$(calc "$total + $minutes")
done
echo "cpu_min = $total"
echo "wall_min = $(calc "($(date +%s) - $started) / 60")"
