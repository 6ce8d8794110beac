#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
bin=$root/build/bin

fail() { echo "ring: $*" >&2; exit 1; }

[ -x "$bin/ring_figures" ] || fail "$bin/ring_figures is missing; run make all first"

check_log() {
    ! grep -qiE "^(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector" "$1" \
        || fail "ngspice reported an error; see $1"
}

# The run lengths below come from the slowest schematic frequencies of each band and code. The
# drawn dco runs at 0.75 to 0.8 of them at ss_hot, so every run is stretched by 1/0.7.
drawn=0.7
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4g", v / 2 }')

# The codes of the sweep are denser in the slow half of each band, where the lock points lie.
codes="0 64 96 128 160 192 224 240 255"

# Code pins of the DAC for one run, as alter lines on the sources ahead of the kit buffers.
code_levels() {
    local value=$1 bit weight level
    for bit in 7 6 5 4 3 2 1 0; do
        weight=$((1 << bit))
        if [ "$value" -ge "$weight" ]; then level=$vdd; value=$((value - weight)); else level=0; fi
        echo "alter vc$bit dc = $level"
    done
}

# RING
# The bias and DAC drive vg as in the aclk top, so the header gate sees the DAC's own filter and
# capacitance to vdd and the ring's kick back through the header. Every run starts from the
# operating point at its code, with the flops cleared and the keeper holding stage 1 low.
# Each run measures one period in its second half for the runs after it. A ring that does not
# run fails that measure, and ngspice's error then voids the whole deck.
ring_band() {
    local stages=$1 code=$2 previous=$3
    local sel2=0 sel1=0 sel0=0
    case $stages in 3) sel2=$vdd ;; 5) sel1=$vdd ;; 7) sel0=$vdd ;; esac
    code_levels "$code"
    cat <<CONTROL
alter @vs2[pwl] = [ 0 $sel2 1 $sel2 ]
alter @vs1[pwl] = [ 0 $sel1 1 $sel1 ]
alter @vs0[pwl] = [ 0 $sel0 1 $sel0 ]
alter @vst[pwl] = [ 0 0 0.5e-9 0 0.6e-9 $vdd 3.1e-9 $vdd 3.2e-9 0 ]
let x = $code/255
let slow = $drawn*(($stages = 3)*0.85e9 + ($stages = 5)*0.55e9 + ($stages = 7)*0.38e9)
let slowest = $drawn*(($stages = 3)*4.0e8 + ($stages = 5)*2.2e8 + ($stages = 7)*1.6e8)
let f_slow = slowest + (slow - slowest)*(1 - x*x)
let t_end = 4e-9 + 21/f_slow
CONTROL
    if [ -z "$previous" ]; then
        cat <<CONTROL
let fast = ($stages = 3)*1.8e9 + ($stages = 5)*1.2e9 + ($stages = 7)*0.9e9
let f_fast = 3.5e8 + (fast - 3.5e8)*(1 - x*x)
let t_max = 1/(50*f_fast)
CONTROL
    else
        cat <<CONTROL
let t_max = 1/(45*\$f_$previous)
let t_here = 4e-9 + 21/(0.65*\$f_$previous)
if t_here < t_end
  let t_end = t_here
end
CONTROL
    fi
    cat <<CONTROL
tran 10p \$&t_end 0 \$&t_max
wrdata ring_b${stages}_c${code}.txt v(clk_out)
let t_half = t_end/2
let t_a = 0
let t_b = 0
meas tran t_a when v(clk_out)=$half rise=1 td=\$&t_half
meas tran t_b when v(clk_out)=$half rise=2 td=\$&t_half
let f_run = 1/(t_b - t_a)
set f_b${stages}_c${code} = "\$&f_run"
destroy all
CONTROL
}

# Four cycles in the old band, sel = 000, a wait of at least five old periods for the stop,
# the new band's sel bit, a start pulse 1 ns later and 16 cycles in the new band. The old band's
# periods are those of the slowest corner (ss_hot), less about 10 %, so the wait holds at every
# corner. The new band runs at the frequency its band run gave at this code in this corner.
# The figures want 10 rising edges after the restart, and 16 periods gave 12 to 16 on the
# extracted dco at tt, ss_hot and ff_cold. The step is 1/45 of the faster band's period, and at
# most 40 ps, because the narrowest pulse is read from crossings interpolated between steps.
# With 77 ps steps the 7-stage band at code 255 read 0.13 points narrower at tt, with 45 ps
# 0.03 points.
ring_change() {
    local from=$1 to=$2 code=$3
    local f_old faster
    if [ "$code" = 0 ]; then
        f_old=$(case $from in 3) echo 0.85e9 ;; 5) echo 0.55e9 ;; 7) echo 0.38e9 ;; esac)
    else
        f_old=$(case $from in 3) echo 4.7e8 ;; 5) echo 2.8e8 ;; 7) echo 1.8e8 ;; esac)
    fi
    f_old=$(awk -v f="$f_old" -v d="$drawn" 'BEGIN { printf "%.4g", f * d }')
    faster=$((from < to ? from : to))
    local from2=0 from1=0 from0=0 to2=0 to1=0 to0=0
    case $from in 3) from2=$vdd ;; 5) from1=$vdd ;; 7) from0=$vdd ;; esac
    case $to in 3) to2=$vdd ;; 5) to1=$vdd ;; 7) to0=$vdd ;; esac
    code_levels "$code"
    cat <<CONTROL
