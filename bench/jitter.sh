#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
tables=${1:?usage: bench/jitter.sh TABLES OUT}
out=${2:?usage: bench/jitter.sh TABLES OUT}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
bin=$root/build/bin

fail() { echo "jitter: $*" >&2; exit 1; }
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }

for tool in "$bin/aclk_model" "$bin/jitter_figures" "$bin/freq"; do
    [ -x "$tool" ] || fail "$tool is missing; run make all first"
done
for file in dac.txt tuning.txt lockpoints_full.txt; do
    [ -s "$tables/$file" ] || fail "$tables/$file is missing"
done
mkdir -p "$out"
rm -f "$out"/*.ok "$out"/snapshot_*.raw

block_root=$root
block_bin=$bin
# shellcheck source=bench/block_runs.sh
source "$root/bench/block_runs.sh"

# OPERATING POINT
# The N = 16 lock code of the full tables, in band 2 at every corner where the row is judged.
read -r band code < <(awk 'NR > 1 && $1 == 16 { printf "%d %d\n", $2, $3 + 0.5 }' "$tables/lockpoints_full.txt") \
    || fail "no lock point at N = 16 in $tables"
[ "$band" = 2 ] || fail "the N = 16 lock point is in band $band, the runs below are written for band 2"
vg=$(block_vg "$tables" "$vdd" "$code") || fail "no vg at code $code"
hz=$("$bin/aclk_model" frequency "$tables" "$band" "$code") || fail "no frequency at code $code"

# Tuning gain from the two flats of band 2 at this supply that lie closest to vg on either side.
gain=$(awk -v vdd="$vdd" -v vg="$vg" '
    NR > 1 && $1 == 2 && $2 + 0 == vdd + 0 {
        if ($3 <= vg && (!lo || $3 > lv)) { lo = 1; lv = $3; lf = $4 }
        if ($3 > vg && (!hi || $3 < hv)) { hi = 1; hv = $3; hf = $4 }
    }
    END { if (!lo || !hi || hv - lv > 0.05) exit 1; printf "%.6g", (hf - lf) / (hv - lv) }' "$tables/tuning.txt") \
    || fail "no tuning flats of band 2 around vg = $vg V"
echo "operating point: band $band code $code, vg $vg V, $(calc "$hz / 1e6") MHz from the tables, tuning gain $(calc "$gain / 1e6") MHz/V"

# KICKS
# Each run kicks one node every fourth cycle, 20 times, a twentieth of a cycle later each time.
# A kick is a triangle of current 20 ps wide. A kick on n1 settled within two cycles in a trial
# run and the rail's time constant is about 1 ns, so every shift is read on the two edges just
# before the next kick, two to four cycles after it. Ring nodes take 0.5 fC (about 4 ps of shift at most) and vring 5 fC,
# because vring carries the whole ring's capacitance. At 1 fC the sensitivity on the edges of n1
# moved by up to 1.1 ps/fC against the half-charge run, which is no longer linear.
kicks=20
spacing=4
settle_ns=12
period=$(calc "1 / $hz")
kick_times=$(awk -v k="$kicks" -v m="$spacing" -v T="$period" -v s="$settle_ns" 'BEGIN {
    for (i = 0; i < k; i++) printf "%.6e\n", s * 1e-9 + i * m * T + (i + 0.5) / k * T
    printf "%.6e\n", s * 1e-9 + k * m * T + 0.5 * T }')
kicks_end=$(echo "$kick_times" | tail -1)
printf "%s\n" "$kick_times" > "$out/kicks.txt"

# A supply step of -10 mV in the reference run only, read against the half-charge run over the
# same window, whose kicks ended as long before. The window opens 8 ns after the step, about
# eight rail time constants, and lasts eight cycles.
step_mv=10
step_at=$(calc "$kicks_end + 2e-9")
step_window=$(calc "$step_at + 8e-9")
stop=$(calc "$step_window + 8 * $period")

kick_source() {
    local node=$1 charge=$2
    local peak
    peak=$(calc "$charge / 10e-12")
    echo "ikick 0 $node pwl(0 0 $(echo "$kick_times" | head -n $kicks | awk -v p="$peak" '{
        printf "%.6e 0 %.6e %s %.6e 0 ", $1 - 10e-12, $1, p, $1 + 10e-12 }'))"
}

# RUNS
# Every run has the same sources and breakpoints up to its first kick, so its edges match the
# reference run's to within the solver's noise until then. The step is held to 10 ps, because
# with 15 ps the edges scattered by 0.2 to 0.4 ps between runs, a tenth of a half-charge shift.
kick_deck() {
    local name=$1 node=$2 charge=$3 supply=$4 length=$5 saves=$6
    local select
    select=$(block_select 2 "$vdd") || return 1
    set -- $select
    {
        echo "* jitter kicks on $node, $charge C"
        block_header
        cat <<DECK
vdd vdd 0 $supply
vgsrc vgs 0 $vg
rgsrc vgs vg 20k
cgate vg 0 5f
vs2 s2 0 $1
vs1 s1 0 $2
vs0 s0 0 $3
rs2 s2 sel2 1k
rs1 s1 sel1 1k
rs0 s0 sel0 1k
vst st 0 pwl(0 0 1n 0 1.1n $vdd 3.5n $vdd 3.6n 0)
rst st start 1k
xdco vg sel2 sel1 sel0 start clk_int tap vdd 0 dco
xoutbuf tap clk_int clk_out vdd 0 outbuf
ccnt clk_int 0 10f
cload clk_out 0 50f
$(kick_source "$node" "$charge")
.ic v(xdco.q0)=0 v(xdco.q1)=0 v(xdco.q2)=0 v(xdco.en0)=0 v(xdco.en1)=0 v(xdco.en2)=0 v(xdco.n1)=0
.save $saves
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
tran 10p $length 0 10p
wrdata $name.txt $saves
.endc
.end
DECK
    } > "$out/$name.sp"
}

ring_nodes="xdco.n1 xdco.s1 xdco.s2 xdco.s3 xdco.vring"
bias_saves="v(clk_int) v(xdco.n1) v(xdco.s1) v(xdco.s2) v(xdco.s3) v(xdco.vring) v(xdco.en2) v(xdco.enb2) v(xdco.onb) v(xdco.oncd) v(xdco.q2_drive) v(vg)"
low=$(calc "$vdd - $step_mv / 1000")
step="pwl(0 $vdd $step_at $vdd $(calc "$step_at + 0.1e-9") $low)"

kick_deck reference xdco.n1 0 "$step" "$stop" "$bias_saves"
kick_deck half xdco.n1 0.25e-15 "$vdd" "$stop" "v(clk_int)"
for node in $ring_nodes; do
    charge=0.5e-15
    [ "$node" != xdco.vring ] || charge=5e-15
    kick_deck "kick_${node#xdco.}" "$node" "$charge" "$vdd" "$(calc "$kicks_end + 0.2e-9")" "v(clk_int)"
done

runs="reference half"
for node in $ring_nodes; do runs="$runs kick_${node#xdco.}"; done
for run in $runs; do
    block_ngspice "$out" "$run.sp" && touch "$out/$run.ok"
done
for run in $runs; do [ -e "$out/$run.ok" ] || fail "the run $run failed; see $out/$run.log"; done

# IMPULSE SENSITIVITY
for node in $ring_nodes; do
    name=${node#xdco.}
    charge=0.5e-15
    [ "$name" != vring ] || charge=5e-15
    "$bin/jitter_figures" isf "$out/reference.txt" "$out/kick_$name.txt" "v(clk_int)" "$out/kicks.txt" "$charge" \
        > "$out/isf_$name.txt" || fail "no impulse sensitivity of $name"
done
"$bin/jitter_figures" isf "$out/reference.txt" "$out/half.txt" "v(clk_int)" "$out/kicks.txt" 0.25e-15 \
    > "$out/isf_n1_half.txt" || fail "no impulse sensitivity of n1 at half the charge"

# BIAS OVER THE CYCLE
# 48 instants of the last full cycle before the supply step, where every kick has settled.
snapshots=48
"$bin/jitter_figures" snapshots "$out/reference.txt" "v(clk_int)" "$snapshots" "$step_at" > "$out/snapshots.txt" \
    || fail "no bias points over the cycle"

# DEVICE NOISE
# Every device below sits on its own sources at the bias of one instant, and its current noise
# is read from the source on its drain (ring) or on vring (header slices, boost and follower,
# whose inner nodes are left free). The summed currents are the output, so ngspice's
# contributions name each device's current noise.
# device group model w l drain gate source bulk (snapshot columns or gnd), then the nodes whose
# sensitivity it sees at its drain and source.
ring_devices="s1n stage sky130_fd_pr__nfet_01v8 1 0.15 s1 n1 gnd gnd s1 0
s1p stage sky130_fd_pr__pfet_01v8 2 0.15 s1 n1 vring vring s1 vring
s2n stage sky130_fd_pr__nfet_01v8 1 0.15 s2 s1 gnd gnd s2 0
s2p stage sky130_fd_pr__pfet_01v8 2 0.15 s2 s1 vring vring s2 vring
s3n stage sky130_fd_pr__nfet_01v8 1 0.15 s3 s2 gnd gnd s3 0
s3p stage sky130_fd_pr__pfet_01v8 2 0.15 s3 s2 vring vring s3 vring
g3n gate sky130_fd_pr__nfet_01v8_lvt 1 0.15 s3 en2 n1 gnd s3 n1
g3p gate sky130_fd_pr__pfet_01v8_lvt 3 0.35 n1 enb2 s3 vring n1 s3"

declare -A columns
read -r -a names < <(head -1 "$out/snapshots.txt")
for i in "${!names[@]}"; do
    name=${names[$i]#v(}
    name=${name%)}
    columns[${name#xdco.}]=$((i + 1))
done
for net in n1 s1 s2 s3 vring en2 enb2 onb oncd q2_drive vg; do
    [ -n "${columns[$net]:-}" ] || fail "the bias points lack $net"
done

unit_devices="xa_mv slice_pfet
xb_mv slice_pfet
xc_mv slice_pfet
xd_mv slice_pfet
xa_rs slice_resistor
xb_rs slice_resistor
xc_rs slice_resistor
xd_rs slice_resistor
xa_rf slice_resistor
xb_rf slice_resistor
xc_rf slice_resistor
xd_rf slice_resistor
xb_sw slice_switch
xc_sw slice_switch
xd_sw slice_switch
xby boost
xrb boost_resistor
xfs follower
xfn follower
xfl follower
xfu follower"

{
    echo "f0 $hz"
    echo "gain $gain"
    echo "low 1e3"
    for node in $ring_nodes; do echo "isf ${node#xdco.} $out/isf_${node#xdco.}.txt"; done
    while read -r dev group model w l d g s b dnode snode; do echo "device x$dev $group $dnode $snode"; done <<< "$ring_devices"
    while read -r dev group; do echo "device $dev $group vring 0"; done <<< "$unit_devices"
    for ((k = 0; k < snapshots; k++)); do
        echo "snapshot $(awk -v r=$((k + 2)) 'NR == r { print $1 }' "$out/snapshots.txt") $out/snapshot_$k.raw"
    done
    echo "vg $out/vg_noise.txt"
    echo "half n1 $out/isf_n1_half.txt"
} > "$out/noise_setup.txt"

{
    echo "* device noise over the cycle"
    echo ".include \"$SIGNOFF_HEADER\""
    echo "vin in 0 dc 0 ac 1"
    echo "rin in 0 1k"
    previous=0
    while read -r dev group model w l d g s b dnode snode; do
        echo "v${dev}d ${dev}_dh 0 0"
        echo "vi${dev} ${dev}_dh ${dev}_d 0"
        echo "v${dev}g ${dev}_g 0 0"
        echo "v${dev}s ${dev}_s 0 0"
        echo "v${dev}b ${dev}_b 0 0"
        echo "x$dev ${dev}_d ${dev}_g ${dev}_s ${dev}_b $model w=$w l=$l"
        echo "h$dev o_$dev $previous vi$dev 1"
        previous=o_$dev
    done <<< "$ring_devices"
    cat <<DECK
* HEADER SLICES
vring_u ring_h 0 0
vvg_u vg_u 0 0
vonb_u onb_u 0 0
voncd_u oncd_u 0 0
vq2_u q2_u 0 0
vvdd_u vdd_u 0 $vdd
via ring_h ring_a 0
xa_rs vdd_u hs_a 0 sky130_fd_pr__res_high_po w=1 l=17
xa_mv ring_a vg_u hs_a vdd_u sky130_fd_pr__pfet_01v8 w=2 l=0.15
xa_rf vdd_u ring_a 0 sky130_fd_pr__res_high_po w=0.5 l=46.5
vib ring_h ring_b 0
xb_sw hb onb_u vdd_u vdd_u sky130_fd_pr__pfet_01v8 w=4 l=0.15
xb_rs hb hs_b 0 sky130_fd_pr__res_high_po w=1 l=17
xb_mv ring_b vg_u hs_b vdd_u sky130_fd_pr__pfet_01v8 w=2 l=0.15
xb_rf hb ring_b 0 sky130_fd_pr__res_high_po w=0.5 l=46.5
vic ring_h ring_c 0
xc_sw hc oncd_u vdd_u vdd_u sky130_fd_pr__pfet_01v8 w=4 l=0.15
xc_rs hc hs_c 0 sky130_fd_pr__res_high_po w=1 l=17
xc_mv ring_c vg_u hs_c vdd_u sky130_fd_pr__pfet_01v8_hvt w=2 l=0.3
xc_rf hc ring_c 0 sky130_fd_pr__res_high_po w=0.5 l=46.5
vid ring_h ring_d 0
xd_sw hd oncd_u vdd_u vdd_u sky130_fd_pr__pfet_01v8 w=4 l=0.15
xd_rs hd hs_d 0 sky130_fd_pr__res_high_po w=1 l=17
xd_mv ring_d vg_u hs_d vdd_u sky130_fd_pr__pfet_01v8_hvt w=2 l=0.3
xd_rf hd ring_d 0 sky130_fd_pr__res_high_po w=0.5 l=46.5
* BOOST AND FOLLOWER
vibo ring_h ring_x 0
xby ring_x bgate bsrc vdd_u sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 m=18
xrb vdd_u bsrc 0 sky130_fd_pr__res_high_po w=4 l=4
xfs bgate vg_u fs vdd_u sky130_fd_pr__pfet_01v8 w=8 l=0.15
xfn fs q2_u 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xfl bgate oncd_u vdd_u vdd_u sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xfu bgate q2_u vdd_u vdd_u sky130_fd_pr__pfet_01v8 w=2 l=0.15
hsa o_a $previous via 1
hsb o_b o_a vib 1
hsc o_c o_b vic 1
hsd o_d o_c vid 1
hbo out o_d vibo 1
.option noopiter
.control
set num_threads=1
set filetype=ascii
DECK
    k=0
    while read -r -a row; do
        while read -r dev group model w l d g s b dnode snode; do
            for terminal in d g s b; do
                eval "net=\$$terminal"
                case $net in
                    gnd) value=0 ;;
                    *) value=${row[$((${columns[$net]} - 1))]} ;;
                esac
                echo "alter v${dev}${terminal} dc = $value"
            done
        done <<< "$ring_devices"
        for pair in ring_u:vring vg_u:vg onb_u:onb oncd_u:oncd q2_u:q2_drive; do
            echo "alter v${pair%%:*} dc = ${row[$((${columns[${pair#*:}]} - 1))]}"
        done
        echo "noise v(out) vin dec 1 1e6 1e7 1"
        echo "setplot noise$((2 * k + 1))"
        echo "write snapshot_$k.raw"
        k=$((k + 1))
    done < <(tail -n +2 "$out/snapshots.txt")
    echo ".endc"
    echo ".end"
} > "$out/device_noise.sp"

# DAC NOISE ON VG
# The bias and DAC at the lock code with the wire to the header gate, as in the chord runs.
{
    echo "* dac noise on vg at code $code"
    block_header
    echo "vsupply vdd 0 $vdd ac 1"
    for bit in 7 6 5 4 3 2 1 0; do
        level=0
        (( (code >> bit) & 1 )) && level=$vdd
        echo "vb$bit code$bit 0 $level"
    done
    cat <<DECK
xbias ibias vdd 0 bias
xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vg vdd 0 dac
cw_vg vg 0 4f
.option noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vg) vsupply dec 10 1e3 1e10
setplot noise1
wrdata vg_noise.txt onoise_spectrum
.endc
.end
DECK
} > "$out/vg_noise.sp"

block_ngspice "$out" device_noise.sp || fail "the device noise run failed"
block_ngspice "$out" vg_noise.sp || fail "the DAC noise run failed"
for ((k = 0; k < snapshots; k++)); do [ -s "$out/snapshot_$k.raw" ] || fail "no device noise at bias point $k"; done

# FIGURES
"$bin/jitter_figures" combine "$out/noise_setup.txt" "$out/phase_noise.txt" > "$out/figures.txt" \
    || fail "the noise and sensitivities did not combine"

before=$("$bin/freq" "$out/half.txt" "v(clk_int)" --from "$step_window" --to "$stop" | awk '$1 == "period_ps" { print $3 }')
after=$("$bin/freq" "$out/reference.txt" "v(clk_int)" --from "$step_window" --to "$stop" | awk '$1 == "period_ps" { print $3 }')
[ -n "$before" ] && [ -n "$after" ] || fail "no period after the supply step"
echo "random jitter: an estimate from the extracted ring's impulse sensitivity and device noise"
cat "$out/figures.txt"
awk -v a="$after" -v b="$before" -v mv="$step_mv" 'BEGIN { printf "supply_ps_per_mv = %.4g\n", (a - b) / mv }'
awk '{ printf "cpu: %.1f s for the jitter runs\n", ($16 + $17) / '"$(getconf CLK_TCK)"' }' /proc/$$/stat
