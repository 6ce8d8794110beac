#!/usr/bin/env bash
set -euo pipefail

entry=${1:?usage: closed_loop.sh loop|droop}
case $entry in loop | droop) ;; *) echo "closed_loop: unknown entry $entry" >&2; exit 1 ;; esac
root=$(pwd)
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
bin=$root/build/bin

fail() { echo "closed_loop: $*" >&2; exit 1; }
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }
is_true() { awk "BEGIN { exit !($1) }"; }

for tool in "$bin/freq" "$bin/loop_figures" "$bin/droop_figures"; do
    [ -x "$tool" ] || fail "$tool is missing; run make all first"
done

# SIMULATOR SETTINGS
# KLU cuts the CPU time against the default solver. Device bypass stays off, because with it the
# operating point at ff_cold lands on the bias's false state. The fast process needs the stronger
# node shunt (1 GOhm, under 2 nA a node).
# At ff_cold ngspice's operating point fails at a few codes of every band, and which codes fail
# depends on the starting guess alone. Every deck therefore starts with the first guess below and
# is run again with the next one as soon as ngspice falls back on its transient operating point,
# because that fallback can return a state in which the ring never starts. The guesses only
# steer the search. Where two of them converge they give the same operating point.
# Every deck saves only the vectors that it writes. Without a .save ngspice keeps every node and
# branch of the aclk top at every time point, which held a closed-loop run at over 1 GB.
# Steps of at most 40 ps save about a quarter more against 20 ps, and move the ring frequency by
# 0.15 % at 800 MHz. The ring points use the same settings, so the preset and K that they give
# are those of the ring in the loop.
solver=".options klu rshunt=1e12"
[ "${SIGNOFF_PROCESS:-}" != ff ] || solver=".options klu rshunt=1e9"
operating_guesses=(
    ".nodeset v(xaclk.ibias)=0.62 v(xaclk.xdac.out)=1.0 v(xaclk.vg)=1.0 v(xaclk.xdco.vring)=1.0"
    ".nodeset v(xaclk.ibias)=0.62 v(xaclk.xdco.vring)=1.0"
    ".nodeset v(xaclk.ibias)=0.62 v(xaclk.xdac.out)=1.0 v(xaclk.vg)=1.0"
)
operating_guess=${operating_guesses[0]}
max_step=40p

# Runs DIR/NAME.sp and keeps its CPU seconds, of every attempt, in NAME.cpu.
simulate() {
    local name=$1 attempt count=${#operating_guesses[@]} job pid fallback
    local TIMEFORMAT='%3U %3S'
    : > "$dir/$name.time"
    for ((attempt = 0; attempt < count; attempt++)); do
        if [ "$attempt" -gt 0 ]; then
            grep -qxF -- "${operating_guesses[attempt - 1]}" "$dir/$name.sp" \
                || fail "$name fell back on the transient operating point and holds no guess to change"
            awk -v old="${operating_guesses[attempt - 1]}" -v new="${operating_guesses[attempt]}" \
                '$0 == old { $0 = new } { print }' "$dir/$name.sp" > "$dir/$name.sp.next"
            mv "$dir/$name.sp.next" "$dir/$name.sp"
        fi
        rm -f "$dir/$name.pid"
        { time (cd "$dir" && { ngspice -b "$name.sp" > "$name.log" 2>&1 & echo $! > "$name.pid"; wait $!; }); } \
            2>> "$dir/$name.time" &
        job=$!
        fallback=0

        # stop the run at the fallback note
        while kill -0 "$job" 2> /dev/null; do
            if [ -s "$dir/$name.pid" ] && grep -q "Transient op started" "$dir/$name.log" 2> /dev/null; then
                fallback=1
                pid=$(cat "$dir/$name.pid")
                kill "$pid" 2> /dev/null || true
                break
            fi
            sleep 1
        done
        if ! wait "$job"; then
            [ "$fallback" = 1 ] || fail "ngspice failed on $name; see $dir/$name.log"
        fi
        grep -q "Transient op started" "$dir/$name.log" && fallback=1
        [ "$fallback" = 1 ] || break
        cp "$dir/$name.log" "$dir/$name.guess$((attempt + 1)).log"
        echo "closed_loop: $name fell back on the transient operating point with guess $((attempt + 1))" >&2
    done
    rm -f "$dir/$name.pid"
    [ "$fallback" = 0 ] || fail "$name found no operating point with any guess; see $dir/$name.log"
    awk '{ total += $1 + $2 } END { printf "%.3f\n", total }' "$dir/$name.time" > "$dir/$name.cpu"
    ! grep -qiE "^(error|fatal)|timestep too small|simulation\(s\) aborted" "$dir/$name.log" \
        || fail "ngspice reported an error; see $dir/$name.log"
}

cpu_minutes() { cat "$@" | awk '{ total += $1 } END { printf "%.2f", total / 60 }'; }

# Select flops cleared and stage 1 held low, as after a stop, so that the start pulse begins
# every run from the same state.
ring_held="v(xaclk.xdco.q0)=0 v(xaclk.xdco.q1)=0 v(xaclk.xdco.q2)=0 v(xaclk.xdco.en0)=0 v(xaclk.xdco.en1)=0 v(xaclk.xdco.en2)=0 v(xaclk.xdco.n1)=0"

# CI runs at N = 16. A run by hand may set CLOSED_LOOP_RATIO to another ratio of 8 to 16.
ratio=${CLOSED_LOOP_RATIO:-16}
case $ratio in 8 | 9 | 1[0-6]) ;; *) fail "ratio $ratio is not 8 to 16" ;; esac
fref=50e6
target_hz=$(awk -v n=$ratio -v f=$fref 'BEGIN { printf "%.6e", n * f }')