let t_off = 3.5e-9 + 4/$f_old
let t_on = t_off + 6e-9 + 5/$f_old
let t_go = t_on + 1e-9
let t_end = t_go + 3e-9 + 16/\$f_b${to}_c${code}
let t_max = 1/(45*\$f_b${faster}_c${code})
if t_max > 40e-12
  let t_max = 40e-12
end
let off_end = t_off + 1e-10
let on_end = t_on + 1e-10
alter @vs2[pwl] = [ 0 $from2 \$&t_off $from2 \$&off_end 0 \$&t_on 0 \$&on_end $to2 ]
alter @vs1[pwl] = [ 0 $from1 \$&t_off $from1 \$&off_end 0 \$&t_on 0 \$&on_end $to1 ]
alter @vs0[pwl] = [ 0 $from0 \$&t_off $from0 \$&off_end 0 \$&t_on 0 \$&on_end $to0 ]
let go_rise = t_go + 1e-10
let go_fall = t_go + 2.6e-9
let go_end = t_go + 2.7e-9
alter @vst[pwl] = [ 0 0 0.5e-9 0 0.6e-9 $vdd 3.1e-9 $vdd 3.2e-9 0 \$&t_go 0 \$&go_rise $vdd \$&go_fall $vdd \$&go_end 0 ]
tran 10p \$&t_end 0 \$&t_max
wrdata ring_change_${from}_${to}_c${code}.txt v(clk_int) v(xdco.n1)
destroy all
CONTROL
}

cat > "$dir/ring_runs.sp" <<DECK
* ring band ranges and band changes
.include "$header"
.include "$netlist"
vdd vdd 0 {vdd}

* HEADER GATE
xbias ibias vdd 0 bias
xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vg vdd 0 dac
cwire vg 0 4f
$(for bit in 7 6 5 4 3 2 1 0; do
    echo "vc$bit c${bit}in 0 0"
    echo "xbc$bit c${bit}in 0 0 vdd vdd code$bit sky130_fd_sc_hd__buf_1"
done)

* BAND SELECT AND START
* The control section rewrites these waveforms for every run, with 100 ps edges.
vs2 s2in 0 pwl(0 0 1n 0)
vs1 s1in 0 pwl(0 0 1n 0)
vs0 s0in 0 pwl(0 0 1n 0)
vst stin 0 pwl(0 0 1n 0)
xbs2 s2in 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_1
xbs1 s1in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_1
xbs0 s0in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
xbst stin 0 0 vdd vdd start sky130_fd_sc_hd__buf_1

* OSCILLATOR AND OUTPUT
xdco vg sel2 sel1 sel0 start clk_int tap vdd 0 dco
xoutbuf tap clk_int clk_out vdd 0 outbuf
ccnt clk_int 0 10f
cload clk_out 0 50f

.ic v(xdco.q0)=0 v(xdco.q1)=0 v(xdco.q2)=0 v(xdco.en0)=0 v(xdco.en1)=0 v(xdco.en2)=0 v(xdco.n1)=0
* The operating point goes straight to gmin stepping, because Newton can land on a false root
* of the bias.
.option noopiter
.save v(clk_out) v(clk_int) v(xdco.n1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu

* BAND RANGES
* A run lasts 21 periods of the slowest frequency that any corner gives at its band and code,
* plus 4 ns for the start. The step is 1/45 of the period that the code before it ran at in this
* corner (at code 0, 1/50 of the fastest corner's estimate), and every run keeps its own period for
* the runs that follow. Because no step of the sweep slows the ring by more than 30 % (the
* 3-stage band from code 0 to 64 at ss_hot), 21 periods at 0.65 of the code before are enough
* too, and the shorter of the two lengths is taken.
$(for stages in 7 5 3; do
    previous=
    for code in $codes; do
        ring_band "$stages" "$code" "$previous"
        previous=b${stages}_c${code}
    done
done)

* BAND CHANGES
$(for code in 0 255; do for from in 7 5 3; do for to in 7 5 3; do
    if [ "$from" != "$to" ]; then ring_change "$from" "$to" "$code"; fi
done; done; done)
.endc
.end
DECK
(cd "$dir" && ngspice -b ring_runs.sp > ring_runs.log 2>&1) || fail "ngspice failed on the ring runs"
check_log "$dir/ring_runs.log"

"$bin/ring_figures" "$dir"
