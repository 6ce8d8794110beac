Bias start-up from slow and fast supply ramps

* SUPPLIES
* Two copies of the bias and its load, one on each ramp, share one transient.
Vslow vslow 0 pwl(0 0 1u {vdd})
Vfast vfast 0 pwl(0 0 10n {vdd})

* SLOW RAMP
Vmeter_slow vslow bslow 0
Xbias_slow ibias_slow bslow 0 bias
Xload_slow ibias_slow vslow 0 load

* FAST RAMP
Vmeter_fast vfast bfast 0
Xbias_fast ibias_fast bfast 0 bias
Xload_fast ibias_fast vfast 0 load

* DAC INPUT
* The DAC's mirror diode and its 255 unit sources, built of the same 0.6 by 6 um
* devices. The sources run into the probe at vss, so the probe reads the current
* that the gate voltage sets in a saturated mirror.
.subckt load ibias vdd vss
Vdiode vdd sd 0
Vprobe probe vss 0
Xdiode1 ibias ibias sd units16
Xdiode2 ibias ibias sd units16
Xdiode3 ibias ibias sd units16
Xdiode4 ibias ibias sd units16
Xsources1 probe ibias vdd units16
Xsources2 probe ibias vdd units16
Xsources3 probe ibias vdd units16
Xsources4 probe ibias vdd units16
Xsources5 probe ibias vdd units16
Xsources6 probe ibias vdd units16
Xsources7 probe ibias vdd units16
Xsources8 probe ibias vdd units16
Xsources9 probe ibias vdd units16
Xsources10 probe ibias vdd units16
Xsources11 probe ibias vdd units16
Xsources12 probe ibias vdd units16
Xsources13 probe ibias vdd units16
Xsources14 probe ibias vdd units16
Xsources15 probe ibias vdd units16
Xsources16 probe ibias vdd units8
Xsources17 probe ibias vdd units4
Xsources18 probe ibias vdd units2
Xsources19 probe ibias vdd unit
Cwire ibias vss 30f
.ends load

.subckt unit d g s
XM d g s s sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends unit

.subckt units2 d g s
X1 d g s unit
X2 d g s unit
.ends units2

.subckt units4 d g s
X1 d g s units2
X2 d g s units2
.ends units4

.subckt units8 d g s
X1 d g s units4
X2 d g s units4
.ends units8

.subckt units16 d g s
X1 d g s units8
X2 d g s units8
.ends units16

.save i(vmeter_slow) i(v.xload_slow.vprobe) i(v.xload_fast.vprobe) i(v.xload_slow.vdiode) v(vslow)

.control
set num_threads=1
tran 1n 2.5u

* START TIME
* The mirrored current must stay within 10 % of its value at the end of the run.
let slow = i(vmeter_slow)
let islow = i(v.xload_slow.vprobe)
let ifast = i(v.xload_fast.vprobe)
let final_slow = islow[length(islow) - 1]
let final_fast = ifast[length(ifast) - 1]
* A bias that never started would sit inside a band around zero, so a dead or
* disagreeing pair of copies fails the run.
if (final_slow < 1u) or (final_fast < 1u) or (abs(final_slow - final_fast) > 0.02 * final_slow)
  echo "Error: the two copies did not reach the same nonzero current"
end
let out_slow = (time gt 1u) and (abs(islow - final_slow) gt 0.1 * abs(final_slow))
let out_fast = (time gt 10n) and (abs(ifast - final_fast) gt 0.1 * abs(final_fast))
let start_slow_ns = (vecmax(out_slow * time) - 1u) * 1e9
let start_fast_ns = (vecmax(out_fast * time) - 10n) * 1e9
* A current that is already inside the band when its ramp ends counts as zero.
if start_slow_ns < 0
  let start_slow_ns = 0
end
if start_fast_ns < 0
  let start_fast_ns = 0
end
let start_ns = start_slow_ns
if start_fast_ns > start_slow_ns
  let start_ns = start_fast_ns
end

* REFERENCE AND POWER
let idiode = i(v.xload_slow.vdiode)
let iref_ua = idiode[length(idiode) - 1] * 1e6
let ibias_own = slow[length(slow) - 1]
let power_uw = ibias_own * 1e6 * v(vslow)[length(slow) - 1]
print start_slow_ns start_fast_ns start_ns iref_ua power_uw
.endc

.end