# RING AT THIS CORNER
# One short transient per point, on the same cells as the loop: dco, outbuf, dac and bias. The
# ring starts at 1 ns and its frequency has settled within 0.03 % by 8 ns, so 16 ns of it are
# measured.
ring_point() {
    local band=$1 code=$2 name=$3
    local sel2=0 sel1=0 sel0=0
    case $band in 0) sel0=$vdd ;; 1) sel1=$vdd ;; 2) sel2=$vdd ;; esac
    local bits=() value=$code
    for weight in 128 64 32 16 8 4 2 1; do
        if [ "$value" -ge "$weight" ]; then bits+=("$vdd"); value=$((value - weight)); else bits+=(0); fi
    done
    cat > "$dir/$name.sp" <<DECK
* ring point band $band code $code
.include "$header"
.include "$netlist"
.include "$root/cells/aclk.spice"
$solver
$operating_guess
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
vref ref_in 0 0
xaclk vdd vdd_dig 0 ref_in clk_out ref_clk_l g4_l g3_l g2_l g1_l g0_l
+ code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l sel2_l sel1_l sel0_l start_l cnt_rst_l aclk
cload clk_out 0 50f
vc7 code7_l 0 ${bits[0]}
vc6 code6_l 0 ${bits[1]}
vc5 code5_l 0 ${bits[2]}
vc4 code4_l 0 ${bits[3]}
vc3 code3_l 0 ${bits[4]}
vc2 code2_l 0 ${bits[5]}
vc1 code1_l 0 ${bits[6]}
vc0 code0_l 0 ${bits[7]}
vs2 sel2_l 0 $sel2
vs1 sel1_l 0 $sel1
vs0 sel0_l 0 $sel0
vstart start_l 0 pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0)
vrst cnt_rst_l 0 0
.ic $ring_held
.save v(clk_out)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 24n 0 $max_step
wrdata $name.txt v(clk_out)
.endc
.end
DECK
    simulate "$name"
    "$bin/freq" "$dir/$name.txt" "v(clk_out)" --from 8e-9 | awk -F' = ' '$1 == "freq_mhz" { print $2 * 1e6 }'
}

# BAND
# The fastest band whose slowest code runs at 0.9 of the target or below, as the band search does.
band=""
for candidate in 2 1 0; do
    slowest=$(ring_point "$candidate" 255 "band${candidate}_c255")
    echo "ring band $candidate code 255: $slowest Hz"
    if is_true "$slowest <= 0.9 * $target_hz"; then band=$candidate; break; fi
done
[ -n "$band" ] || fail "no band runs at 0.9 of $target_hz Hz at its slowest code"

# CODE
# The loop run starts from the first code at least 1 % slow, the droop run from the code nearest
# the target. Secant steps on the measured tuning curve close on the two codes around the wanted
# frequency.
case $entry in
    loop) wanted=$(calc "0.99 * $target_hz") ;;
    droop) wanted=$target_hz ;;
esac
low_code=0; low_hz=$(ring_point "$band" 0 "band${band}_c0")
high_code=255; high_hz=$slowest
echo "ring band $band code 0: $low_hz Hz"
is_true "$low_hz > $wanted && $high_hz <= $wanted" || fail "band $band does not span $wanted Hz"
# False position on the measured points, with the kept end's weight halved when the same end
# moves twice (the Illinois rule), so a bent curve still converges in a few runs. The low code
# stays above the wanted frequency and the high code at or below it.
low_weight=1; high_weight=1; last_side=""
for step in 1 2 3 4 5 6 7 8; do
    guess=$(awk -v a="$low_code" -v fa="$low_hz" -v b="$high_code" -v fb="$high_hz" -v w="$wanted" \
        -v wa="$low_weight" -v wb="$high_weight" \
        'BEGIN { ea = (fa - w) * wa; eb = (w - fb) * wb; c = a + ea * (b - a) / (ea + eb); c = int(c + 0.5)
                 if (c <= a) c = a + 1; if (c >= b) c = b - 1; print c }')
    hz=$(ring_point "$band" "$guess" "band${band}_c${guess}")
    echo "ring band $band code $guess: $hz Hz"
    if is_true "$hz > $wanted"; then
        low_code=$guess; low_hz=$hz
        if [ "$last_side" = low ]; then high_weight=$(calc "$high_weight / 2"); fi
        low_weight=1; last_side=low
    else
        high_code=$guess; high_hz=$hz
        if [ "$last_side" = high ]; then low_weight=$(calc "$low_weight / 2"); fi
        high_weight=1; last_side=high
    fi
    if [ $((high_code - low_code)) -le 1 ]; then break; fi
done
[ $((high_code - low_code)) -le 1 ] || fail "the code search did not close on $wanted Hz in 8 runs"
case $entry in
    loop) code=$high_code; code_hz=$high_hz ;;
    droop)
        if is_true "($low_hz - $wanted) <= ($wanted - $high_hz)"; then code=$low_code; code_hz=$low_hz
        else code=$high_code; code_hz=$high_hz; fi ;;
esac

