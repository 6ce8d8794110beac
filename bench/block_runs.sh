# Shell functions that measure the blocks the loop model is fitted from, at the corner of
# $SIGNOFF_HEADER and $SIGNOFF_NETLIST, into a folder. Source this file, then call
# block_tables OUT, or the single runs below. Every run is one ngspice process on one thread.

block_root=${block_root:-$(pwd)}
block_bin=${block_bin:-$block_root/build/bin}

block_fail() { echo "block_runs: $*" >&2; return 1; }
block_calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }

# Runs one deck in its folder and fails on any ngspice error.
block_ngspice() {
    local folder=$1 deck=$2
    (cd "$folder" && ngspice -b "$deck" > "${deck%.sp}.log" 2>&1) || block_fail "ngspice failed on $folder/$deck"
    ! grep -qiE "^(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector" "$folder/${deck%.sp}.log" \
        || block_fail "ngspice reported an error; see $folder/${deck%.sp}.log"
}

block_header() {
    echo ".include \"${SIGNOFF_HEADER:?}\""
    echo ".include \"${SIGNOFF_NETLIST:?}\""
}

# Select lines for a band (0 is 7 stages, 1 is 5, 2 is 3), as sel2 sel1 sel0 levels.
block_select() {
    local band=$1 vdd=$2
    case $band in
        0) echo "0 0 $vdd" ;;
        1) echo "0 $vdd 0" ;;
        2) echo "$vdd 0 0" ;;
        *) block_fail "band $band" ;;
    esac
}

# DAC TRANSFER
# block_dac OUT NOMINAL STEP OTHER...: vg from operating points of the bias and DAC, at every
# STEP-th code at the nominal supply and every 16th code at the others.
# block_dac_codes OUT NOMINAL CODE...: adds single codes at the nominal supply.
# block_dac_table OUT NOMINAL OTHER...: writes OUT/dac.txt ("vdd code vg") for all 256 codes,
# linear between the codes measured at the nominal supply, and at the other supplies the
# nominal curve plus their difference from it, interpolated between every 16th code. An
# operating point costs 0.16 to 0.3 s, so the sweep is sparse away from the lock codes.
block_dac_deck() {
    local nominal=$1
    echo "* dac transfer for the loop model"
    block_header
    cat <<DECK
vsupply vdd 0 $nominal
vlevel7 l7 0 0
vlevel6 l6 0 0
vlevel5 l5 0 0
vlevel4 l4 0 0
vlevel3 l3 0 0
vlevel2 l2 0 0
vlevel1 l1 0 0
vlevel0 l0 0 0
rc7 l7 code7 1k
rc6 l6 code6 1k
rc5 l5 code5 1k
rc4 l4 code4 1k
rc3 l3 code3 1k
rc2 l2 code2 1k
rc1 l1 code1 1k
rc0 l0 code0 1k
xbias ibias vdd 0 bias
xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vg vdd 0 dac
* The header gate draws no dc current, so its load is left out of the operating points.
* Newton from the previous code's solution can land on a false root when many bits switch
* at once, so every op goes straight to gmin stepping.
.option noopiter
.save v(vg)
.control
set num_threads=1
DECK
}

# One operating point: the code's bits on the level sources, then vg appended to FILE.
block_dac_point() {
    local supply=$1 code=$2 file=$3 bit
    for bit in 7 6 5 4 3 2 1 0; do
        if (( (code >> bit) & 1 )); then echo "alter vlevel$bit dc = $supply"; else echo "alter vlevel$bit dc = 0"; fi
    done
    echo "op"
    echo "let value = v(vg)"
    echo "echo \"$code \$&value\" >> $file"
    echo "destroy all"
}

block_dac() {
    local out=$1 nominal=$2 step=$3; shift 3
    local others="$*"
    local folder=$out/runs/dac
    mkdir -p "$folder"
    rm -f "$folder"/dac_*.txt
    local supply code
    {
        block_dac_deck "$nominal"
        for supply in $nominal $others; do
            echo "alter vsupply dc = $supply"
            local every=16
            [ "$supply" = "$nominal" ] && every=$step
            for code in $(awk -v s=$every 'BEGIN { for (c = 0; c < 255; c += s) print c; print 255 }'); do
                block_dac_point "$supply" "$code" "dac_$supply.txt"
            done
        done
        echo ".endc"
        echo ".end"
    } > "$folder/dac.sp"
    block_ngspice "$folder" dac.sp || return 1
    for supply in $nominal $others; do
        [ -s "$folder/dac_$supply.txt" ] || { block_fail "no DAC transfer at $supply V"; return 1; }
    done
}