# GAIN
# K from two points 16 codes apart around the preset, in counts per reference cycle per LSB.
below=$(( code >= 8 ? code - 8 : 0 )); above=$(( code <= 247 ? code + 8 : 255 ))
fast_hz=$(ring_point "$band" "$below" "band${band}_c${below}")
slow_hz=$(ring_point "$band" "$above" "band${band}_c${above}")
k=$(calc "($fast_hz - $slow_hz) / ($above - $below) / $fref")
# GAIN holds K in units of 1/1024 up to 255. A larger K is written as 255, as host software
# would, and said below; the loop is built to lock with K off by 0.58 to 1.73 times.
gain=$(awk -v k="$k" 'BEGIN { g = int(k * 1024 + 0.5); if (g < 1) exit 1; if (g > 255) g = 255; print g }') \
    || fail "K = $k is below the GAIN register's least step"
gain_clamped=$(awk -v k="$k" 'BEGIN { print (k * 1024 + 0.5 >= 256) ? 1 : 0 }')
[ "$gain_clamped" = 0 ] || echo "GAIN written as 255 (0.249 counts per LSB), the most it holds, for a measured K of $k"
slow_pct=$(calc "100 * (1 - $code_hz / $target_hz)")
echo "preset: band $band code $code at $code_hz Hz ($slow_pct % slow), K $k, GAIN $gain"

# BLOCK TABLES
# The loop entry fits the model to block runs of its own, made in the background while the
# transient runs. They run one ngspice process at a time, so the bench never holds more than two
# cores. The supply stays at VDD in this bench, so the tables hold it alone, and the model's ring
# in the loop's band comes from the aclk top at every code that the loop can reach. The dco alone
# ran 0.03 to 0.3 % faster than the loop's ring, and the ring points, which lack the deck's
# bridges, 0.1 to 0.2 % slower, because those bridges shorten the time steps around the counter's
# edges. Either offset moved a count of e across the gear change (see the note on the model
# agreement at the gear change).
tables_pid=""
stop_tables() {
    local pid=${1:-$tables_pid} child
    [ -n "$pid" ] || return 0
    for child in $(ps -o pid= --ppid "$pid" 2> /dev/null); do stop_tables "$child"; done
    kill "$pid" 2> /dev/null || true
}

# aclk_tuning OUT BAND CODE...: the aclk top with the deck's settings, bridges and reference, the
# codes stepped in one transient. Writes "code freq_hz" rows to OUT/aclk_tuning.txt, the delays
# from a ring edge to each Gray bit at the logic's inputs, g4 first, to OUT/count_delay.txt, and
# the ring's own lag behind vg to OUT/ring_tau.txt.
# The bridges load nothing, but they make ngspice lower trtol to 1. The run sets it back to the
# loop deck's 7, so that the tables hold the ring as the loop deck integrates it; at 1 it took
# about 18 of the 21 minutes of the tables at tt in the clean-clone CI run of 90f1f25.
# The reference is a B-source on pwl(time) with the loop deck's edges, since a pulse source's
# corners are breakpoints that move the ring's time steps: with one, single reference periods at
# a fixed code scattered by 0.05 % at tt, against 0.01 % with the B-source. Each code is set
# 0.2 ns after a reference edge, as the logic sets it, and its frequency is the ring's phase over
# two whole periods, interpolated between ring edges, which ends a quarter period before an edge
# and holds the Gray counter's 32-count pattern at 16 counts a period. The mean period of the
# whole ring cycles in such a window misses parts of two cycles, and single cycles near the
# reference's edges are 0.2 to 0.5 % off the mean: at ff_cold it read 0.02 to 0.04 % off.
# The first code, the highest, is held 10 periods, so that the ring's start has died away within
# 0.01 %. Then the lowest code follows, a step across every loop code and larger than any that
# the loop takes, and its flat waits 3 periods, and then the codes step up by one, waiting one
# period each. The ring follows a step with 4 to 8 ns of lag, so the rest of a one-code step
# (about 0.3 %) in the window is near 0.002 %. The large step gives the ring's lag behind vg: the
# phase that the ring loses against its new frequency from the step to the window, over the step
# in frequency, less the filter's time constant.
aclk_tuning() {
    local out=$1 band=$2; shift 2
    local given=("$@") folder=$out/runs/aclk_tuning
    mkdir -p "$folder"
    local codes=("${given[0]}") n=${#given[@]} k
    for (( k = n - 1; k >= 1; k-- )); do codes+=("${given[k]}"); done
    local lead=10 wide=3 settle=1 measure=2 first_ns=10 period_ns
    period_ns=$(calc "1e9 / $fref")
    local sel2=0 sel1=0 sel0=0
    case $band in 0) sel0=$vdd ;; 1) sel1=$vdd ;; 2) sel2=$vdd ;; esac

    # Code lines, and the windows: flat i starts at reference edge at[i]
    local bit i level previous sources="" windows="" at=() edge=0 begin
    for i in "${!codes[@]}"; do
        at[i]=$edge
        edge=$(( edge + (i == 0 ? lead : i == 1 ? wide : settle) + measure ))
        windows="$windows${codes[i]} $(calc "($first_ns + ($edge - $measure - 0.25) * $period_ns) * 1e-9") $(calc "($first_ns + ($edge - 0.25) * $period_ns) * 1e-9") $(calc "($i > 0) * ($first_ns + ${at[i]} * $period_ns + 0.25) * 1e-9")
"
    done
    local end
    end=$(calc "$first_ns + ($edge + 0.5) * $period_ns")
    for bit in 7 6 5 4 3 2 1 0; do
        previous=""
        local pwl=""
        for i in "${!codes[@]}"; do
            level=0
            (( (codes[i] >> bit) & 1 )) && level=$vdd
            begin=$(calc "$first_ns + ${at[i]} * $period_ns + 0.2")
            if [ -z "$previous" ]; then pwl="0 $level"
            else pwl="$pwl ${begin}n $previous $(calc "$begin + 0.1")n $level"; fi
            previous=$level
        done
        sources="${sources}vc$bit code${bit}_l 0 pwl($pwl)
"
    done
    printf "%s" "$windows" > "$folder/windows.txt"
    local reference
    reference=$(awk -v t0="$first_ns" -v p="$period_ns" -v v="$vdd" -v e="$end" 'BEGIN {
        printf "brefsrc ref_src 0 v = pwl(time, 0, 0"
        for (t = t0; t < e; t += p)
            printf "\n+ , %.6e, 0, %.6e, %s, %.6e, %s, %.6e, 0", (t - 0.5) * 1e-9, (t + 0.5) * 1e-9, v, (t + p / 2 - 0.5) * 1e-9, v, (t + p / 2 + 0.5) * 1e-9
        printf "\n+ , %.6e, 0)\n", (e + 2) * 1e-9 }')
    cat > "$folder/aclk_tuning.sp" <<DECK
* aclk top at codes ${codes[*]} of band $band
.include "$header"
.include "$netlist"
.include "$root/cells/aclk.spice"
$solver
$operating_guess
vdd vdd 0 $vdd
vdig vdd_dig 0 $vdd
$reference
rref ref_src ref_in 1k
xaclk vdd vdd_dig 0 ref_in clk_out ref_clk g4_l g3_l g2_l g1_l g0_l
+ code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l sel2_l sel1_l sel0_l start_l cnt_rst_l aclk
cload clk_out 0 50f
aadc [ref_clk g4_l g3_l g2_l g1_l g0_l] [d_ref d_g4 d_g3 d_g2 d_g1 d_g0] bridge_in
.model bridge_in adc_bridge in_low=$(calc "$vdd / 2") in_high=$(calc "$vdd / 2") rise_delay=10p fall_delay=10p
${sources}vs2 sel2_l 0 $sel2
vs1 sel1_l 0 $sel1
vs0 sel0_l 0 $sel0
vstart start_l 0 pwl(0 0 1n 0 1.1n $vdd 3.5n $vdd 3.6n 0)
vrst cnt_rst_l 0 0
.ic $ring_held
.save v(clk_out) v(g4_l) v(g3_l) v(g2_l) v(g1_l) v(g0_l)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set xtrtol=7
tran 10p ${end}n 0 $max_step
wrdata aclk_tuning.txt v(clk_out) v(g4_l) v(g3_l) v(g2_l) v(g1_l) v(g0_l)
.endc
.end
DECK
    (cd "$folder" && ngspice -b aclk_tuning.sp > aclk_tuning.log 2>&1) || { echo "ngspice failed on $folder/aclk_tuning.sp" >&2; return 1; }
    ! grep -qiE "^(error|fatal)|timestep too small|simulation\(s\) aborted" "$folder/aclk_tuning.log" \
        || { echo "ngspice reported an error; see $folder/aclk_tuning.log" >&2; return 1; }

    # Frequency on each flat, the ring's lag behind the large step, and the counter's delays
    "$bin/model_tables" edges "$folder/aclk_tuning.txt" "v(clk_out)" > "$folder/ring_edges.txt" \
        || { echo "no ring edges in $folder/aclk_tuning.txt" >&2; return 1; }
    awk -v filter="$(cat "$out/filter_tau.txt")" -v rows="$out/aclk_tuning.txt" '
        function phase(t,   lo, hi, mid) {
            if (t < e[1] || t >= e[n]) { bad = 1; return 0 }
            lo = 1; hi = n
            while (hi - lo > 1) { mid = int((lo + hi) / 2); if (e[mid] <= t) lo = mid; else hi = mid }
            return lo - 1 + (t - e[lo]) / (e[lo + 1] - e[lo])
        }
        NR == FNR { e[++n] = $1; next }
        {
            f = (phase($3) - phase($2)) / ($3 - $2)
            printf "%d %.1f\n", $1, f > rows
            if (FNR == 2) lag = (f * ($2 - $4) - (phase($2) - phase($4))) / (f - last)
            last = f
        }
        END {
            if (bad || FNR < 2 || !(lag - filter > -1e-9 && lag - filter < 10e-9)) exit 1
            printf "%.4g\n", (lag > filter ? lag - filter : 0)
        }' "$folder/ring_edges.txt" "$folder/windows.txt" > "$out/ring_tau.txt" \
        || { echo "no flat frequencies or ring lag from $folder (windows.txt, ring_edges.txt)" >&2; return 1; }
    "$bin/count_delay" "$folder/aclk_tuning.txt" "v(clk_out)" "v(g4_l)" "v(g3_l)" "v(g2_l)" "v(g1_l)" "v(g0_l)" \
        --from "$(calc "($first_ns + $period_ns) * 1e-9")" --to "$(calc "($first_ns + ($edge - 0.25) * $period_ns) * 1e-9")" \
        > "$folder/count_delay.txt" || return 1
    awk -F' = ' '$1 ~ /^bit[1-5]_delay_ps$/ { list = list (n++ ? "," : "") sprintf("%.4g", $2 * 1e-12) }
        END { if (n != 5) exit 1; print list }' "$folder/count_delay.txt" > "$out/count_delay.txt" \
        || { echo "no delay for every Gray bit in $folder/count_delay.txt" >&2; return 1; }
}