block_dac_codes() {
    local out=$1 nominal=$2; shift 2
    local folder=$out/runs/dac_fine
    mkdir -p "$folder"
    local code
    {
        block_dac_deck "$nominal"
        for code in "$@"; do block_dac_point "$nominal" "$code" "dac_fine.txt"; done
        echo ".endc"
        echo ".end"
    } > "$folder/dac_fine.sp"
    block_ngspice "$folder" dac_fine.sp || return 1
    [ "$(wc -l < "$folder/dac_fine.txt")" = "$#" ] || { block_fail "the DAC run at single codes lacks codes"; return 1; }
    cat "$folder/dac_fine.txt" >> "$out/runs/dac/dac_$nominal.txt"
}

block_dac_table() {
    local out=$1 nominal=$2; shift 2
    local folder=$out/runs/dac supply
    echo "vdd code vg" > "$out/dac.txt"
    awk -v vdd="$nominal" '
        NF == 2 { vg[$1 + 0] = $2; seen[$1 + 0] = 1 }
        END {
            if (!seen[0] || !seen[255]) exit 1
            for (c = 0; c < 256; c++) {
                if (seen[c]) { printf "%s %d %.9g\n", vdd, c, vg[c]; continue }
                for (a = c; !seen[a]; a--) ;
                for (b = c; !seen[b]; b++) ;
                printf "%s %d %.9g\n", vdd, c, vg[a] + (vg[b] - vg[a]) * (c - a) / (b - a)
            }
        }' "$folder/dac_$nominal.txt" > "$folder/nominal.rows" || { block_fail "the DAC transfer at $nominal V lacks its ends"; return 1; }
    cat "$folder/nominal.rows" >> "$out/dac.txt"
    for supply in "$@"; do
        awk -v vdd="$supply" '
            FNR == NR { base[$2] = $3; next }
            NF == 2 { n++; code[n] = $1; diff[n] = $2 - base[$1] }
            END {
                if (n != 17) exit 1
                for (c = 0; c < 256; c++) {
                    for (i = 1; i < n && code[i + 1] < c; i++) ;
                    j = (i < n) ? i + 1 : i
                    d = (j == i) ? diff[i] : diff[i] + (diff[j] - diff[i]) * (c - code[i]) / (code[j] - code[i])
                    printf "%s %d %.9g\n", vdd, c, base[c] + d
                }
            }' "$folder/nominal.rows" "$folder/dac_$supply.txt" >> "$out/dac.txt" \
            || { block_fail "the DAC transfer at $supply V lacks codes"; return 1; }
    done
}