# agreement_tables OUT BAND CODE GAIN FREQ_HZ: the model's tables for this run. The DAC at VDD at
# every 4th code and at every code the loop can reach, the DAC filter, the dco alone at every 32nd
# code of the loop's band and at codes 0 and 255 of the others (the model needs a curve for every
# band), the rail at the preset's frequency, and the aclk top at the loop's codes, which replace
# the dco's rows there.
# The loop's codes run from one above the preset to below it by the wide gear's proportional
# step at 4 counts of e (the 3-count step and one count of the preset's slip) and one more.
agreement_tables() {
    local out=$1 band=$2 code=$3 gain=$4 hz=$5
    mkdir -p "$out/runs"
    local span low high
    span=$(awk -v g="$gain" 'BEGIN { s = 4 * 0.140 * 1024 / g; print int(s) + (s > int(s)) + 1 }')
    high=$(( code < 255 ? code + 1 : 255 )); low=$(( code - span > 0 ? code - span : 0 ))
    local loop_codes
    loop_codes=$(seq "$high" -1 "$low")

    # DAC
    block_dac "$out" "$vdd" 4 || return 1
    local extra
    extra=$(for c in $loop_codes; do [ $((c % 4)) = 0 ] || [ "$c" = 255 ] || echo "$c"; done | sort -n)
    if [ -n "$extra" ]; then block_dac_codes "$out" "$vdd" $extra || return 1; fi
    block_dac_table "$out" "$vdd" || return 1
    block_filter "$out" "$vdd" || return 1

    # Coarse rings
    # The replay holds the loop's codes, whose rows come from the aclk top, so no figure reads
    # these rows. They settle for a quarter of the model bench's time, and their windows, which
    # hold two edges, are unchanged.
    echo "band vdd vg freq_hz" > "$out/tuning.txt"
    local other values c
    for other in 0 1 2; do
        values=""
        if [ "$other" = "$band" ]; then
            for c in 0 32 64 96 128 160 192 224 255; do values="$values $(block_vg "$out" "$vdd" $c)$(block_scale $c)"; done
        else
            values="$(block_vg "$out" "$vdd" 0) $(block_vg "$out" "$vdd" 255)*3"
        fi
        block_settle_share=0.25 block_tag=coarse block_tuning "$out" "$other" "$vdd" $values || return 1
    done
    block_rail "$out" "$band" "$vdd" "$(block_vg "$out" "$vdd" "$code")" "$hz" || return 1

    # Loop codes on the aclk top
    aclk_tuning "$out" "$band" $loop_codes || return 1
    # with_vg FILE: each line's code with its vg at VDD put after it
    with_vg() {
        awk -v v="$vdd" 'NR == FNR { if (FNR > 1 && $1 + 0 == v + 0) vg[$2] = $3; next }
            { if (!($1 in vg)) exit 1; $1 = $1 " " vg[$1]; print }' "$out/dac.txt" "$1" \
            || { echo "a loop code has no DAC point" >&2; return 1; }
    }
    with_vg "$out/aclk_tuning.txt" > "$out/aclk_measured.txt" || return 1
    # Each loop code's row is its own flat. The ring's frequency is not smooth in the code to the
    # 0.01 % that the replay needs: at tt the step from code 58 to 57 was 0.36 %, against 0.28 %
    # for each of the two codes above (loop run and a hand run of this deck with long flats), which
    # a curve through a few flats misses.
    cp "$out/aclk_measured.txt" "$out/aclk_rows.txt"
    local vg_low vg_high
    vg_low=$(sort -k2,2g "$out/aclk_rows.txt" | awk 'NR == 1 { print $2 }')
    vg_high=$(sort -k2,2g "$out/aclk_rows.txt" | awk 'END { print $2 }')
    awk -v b="$band" -v lo="$vg_low" -v hi="$vg_high" 'NR == 1 || $1 != b || $3 + 0 < lo - 1e-9 || $3 + 0 > hi + 1e-9' \
        "$out/tuning.txt" > "$out/tuning.dco"
    awk -v b="$band" -v v="$vdd" '{ print b, v, $2, $3 }' "$out/aclk_rows.txt" | cat "$out/tuning.dco" - > "$out/tuning.txt"

    echo "vdd filter_tau_s rail_tau_s ring_tau_s" > "$out/params.txt"
    echo "$vdd $(cat "$out/filter_tau.txt") $(cat "$out/rail_tau.txt") $(cat "$out/ring_tau.txt")" >> "$out/params.txt"
}

if [ "$entry" = loop ]; then
    for tool in "$bin/aclk_model" "$bin/model_tables" "$bin/agree_figures" "$bin/count_delay"; do
        [ -x "$tool" ] || fail "$tool is missing; run make all first"
    done
    # The job leaves its exit status in a file. Bash forgets a finished job's status once its pid
    # is taken again, and with pid_max at 32768 the forks of a long run can wrap round first.
    rm -f "$dir/tables.status"
    (
        set +e
        (
            set -e
            block_root=$root block_bin=$bin
            # shellcheck source=bench/block_runs.sh
            source "$root/bench/block_runs.sh"
            agreement_tables "$dir/tables" "$band" "$code" "$gain" "$code_hz"
            awk -v t="$(getconf CLK_TCK)" '{ printf "%.3f\n", ($16 + $17) / t }' "/proc/$BASHPID/stat" > "$dir/tables.cpu"
        )
        echo "$?" > "$dir/tables.status"
    ) > "$dir/tables.log" 2>&1 &
    tables_pid=$!
    trap stop_tables EXIT
fi

# LOGIC
# Every deck here starts the bias and DAC at their DC operating point, so BIAS need not last the
# 32 cycles that a supply ramp needs. It is kept long enough (20 cycles) for the host's warm
# start, written about 17 edges after reset, to come during BIAS, so the ring stays stopped until
# the warm start and the cold-start searches never run.
bias_cycles=20
freeze_max=255
"$root/bench/build_cosim.sh" "$dir/cosim" -GRATIO=$ratio -GBAND="$band" -GCODE="$code" -GGAIN="$gain" \
    -GFREEZE_MAX=$freeze_max -GBIAS_CYCLES=$bias_cycles > "$dir/build_cosim.log" 2>&1 \
    || { cat "$dir/build_cosim.log" >&2; fail "the logic did not build"; }
cp "$dir/cosim/aclk_cosim.so" "$dir/aclk_cosim.so"

# Lines of the logic trace that the host writes: a read-back that differs fails the run, and so
# does a run in which the host never confirmed every write.
check_host() {
    local trace=$1
    [ -f "$trace" ] || fail "$trace is missing"
    ! grep -q "^host: mismatch" "$trace" || fail "the host read back a register that differs: $(grep -m1 '^host: mismatch' "$trace")"
    grep -q "^host: ok" "$trace" || fail "the host did not confirm its writes (no 'host: ok' in $trace)"
}

# REFERENCE TIMING
# Until the warm start the ring is stopped, the bias and DAC sit at their DC operating point, and
# only the reset synchroniser and the register host work. The logic counts edges, not time, so
# the reference runs at 200 MHz up to the edge before the warm start. A stopped cycle at 50 MHz
# costs about as much CPU time as a running one, because the time step stays short.
first_edge=10e-9
fast_period=5e-9
period=$(calc "1 / $fref")
reset_s=$(calc "$first_edge + $fast_period / 2")
bridges() {
    cat <<DECK
aadc [ref_clk rst_l g4_l g3_l g2_l g1_l g0_l] [d_ref d_rst d_g4 d_g3 d_g2 d_g1 d_g0] bridge_in
.model bridge_in adc_bridge in_low=$(calc "$vdd / 2") in_high=$(calc "$vdd / 2") rise_delay=10p fall_delay=10p
alogic [d_ref d_rst d_g4 d_g3 d_g2 d_g1 d_g0] [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_s2 d_s1 d_s0 d_st d_cr d_lock] logic
.model logic d_cosim simulation="./aclk_cosim.so" delay=100p
adac [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_s2 d_s1 d_s0 d_st d_cr d_lock] [code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l sel2_l sel1_l sel0_l start_l cnt_rst_l lock] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=$vdd t_rise=100p t_fall=100p
rlock lock 0 1meg
vrst rst_l 0 pwl(0 0 $reset_s 0 $(calc "$reset_s + 100e-12") $vdd)
DECK
}
# The warm start's reference edge follows from the logic alone, so a short run of the logic on
# an ideal clock finds it before the stimulus is written.
mkdir -p "$dir/timing"
cp "$dir/aclk_cosim.so" "$dir/timing/"
cat > "$dir/timing/timing.sp" <<DECK
* warm start edge of the logic
vref ref_clk 0 pulse(0 $vdd $first_edge 100p 100p $(calc "$fast_period / 2 - 100e-12") $fast_period)
vg4 g4_l 0 0
vg3 g3_l 0 0
vg2 g2_l 0 0
vg1 g1_l 0 0
vg0 g0_l 0 0
$(bridges)
.save v(ref_clk)
.control
set num_threads=1
tran 100p 1u
.endc
.end
DECK
(cd "$dir/timing" && ngspice -b timing.sp > timing.log 2>&1) || fail "the timing run of the logic failed"
warm_edge=$(awk '$2 == "0" { print $1; exit }' "$dir/timing/logic_trace.txt")
[ -n "$warm_edge" ] || fail "the logic took no warm start within 1 us"
[ "$warm_edge" -ge 2 ] || fail "the warm start came at reference edge $warm_edge, before any fast edge"
echo "warm start at reference edge $warm_edge"

# Rising edge I of the reference, from 1: fast edges up to the one before the warm start, then
# one reference period apart.
edge_time() {
    awk -v i="$1" -v w="$warm_edge" -v t0="$first_edge" -v f="$fast_period" -v p="$period" \
        'BEGIN { t = (i < w) ? t0 + (i - 1) * f : t0 + (w - 2) * f + (i - w + 1) * p; printf "%.9g", t }'
}