# DCO TUNING
# block_tuning OUT BAND SUPPLY VG...: the dco with its outbuf and the counter input as load, vg from a
# stepped source through 20 kOhm, one flat a value in one transient. VG*3 holds that value three
# flats long, for the slow end of a band. Appends "band vdd vg freq_hz" rows to OUT/tuning.txt.
# Windows by band (7, 5 and 3 stages): each holds two rising edges at 222, 286 and 333 MHz or above.
# A flat settles for twice its window, times block_settle_share, before the window opens, or for
# S ns where its entry ends in @S (VG*3@20), except the first.
# After a step the extracted ring's period takes about four periods to settle, first with vg
# behind its 20 kOhm and then with a slower tail on the ring's supply, so a flat that settled for
# 2 to 3 ns read up to 0.4 % fast after a step of 0.11 V, more than a two-code chord.
# The first value is held one flat longer before its window, because the ring is still settling
# from its start there. Without it the first flat of band 1 at ss_hot read 0.04 % slow, a quarter
# of the step of its code. Its settling is never shortened, because from the start the period came
# within 0.01 % only after 17 to 47 ns (clean-clone CI run of ece26ff).
# The step is held to 15 ps. With 25 ps the fine flats of band 2 read 0.01 to 0.08 % slow at tt
# and 0.22 to 0.35 % fast at ss_hot, up to a code.
block_measure_ns=(9 7 6)
block_settle_ns=(18 14 12)
block_tuning() {
    local out=$1 band=$2 supply=$3; shift 3
    local values=("$@")
    local name=tuning_b${band}_${supply}_${block_tag:-run}
    local folder=$out/runs/$name
    mkdir -p "$folder"
    local measure_ns=${block_measure_ns[$band]}
    local entry value scale settle_ns flat_ns pwl="" windows="" previous="" at_ns=4 begin end
    for entry in "${values[@]}"; do
        value=${entry%@*}
        settle_ns=
        [ "$value" = "$entry" ] || settle_ns=${entry#*@}
        entry=$value
        value=${entry%\**}
        scale=1
        [ "$value" = "$entry" ] || scale=${entry#*\*}
        [ -n "$settle_ns" ] && [ -n "$previous" ] \
            || settle_ns=$(block_calc "${block_settle_ns[$band]} * ${block_settle_share:-1} * $scale")
        flat_ns=$(block_calc "$settle_ns + $measure_ns * $scale")
        [ -n "$previous" ] || at_ns=$(block_calc "$at_ns + $flat_ns")
        begin=$(block_calc "$at_ns * 1e-9")
        at_ns=$(block_calc "$at_ns + $flat_ns")
        end=$(block_calc "$at_ns * 1e-9")
        if [ -z "$previous" ]; then
            pwl="0 $value"
        else
            pwl="$pwl $begin $previous $(block_calc "$begin + 0.2e-9") $value"
        fi
        previous=$value
        windows="$windows$value $(block_calc "$end - $measure_ns * $scale * 1e-9") $end
"
    done
    local stop_ns=$at_ns
    printf "%s" "$windows" > "$folder/windows.txt"
    local select
    select=$(block_select "$band" "$supply") || return 1
    set -- $select
    {
        echo "* dco tuning, band $band at $supply V"
        block_header
        cat <<DECK
vdd vdd 0 $supply
vgsrc vgs 0 pwl($pwl)
rgsrc vgs vg 20k
cgate vg 0 5f
vs2 s2 0 $1
vs1 s1 0 $2
vs0 s0 0 $3
rs2 s2 sel2 1k
rs1 s1 sel1 1k
rs0 s0 sel0 1k
vst st 0 pwl(0 0 1n 0 1.1n $supply 3.5n $supply 3.6n 0)
rst st start 1k
xdco vg sel2 sel1 sel0 start clk_int tap vdd 0 dco
xoutbuf tap clk_int clk_out vdd 0 outbuf
ccnt clk_int 0 10f
cload clk_out 0 50f
.ic v(xdco.q0)=0 v(xdco.q1)=0 v(xdco.q2)=0 v(xdco.en0)=0 v(xdco.en1)=0 v(xdco.en2)=0 v(xdco.n1)=0
.save v(clk_int)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p ${stop_ns}n 0 15p
wrdata $name.txt v(clk_int)
.endc
.end
DECK
    } > "$folder/$name.sp"
    block_ngspice "$folder" "$name.sp" || return 1
    "$block_bin/model_tables" flats "$folder/$name.txt" "v(clk_int)" "$folder/windows.txt" > "$folder/flats.txt" \
        || block_fail "no frequency on a flat of $folder" || return 1
    [ -s "$out/tuning.txt" ] || echo "band vdd vg freq_hz" > "$out/tuning.txt"
    awk -v band="$band" -v vdd="$supply" '{ print band, vdd, $1, $2 }' "$folder/flats.txt" > "$folder/rows.txt"
    cat "$folder/rows.txt" >> "$out/tuning.txt"
}

# Chord measurement window in ns: four cycles and a tenth at 0.9 of the coarse frequency, so it
# holds four rising edges whatever its phase. Over one period the edges' numerical noise of
# about 0.2 ps is 2 to 4 % of a two-code chord at 800 MHz.
block_chord_window() {
    local f
    f=$("$block_bin/aclk_model" frequency "$1" "$2" "$3") || return 1
    awk -v f="$f" 'BEGIN { printf "%.2f", 4.1e9 / (0.9 * f) }'
}

# CODE CHORDS ON TRANSISTORS
# block_chord OUT BAND SUPPLY SETTLE_NS CODE...: bias, DAC, dco and outbuf in one transient from
# the operating point at the first code, each code then held for SETTLE_NS plus a measurement
# window of four cycles. The step is held to 15 ps, because a 20 ps step failed with
# "timestep too small" at a code step at ss_hot. Appends "band code freq_hz" rows to OUT/chords.txt. The codes should rise in
# small steps of similar size: the filter's residue after a step then shifts both codes of a
# chord alike.
block_chord() {
    local out=$1 band=$2 supply=$3 settle_ns=$4; shift 4
    local codes=("$@")
    local name=chord_b${band}_${supply}
    local folder=$out/runs/$name
    mkdir -p "$folder"
    local start_ns=10 measure_ns flat_ns
    local level bit code i=0 begin end windows=""
    declare -A pwl
    level() { if (( ($1 >> $2) & 1 )); then echo "$supply"; else echo 0; fi; }
    for bit in 7 6 5 4 3 2 1 0; do pwl[$bit]="0 $(level "${codes[0]%L}" $bit)"; done
    end=$start_ns
    local entry previous=""
    for entry in "${codes[@]}"; do
        code=${entry%L}
        measure_ns=$(block_chord_window "$out" "$band" "$code") || return 1
        flat_ns=$(block_calc "$settle_ns + $measure_ns")
        begin=$end
        end=$(block_calc "$begin + $flat_ns")
        if [ -n "$previous" ]; then
            for bit in 7 6 5 4 3 2 1 0; do
                pwl[$bit]="${pwl[$bit]} ${begin}n $(level "$previous" $bit) $(block_calc "$begin + 0.3")n $(level "$code" $bit)"
            done
        fi
        [ "$entry" = "$code" ] && windows="$windows$code $(block_calc "($end - $measure_ns) * 1e-9") $(block_calc "$end * 1e-9")
"
        previous=$code
        i=$((i + 1))
    done
    local stop_ns=$end
    printf "%s" "$windows" > "$folder/windows.txt"
    local select
    select=$(block_select "$band" "$supply") || return 1
    set -- $select
    {
        echo "* code chords on transistors, band $band at $supply V"
        block_header
        echo "vdd vdd 0 $supply"
        for bit in 7 6 5 4 3 2 1 0; do
            echo "vb$bit b$bit 0 pwl(${pwl[$bit]})"
            echo "rc$bit b$bit code$bit 1k"
        done
        cat <<DECK
vs2 s2 0 $1
vs1 s1 0 $2
vs0 s0 0 $3
rs2 s2 sel2 1k
rs1 s1 sel1 1k
rs0 s0 sel0 1k
vst st 0 pwl(0 0 1n 0 1.1n $supply 3.5n $supply 3.6n 0)
rst st start 1k
xbias ibias vdd 0 bias
xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vg vdd 0 dac
cw_vg vg 0 4f
xdco vg sel2 sel1 sel0 start clk_int tap vdd 0 dco
xoutbuf tap clk_int clk_out vdd 0 outbuf
ccnt clk_int 0 10f
cload clk_out 0 50f
.ic v(xdco.q0)=0 v(xdco.q1)=0 v(xdco.q2)=0 v(xdco.en0)=0 v(xdco.en1)=0 v(xdco.en2)=0 v(xdco.n1)=0
* The bias and DAC's operating point goes straight to gmin stepping, as in their own sweep,
* because Newton can land on a false root of the bias.
.option noopiter
.save v(clk_int) v(vg)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p ${stop_ns}n 0 15p
wrdata $name.txt v(clk_int) v(vg)
.endc
.end
DECK
    } > "$folder/$name.sp"
    block_ngspice "$folder" "$name.sp" || return 1
    # A flat without two edges is left out and listed, so the comparison names the chord it lacks.
    : > "$folder/flats.txt"
    local window
    while read -r window; do
        echo "$window" > "$folder/window.txt"
        "$block_bin/model_tables" flats "$folder/$name.txt" "v(clk_int)" "$folder/window.txt" >> "$folder/flats.txt" \
            2>> "$folder/missing.txt" || echo "chord run: no frequency at code ${window%% *} in band $band" >&2
    done < "$folder/windows.txt"
    awk -v band="$band" '{ print band, $1, $2 }' "$folder/flats.txt" > "$folder/rows.txt"
    [ -s "$out/chords.txt" ] || echo "band code freq_hz" > "$out/chords.txt"
    cat "$folder/rows.txt" >> "$out/chords.txt"
}

# DAC FILTER
# block_filter OUT SUPPLY: a step of 32 codes around mid-scale into the bias, DAC and the dco's
# header. Writes the filter's time constant to OUT/filter_tau.txt.
block_filter() {
    local out=$1 supply=$2
    local folder=$out/runs/filter
    mkdir -p "$folder"
    {
        echo "* dac filter step at $supply V"
        block_header
        echo "vdd vdd 0 $supply"
        # code 112 to 144: bit 7 rises and bits 6 and 5 fall at 2 ns
        echo "vb7 b7 0 pwl(0 0 2n 0 2.1n $supply)"
        echo "vb6 b6 0 pwl(0 $supply 2n $supply 2.1n 0)"
        echo "vb5 b5 0 pwl(0 $supply 2n $supply 2.1n 0)"
        echo "vb4 b4 0 $supply"
        local bit
        for bit in 7 6 5 4; do echo "rc$bit b$bit code$bit 1k"; done
        for bit in 3 2 1 0; do echo "vb$bit code$bit 0 0"; done
        cat <<DECK
xbias ibias vdd 0 bias
xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vg vdd 0 dac
cw_vg vg 0 4f
xdco vg 0 0 0 0 clk_int tap vdd 0 dco
xoutbuf tap clk_int clk_out vdd 0 outbuf
cload clk_out 0 50f
.option noopiter
.save v(vg)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 25n 0 50p
wrdata filter.txt v(vg)
.endc
.end
DECK
    } > "$folder/filter.sp"
    block_ngspice "$folder" filter.sp || return 1
    "$block_bin/model_tables" tau "$folder/filter.txt" "v(vg)" 2.05e-9 25e-9 > "$out/filter_tau.txt" \
        || { block_fail "no filter time constant from $folder"; return 1; }
}

# RAIL RESPONSE
# block_rail OUT BAND SUPPLY VG FREQ_HZ: the dco at a fixed vg through a 90 mV supply step down
# with a 1 ns edge. Writes the lag of the ring frequency behind the step to OUT/rail_tau.txt.
# The run is sized in cycles of the expected frequency: the step comes 10 cycles after the first
# 8 ns and the run ends 22 cycles after the edge, so a ring at 400 MHz gets as many edges as one
# at 800 MHz.
block_rail() {
    local out=$1 band=$2 supply=$3 vg=$4 hz=$5
    local folder=$out/runs/rail
    mkdir -p "$folder"
    local low step_ns end_ns
    low=$(block_calc "$supply - 0.09")
    step_ns=$(awk -v f="$hz" 'BEGIN { if (!(f > 1e7)) exit 1; printf "%.3f", 8 + 10e9 / f }') \
        || { block_fail "no expected frequency for the rail run ($hz Hz)"; return 1; }
    end_ns=$(awk -v s="$step_ns" -v f="$hz" 'BEGIN { printf "%.3f", s + 1 + 22e9 / f }')
    local select
    select=$(block_select "$band" "$supply") || return 1
    set -- $select
    {
        echo "* dco response to a supply step, band $band at $supply V"
        block_header
        cat <<DECK
vdd vdd 0 pwl(0 $supply ${step_ns}n $supply $(block_calc "$step_ns + 1")n $low)
vgsrc vgs 0 $vg
rgsrc vgs vg 20k
cgate vg 0 5f
vs2 s2 0 $1
vs1 s1 0 $2
vs0 s0 0 $3
rs2 s2 sel2 1k
rs1 s1 sel1 1k
rs0 s0 sel0 1k
vst st 0 pwl(0 0 1n 0 1.1n $supply 3.5n $supply 3.6n 0)
rst st start 1k
xdco vg sel2 sel1 sel0 start clk_int tap vdd 0 dco
xoutbuf tap clk_int clk_out vdd 0 outbuf
ccnt clk_int 0 10f
cload clk_out 0 50f
.ic v(xdco.q0)=0 v(xdco.q1)=0 v(xdco.q2)=0 v(xdco.en0)=0 v(xdco.en1)=0 v(xdco.en2)=0 v(xdco.n1)=0
.save v(clk_int)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p ${end_ns}n 0 15p
wrdata rail.txt v(clk_int)
.endc
.end
DECK
    } > "$folder/rail.sp"
    block_ngspice "$folder" rail.sp || return 1
    "$block_bin/model_tables" rail "$folder/rail.txt" "v(clk_int)" "$(block_calc "($step_ns + 0.5) * 1e-9")" > "$out/rail_tau.txt" \
        || block_fail "no rail response from $folder" || return 1
}

# ALL TABLES
# block_tables OUT VDD: the DAC transfer and filter, a coarse tuning of each band, the lock points,
# fine tuning around them at VDD, tuning at the other supplies (VDD - 90 mV and 1.71, 1.80 and
# 1.89 V), the transistor chords and the rail response. Runs block_parallel ngspice processes at
# a time and fails if any run fails. signoff gives each bench one core, so the benches run one.
block_parallel=${block_parallel:-1}

block_spawn() {
    local name=$1; shift
    while [ "$(jobs -rp | wc -l)" -ge "$block_parallel" ]; do wait -n || true; done
    ( "$@" > "$block_jobs/$name.log" 2>&1 && touch "$block_jobs/$name.ok" ) &
}

block_join() {
    wait
    local log failed=0
    for log in "$block_jobs"/*.log; do
        [ -e "$log" ] || continue
        if [ ! -e "${log%.log}.ok" ]; then
            cat "$log" >&2
            failed=1
        fi
    done
    return $failed
}

# Flat length for a code before any tuning is known: the slow end of a band gets longer flats.
# block_scale CODE [BAND]: the extracted 7-stage band at ss_hot runs near 200 MHz at code 160,
# where its 9 ns window held a single edge, so band 0 lengthens from code 96 on.
block_scale() {
    local code=$1 band=${2:-}
    if [ "$band" = 0 ]; then
        if [ "$code" -ge 192 ]; then echo "*3"; elif [ "$code" -ge 96 ]; then echo "*2"; fi
        return
    fi
    if [ "$code" -ge 224 ]; then echo "*3"; elif [ "$code" -ge 192 ]; then echo "*2"; fi
}

# Coarse flat with its settling: a flat that block_scale lengthens settles for one window more per
# extra window, not two. The scaled flats of band 0 and the slow end of bands 1 and 2
# then still settle for five periods or more (139 MHz at code 255 of band 0, ss_hot), where the
# period has settled to within 0.01 % at every corner (clean-clone CI run of ece26ff).
block_coarse() {
    local out=$1 band=$2 supply=$3 code=$4 scale
    scale=$(block_scale "$code" "$band")
    echo "$(block_vg "$out" "$supply" "$code")$scale$( [ -z "$scale" ] || block_calc "${block_settle_ns[$band]} * (${scale#\*} + 1) / 2" | sed 's/^/@/')"
}

# Lowest share of the VDD frequency expected at a supply: 1 at VDD and above, 2.5 % less for every
# 10 mV below. In the clean-clone CI run of ece26ff the rings ran at 0.80 of their VDD frequency or
# more 90 mV below VDD, and at 0.72 or more 180 mV below (band 1 at ff_cold and 1.71 V).
block_share() {
    local out=$1 supply=$2
    awk -v s="$supply" -v v="$(awk 'NR == 2 { print $1 }' "$out/params.txt")" 'BEGIN {
        k = 1; if (s + 0 < v + 0) k -= 2.5 * (v - s); printf "%.3f", k }'
}

# Flat length and settling from the coarse tuning, as *SCALE@SETTLE_NS. The window holds two rising
# edges at 0.8 of the lowest frequency expected from the tables at VDD. The flat settles for six
# periods at that frequency, or three after a step of less than 1.5 % from PREVIOUS_CODE, and
# never less than 8 ns. Per period the error after a step shrinks about fivefold, so six periods
# bring a step of 20 % to within 0.01 %, and three periods a step of 1 %. Above about 850 MHz in
# band 2 the settling is set by the ring's supply rather than by its period, which the floor covers
# (ss_hot, 1063 MHz at 1.89 V: 0.08 % left 6 ns after a step of 13 %, 0.02 % after 8 ns).
block_flat() {
    local out=$1 band=$2 supply=$3 code=$4 previous=${5:-} f f_previous=0
    f=$("$block_bin/aclk_model" frequency "$out" "$band" "$code") || return 1
    [ -z "$previous" ] || f_previous=$("$block_bin/aclk_model" frequency "$out" "$band" "$previous") || return 1
    awk -v f="$f" -v p="$f_previous" -v m="${block_measure_ns[$band]}" -v k="$(block_share "$out" "$supply")" 'BEGIN {
        s = int(2.2e9 / (0.8 * k * f * m)) + 1; if (s > 1) printf "*%d", s
        n = (p > 0 && (f > p ? f / p : p / f) < 1.015) ? 3 : 6
        t = n * 1e9 / (k * f); if (t < 8) t = 8
        printf "@%.2f", t }'
}

# vg of a code at a supply, from OUT/dac.txt
block_vg() {
    awk -v vdd="$2" -v code="$3" 'NR > 1 && $1 + 0 == vdd + 0 && $2 == code { print $3; found = 1 } END { exit !found }' "$1/dac.txt"
}

# block_dac_start OUT VDD OTHER...: a fresh job folder and an empty tuning table in OUT, then the
# DAC transfer at VDD and the other supplies, its table and the filter's time constant.
block_dac_start() {
    local out=$1 vdd=$2; shift 2
    mkdir -p "$out/runs"
    block_jobs=$out/runs/jobs
    rm -rf "$block_jobs" && mkdir -p "$block_jobs"
    echo "band vdd vg freq_hz" > "$out/tuning.txt"
    block_spawn dac block_dac "$out" "$vdd" 4 "$@"
    block_spawn filter block_filter "$out" "$vdd"
    block_join || { block_fail "a DAC run failed"; return 1; }
    block_dac_table "$out" "$vdd" "$@"
}

block_tables() {
    local out=$1 vdd=$2
    local others
    # No case takes the supply above VDD except the ramp, which stays within 1.71 to 1.89 V, so
    # VDD + 90 mV is measured only where it is one of those (ff_cold's 1.98 V is not).
    others=$(awk -v v="$vdd" 'BEGIN {
        n = split(sprintf("%.2f 1.71 1.80 1.89", v - 0.09), list, " ")
        for (i = 1; i <= n; i++) if (list[i] + 0 != v + 0 && !(list[i] in seen)) { seen[list[i]] = 1; printf "%s ", list[i] }
    }')
    # DAC
    # shellcheck disable=SC2086
    block_dac_start "$out" "$vdd" $others || return 1
    echo "band code freq_hz" > "$out/chords.txt"

    # COARSE TUNING
    # Every 32nd code in bands 1 and 2, because the lock points may lie anywhere in them. Band 0
    # gets codes 0 and 255 first. The band search reads its code 255, and no case reads it between
    # them unless a lock point lies in it: the model's cases and the logic bench printed the same
    # on the tables of the clean-clone CI run of ece26ff at every corner with band 0 cut to those
    # two codes.
    local band code codes values
    for band in 0 1 2; do
        values=""
        codes="0 32 64 96 128 160 192 224 255"
        [ "$band" != 0 ] || codes="0 255"
        for code in $codes; do values="$values $(block_coarse "$out" $band "$vdd" $code)"; done
        block_tag=coarse block_spawn "coarse_$band" block_tuning "$out" $band "$vdd" $values
    done
    block_join || { block_fail "a coarse tuning run failed"; return 1; }

    # LOCK POINTS
    # The rail's time constant is not known yet and the lock points do not depend on it.
    echo "vdd filter_tau_s rail_tau_s ring_tau_s" > "$out/params.txt"
    echo "$vdd $(cat "$out/filter_tau.txt") 0 0" >> "$out/params.txt"
    "$block_bin/aclk_model" lockpoints "$out" > "$out/lockpoints.txt" || { block_fail "no lock points"; return 1; }
    if awk 'NR > 1 && $2 == 0 { found = 1 } END { exit !found }' "$out/lockpoints.txt"; then
        values=""
        for code in 32 64 96 128 160 192 224; do values="$values $(block_coarse "$out" 0 "$vdd" $code)"; done
        block_tag=inner block_tuning "$out" 0 "$vdd" $values || { block_fail "the inner coarse run of band 0 failed"; return 1; }
        "$block_bin/aclk_model" lockpoints "$out" > "$out/lockpoints.txt" || { block_fail "no lock points"; return 1; }
    fi
    awk 'NR > 1 && $3 < 0 { bad = 1 } END { exit bad }' "$out/lockpoints.txt" \
        || { block_fail "a ratio has no lock code; see $out/lockpoints.txt"; return 1; }

    # DAC AT THE LOCK CODES
    # Every code within 3 of a lock code, then the table again.
    local extra
    extra=$(awk 'NR > 1 && $3 >= 0 { c = int($3 + 0.5); for (d = -3; d <= 3; d++) if (c + d >= 0 && c + d <= 255 && (c + d) % 4 != 0 && c + d != 255) print c + d }' \
        "$out/lockpoints.txt" | sort -n -u)
    if [ -n "$extra" ]; then
        block_dac_codes "$out" "$vdd" $extra || return 1
        block_dac_table "$out" "$vdd" $others || return 1
    fi

    # The rail run's length follows the coarse frequency at the N = 16 lock code, read before any
    # fine run adds rows.
    local rail_band rail_code rail_hz
    read -r rail_band rail_code < <(awk 'NR > 1 && $1 == 16 { printf "%d %d\n", $2, $3 + 0.5 }' "$out/lockpoints.txt")
    rail_hz=$("$block_bin/aclk_model" frequency "$out" "$rail_band" "$rail_code") \
        || { block_fail "no frequency for the rail run"; return 1; }

    # FINE TUNING, OTHER SUPPLIES, CHORDS
    # Fine flats one code either side of each lock code, the codes of its chord; at the other
    # supplies every 32nd code from 14 below the band's lowest lock code to 14 above its highest,
    # and every 64th code out to codes 0 and 255. The band search reads code 255 at every supply,
    # and the supply ramp calibrates at 1.71 to 1.89 V, where the lock codes lie far from those at
    # VDD. Without the outer codes band 1 at ss_hot was tuned at 1.89 V over codes 82 to 112 alone,
    # its code 255 was extrapolated to 366 MHz, and the band search put N = 8 in band 0, which
    # cannot reach it. Chord flats settle for three filter time constants. Two and two and a half
    # moved the chords' gains in band 2 at tt by up to 3.7 and 2.3 %, and their frequencies by up
    # to 0.036 and 0.018 %.
    local supply fine far chord centre settle_ns low high previous
    settle_ns=$(awk '{ printf "%.1f", 3 * $1 * 1e9 }' "$out/filter_tau.txt")
    for band in 0 1 2; do
        fine="" chord=""
        for centre in $(awk -v b=$band 'NR > 1 && $2 == b { printf "%d ", $3 + 0.5 }' "$out/lockpoints.txt"); do
            fine="$fine $((centre - 1)) $((centre + 1))"
            chord="$chord $((centre - 3))L $((centre - 1)) $((centre + 1))"
        done
        [ -n "$fine" ] || continue
        fine=$(echo $fine | tr ' ' '\n' | awk '$1 >= 0 && $1 <= 255' | sort -n -u)
        chord=$(echo $chord | tr ' ' '\n' | awk '$1 + 0 >= 0 && $1 + 0 <= 255' | sort -n -k1,1 | awk '{ c = $1 + 0; if (c in seen) next; seen[c] = 1; print }')
        low=$(echo $fine | tr ' ' '\n' | head -1)
        high=$(echo $fine | tr ' ' '\n' | tail -1)
        far=$(awk -v a=$((low - 14)) -v b=$((high + 14)) 'BEGIN {
            if (a < 0) a = 0; if (b > 255) b = 255
            for (c = 0; c < a - 16; c += 64) print c
            for (c = a; c < b - 16; c += 32) print c; print b
            for (c = b + 64; c < 255 - 16; c += 64) print c
            if (b < 255) print 255 }')
        values="" previous=""
        for code in $fine; do
            values="$values $(block_vg "$out" "$vdd" $code)$(block_flat "$out" $band "$vdd" $code $previous)"
            previous=$code
        done
        block_tag=fine block_spawn "fine_$band" block_tuning "$out" $band "$vdd" $values
        for supply in $others; do
            values="" previous=""
            for code in $far; do
                values="$values $(block_vg "$out" "$supply" $code)$(block_flat "$out" $band "$supply" $code $previous)"
                previous=$code
            done
            block_settle_share=0.5 block_tag=far block_spawn "far_${band}_$supply" block_tuning "$out" $band "$supply" $values
        done
        block_spawn "chord_$band" block_chord "$out" $band "$vdd" "$settle_ns" $chord
    done

    # RAIL
    block_spawn rail block_rail "$out" "$rail_band" "$vdd" "$(block_vg "$out" "$vdd" "$rail_code")" "$rail_hz"
    block_join || { block_fail "a tuning, chord or rail run failed"; return 1; }

    # LOCK POINTS OF THE FULL TABLES
    # With the fine flats in, a lock code can lie a code or two from the coarse tables' estimate
    # (2.15 codes at N = 16 at ss_hot), where the loop would run on a segment from a fine flat to a
    # coarse flat 20 codes away. The two codes either side of each final lock code get a flat.
    "$block_bin/aclk_model" lockpoints "$out" > "$out/lockpoints_full.txt" \
        || { block_fail "no lock points from the full tables"; return 1; }
    local vg
    for band in 0 1 2; do
        values="" previous=""
        for code in $(awk -v b=$band 'NR > 1 && $2 == b && $3 >= 0 { c = int($3); print c; if (c < 255) print c + 1 }' \
            "$out/lockpoints_full.txt" | sort -n -u); do
            vg=$(block_vg "$out" "$vdd" "$code")
            awk -v b=$band -v s="$vdd" -v g="$vg" 'NR > 1 && $1 == b && $2 + 0 == s + 0 && $3 + 0 == g + 0 { found = 1 }
                END { exit !found }' "$out/tuning.txt" && continue
            values="$values $vg$(block_flat "$out" $band "$vdd" "$code" $previous)"
            previous=$code
        done
        [ -z "$values" ] || block_tag=refine block_spawn "refine_$band" block_tuning "$out" $band "$vdd" $values
    done
    block_join || { block_fail "a tuning run at the final lock codes failed"; return 1; }

    # These runs hold no code step with the ring running, so the ring follows vg through the
    # filter alone here (ring_tau_s 0); the loop bench measures that lag for its replay.
    echo "vdd filter_tau_s rail_tau_s ring_tau_s" > "$out/params.txt"
    echo "$vdd $(cat "$out/filter_tau.txt") $(cat "$out/rail_tau.txt") 0" >> "$out/params.txt"
}