# STIMULUS
# The loop run moves every reference edge after its phase step earlier by three ring periods,
# so the ring falls three counts behind. It runs until the narrow gear has held lock for 16
# cycles at the latest gear change the design allows from this start (cycle 51).
# The droop comes 24 cycles after the warm start. Lock is set by about cycle 12 from a code at
# the target, and the freeze is armed from the lock flag in either gear, so the droop need not
# wait for the narrow gear. It is held 24 cycles and the run ends 8 cycles after the release,
# when the bias and DAC have settled again.
case $entry in
    loop)
        step_edge=$((warm_edge + 6)); step_s=$(calc "3 / $target_hz")
        last_cycle=68; droop_edge=0 ;;
    droop)
        step_edge=0; step_s=0
        droop_cycle=24; droop_edge=$((warm_edge + droop_cycle)); last_cycle=$((droop_cycle + 24 + 8)) ;;
esac
edges=$((warm_edge + last_cycle + 1))
stop_s=$(calc "$(edge_time "$edges") + $period / 2")

# The sources with fixed corners are B-sources on pwl(time), whose corners are not breakpoints.
# With XSPICE devices in a deck, ngspice drops a breakpoint only within 10 delmin (4e-21 s) of a
# time point. After a long run of 40 ps steps, rounding can leave a point a few times that short
# of a PWL source's corner, and the forced step to the corner never converges ("timestep too
# small" at 144.5 ns at ss_hot with trtol 3). Each pwl ends on a flat point after the run.
end_s=$(calc "$stop_s + $period")
for i in $(seq 1 "$edges"); do
    edge_time "$i"
    echo
done | awk -v p="$period" -v f="$fast_period" -v w="$warm_edge" -v v="$vdd" -v k="$step_edge" -v s="$step_s" \
    -v e="$end_s" '
    BEGIN { printf "brefsrc ref_src 0 v = pwl(time, 0, 0" }
    {
        i = NR
        t = $1 - (k > 0 && i > k ? s : 0)
        half = (i < w ? f : p) / 2
        printf "\n+ , %.6e, 0, %.6e, %s, %.6e, %s, %.6e, 0", t - 0.5e-9, t + 0.5e-9, v, t + half - 0.5e-9, v, t + half + 0.5e-9
    }
    END { printf "\n+ , %.6e, 0)\n", e }' > "$dir/reference.inc"

# The supply runs through vdd at 0 V, so that i(vdd) stays the IP's current.
if [ "$droop_edge" -gt 0 ]; then
    droop_s=$(calc "$(edge_time "$droop_edge") + $period / 4")
    release_s=$(calc "$droop_s + 24 * $period")
    low=$(calc "$vdd - 0.09")
    supply="bsupply supply 0 v = pwl(time, 0, $vdd, $droop_s, $vdd, $(calc "$droop_s + 1e-9"), $low, $release_s, $low,
+ $(calc "$release_s + 1e-9"), $vdd, $end_s, $vdd)
vdd vdd supply 0"
else
    supply="vdd vdd 0 $vdd"
fi

# KIT CELL CHAIN
# Ten kit inverters on the drooping supply show how much the logic that this clock times slows
# under the same step. A kit inverter on the steady supply shapes the source into real edges, and
# the last inverter is loaded by one more. The source launches an edge every 2 ns from 160 ns
# before the step to the release. A single launch scatters by several percent with the time
# step, so droop_figures takes the mean over every launch before the step and in the droop.
chain=""
chain_columns=""
if [ "$entry" = droop ]; then
    chain_source=$(awk -v t0="$droop_s" -v t1="$release_s" -v v="$vdd" -v e="$end_s" 'BEGIN {
        printf "pwl(time, 0, 0"
        level = 0
        for (t = t0 - 159.75e-9; t < t1 - 1e-9; t += 2e-9) {
            printf ",\n+ %.6e, %s, %.6e, %s", t - 50e-12, level * v, t + 50e-12, (1 - level) * v
            level = 1 - level
        }
        printf ",\n+ %.6e, %s)\n", e, level * v
    }')
    chain="bchain chain_src 0 v = $chain_source
rchain chain_src chain_in 1k
xchain0 chain_in 0 0 vdd_dig vdd_dig chain0 sky130_fd_sc_hd__inv_1"
    for stage in $(seq 1 12); do
        chain+="
xchain$stage chain$((stage - 1)) 0 0 vdd vdd chain$stage sky130_fd_sc_hd__inv_1
cchain$stage chain$stage 0 1f"
    done
    chain_columns="v(chain1) v(chain11)"
fi

# CLOSED LOOP
# ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices, and xtrtol sets it. The loop
# runs at 7, as in the ring points that give the preset and K. The droop's figures turn on single
# periods and on the delay of kit cells, which the step at trtol 7 resolves too coarsely.
# The droop deck also takes steps of at most 20 ps. At 40 ps, about 31 steps a cycle, consecutive
# periods of the ring at a fixed code alternated by about 1 % either way at ff_cold, which alone
# reads as a short cycle. At 20 ps they stay within 0.2 %, and the ring runs about 0.1 % faster
# than in the ring points, which the loop takes up before the droop.
case $entry in
    loop) trtol=7; loop_step=$max_step ;;
    droop) trtol=3; loop_step=20p ;;
esac
cat > "$dir/$entry.sp" <<DECK
* closed loop on transistors, $entry entry
.include "$header"
.include "$netlist"
.include "$root/cells/aclk.spice"
$solver
$operating_guess
$supply
vdig vdd_dig 0 $vdd
.include "$dir/reference.inc"
rref ref_src ref_in 1k
xaclk vdd vdd_dig 0 ref_in clk_out ref_clk g4_l g3_l g2_l g1_l g0_l
+ code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l sel2_l sel1_l sel0_l start_l cnt_rst_l aclk
cload clk_out 0 50f
$chain
$(bridges)
.ic $ring_held
.save v(ref_clk) v(clk_out) v(vdd) i(vdd) $chain_columns
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set xtrtol=$trtol
tran 10p $stop_s 0 $loop_step
wrdata $entry.txt v(ref_clk) v(clk_out) v(vdd) i(vdd) $chain_columns
.endc
.end
DECK
simulate "$entry"
check_host "$dir/logic_trace.txt"

# MODEL AGREEMENT
# The model, fitted to this run's block tables, replays the deck's reference edges through the
# same host and logic. agree_figures aligns the two runs by whole cycles only, so the model's ring
# must start at the deck's phase. It is matched at the deck's last ring edge before the
# reference edge of the phase step, by replaying three times and each time moving the start
# phase by that edge's error in cycles. For about 100 ns after the warm start the deck's ring runs
# up to 0.1 % slow, which the model does not follow, and matching at the third ring edge left the
# model up to 0.07 cycles ahead when the step came. The replay is also given the delay of each
# Gray bit from the block runs, 0.2 to 0.5 ns or up to 0.4 of a count, because the model's
# counter changes on the ring edge itself.
agreement() {
    wait "$tables_pid" 2> /dev/null || true
    tables_pid=""
    [ "$(cat "$dir/tables.status" 2> /dev/null)" = 0 ] \
        || { cat "$dir/tables.log" >&2; fail "the block runs for the model failed"; }
    local work=$dir/agree
    mkdir -p "$work"
    "$root/model/agree/build_agree.sh" "$work" "$ratio" "$band" "$code" "$gain" "$freeze_max" "$bias_cycles" \
        > "$work/build.log" 2>&1 || { cat "$work/build.log" >&2; fail "the model's replay did not build"; }
    "$bin/model_tables" edges "$dir/$entry.txt" "v(ref_clk)" > "$work/reference.txt" \
        || fail "no reference edges in $dir/$entry.txt"
    "$bin/model_tables" edges "$dir/$entry.txt" "v(clk_out)" > "$work/deck_ring.txt" \
        || fail "no ring edges in $dir/$entry.txt"
    local start_phase=0.5 attempt count_delays step_time aligned deck_edge model_edge model_before
    count_delays=$(cat "$dir/tables/count_delay.txt")
    [ -n "$count_delays" ] || fail "the block runs gave no counter delays"
    step_time=$(sed -n "${step_edge}p" "$work/reference.txt")
    [ -n "$step_time" ] || fail "the deck has no reference edge $step_edge"
    aligned=$(awk -v t="$step_time" '$1 < t { n = NR } END { print n + 0 }' "$work/deck_ring.txt")
    [ "$aligned" -ge 3 ] || fail "the deck's ring has fewer than three edges before the phase step"
    deck_edge=$(sed -n "${aligned}p" "$work/deck_ring.txt")
    for attempt in 1 2 3; do
        (cd "$work" && "$work/aclk_agree" --tables "$dir/tables" --reference reference.txt \
            --ring-out ring.txt --reference-out ref_out.txt --reset-release "$reset_s" --start-phase "$start_phase" \
            --count-delays "$count_delays") \
            > "$work/replay$attempt.log" 2>&1 || { cat "$work/replay$attempt.log" >&2; fail "the model's replay failed"; }
        model_before=$(sed -n "$((aligned - 1))p" "$work/ring.txt")
        model_edge=$(sed -n "${aligned}p" "$work/ring.txt")
        [ -n "$model_edge" ] || fail "the model's ring has fewer than $aligned edges"
        start_phase=$(calc "$start_phase + ($model_edge - $deck_edge) / ($model_edge - $model_before)")
    done
    is_true "($model_edge - $deck_edge)^2 < (0.01 * ($model_edge - $model_before))^2" \
        || fail "the model's ring edge $aligned is $(calc "($model_edge - $deck_edge) * 1e12") ps from the deck's after three replays"
    echo "model start phase: $start_phase cycles, Gray bit delays $count_delays s (g4 first)"
    "$bin/agree_figures" "$dir/$entry.txt" "$work/ring.txt" "$work/ref_out.txt" --ratio "$ratio"
    echo "tables_cpu_min = $(cpu_minutes "$dir/tables.cpu")"
}

# FIGURES
case $entry in
    loop)
        "$bin/loop_figures" "$dir" --ratio "$ratio"
        agreement ;;
    droop)
        # The droop is judged only if the loop held lock when it came.
        before=$(awk -v c=$((droop_cycle - 1)) '$2 == c { print $4 }' "$dir/logic_trace.txt")
        [ "$before" = "1" ] || fail "the loop was not locked before the droop (lock = '$before' at cycle $((droop_cycle - 1)))"
        "$bin/droop_figures" "$dir" --step "$droop_s" --release "$release_s" ;;
esac
echo "preset_code = $code"
echo "preset_offset_pct = $slow_pct"
echo "k_counts_per_lsb = $k"
echo "gain_written = $gain"
echo "transient_cycles = $((warm_edge + last_cycle))"
echo "transient_cpu_min = $(cpu_minutes "$dir/$entry.cpu")"
echo "ring_points_cpu_min = $(cpu_minutes "$dir"/band*.cpu)"
