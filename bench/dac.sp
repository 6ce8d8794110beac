DAC transfer, linearity and settling

* SUPPLY
Vsupply vdd 0 {vdd}

* CODE DRIVERS
* Each code bit is a dc level, stepped by the control loop, in series with a step
* source that is zero except in the settling transient.
Vlevel7 l7 0 0
Vlevel6 l6 0 0
Vlevel5 l5 0 0
Vlevel4 l4 0 0
Vlevel3 l3 0 0
Vlevel2 l2 0 0
Vlevel1 l1 0 0
Vlevel0 l0 0 0
Vstep7 s7 l7 pwl(0 0 2n 0 2.1n {vdd} 102n {vdd} 102.1n 0)
Vstep6 s6 l6 pwl(0 0 2n 0 2.1n {vdd} 102n {vdd} 102.1n 0)
Vstep5 s5 l5 pwl(0 0 2n 0 2.1n {vdd} 102n {vdd} 102.1n 0)
Vstep4 s4 l4 pwl(0 0 2n 0 2.1n {vdd} 102n {vdd} 102.1n 0)
Vstep3 s3 l3 pwl(0 0 2n 0 2.1n {vdd} 102n {vdd} 102.1n 0)
Vstep2 s2 l2 pwl(0 0 2n 0 2.1n {vdd} 102n {vdd} 102.1n 0)
Vstep1 s1 l1 pwl(0 0 2n 0 2.1n {vdd} 102n {vdd} 102.1n 0)
Vstep0 s0 l0 pwl(0 0 2n 0 2.1n {vdd} 102n {vdd} 102.1n 0)
Rsource7 s7 a7 1k
Rsource6 s6 a6 1k
Rsource5 s5 a5 1k
Rsource4 s4 a4 1k
Rsource3 s3 a3 1k
Rsource2 s2 a2 1k
Rsource1 s1 a1 1k
Rsource0 s0 a0 1k
Xbuf7 a7 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_2
Xbuf6 a6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
Xbuf5 a5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
Xbuf4 a4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xbuf3 a3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xbuf2 a2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xbuf1 a1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xbuf0 a0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Vmeter vdd vdac 0
Xbias ibias vdd 0 bias
Xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vg vdac 0 dac

* HEADER GATE LOAD
Cheader vg 0 80f

* Newton from the previous code's solution can land on a false root far outside
* the rails when many sources switch at once (191 to 192), so every op goes
* straight to gmin stepping.
.option noopiter

.save v(vdd) v(vg) i(vmeter)

.control
set num_threads=1

* TRANSFER
* Results are kept in the const plot because every op opens a plot of its own.
op
setplot const
let supply = op1.v(vdd)
let vgcode = vector(256)
let power_uw = 0
let code = 0
while code < 256
  setplot const
  let rest = code
  let weight = 128
  let bit = 7
  while bit >= 0
    let level = 0
    if rest >= weight
      let level = supply
      let rest = rest - weight
    end
    alter vlevel$&bit dc = $&level
    let weight = weight / 2
    let bit = bit - 1
  end
  destroy all
  op
  let const.vgcode[const.code] = v(vg)
  let const.code = const.code + 1
end
let const.power_uw = i(vmeter) * const.supply * 1e6
setplot const

* LINEARITY
let outside = (vgcode lt -0.05) or (vgcode gt supply)
if vecmax(outside) > 0
  echo "Error: vg outside the rails at some code, the transfer is not valid"
end
let vg_zero_v = vgcode[0]
let vg_full_v = vgcode[255]
let lsb = (vg_full_v - vg_zero_v) / 255
let upper = vgcode[1,255]
let lower = vgcode[0,254]
let dnl = (upper - lower) / lsb - 1
let dnl_min_lsb = vecmin(dnl)
let ramp = vector(256)
let inl = (vgcode - vg_zero_v) / lsb - ramp
let inl_max_lsb = vecmax(abs(inl))
print vg_zero_v vg_full_v dnl_min_lsb inl_max_lsb power_uw

* SETTLING
* Full-scale step 0 to 255 at 2 ns and back at 102 ns, each judged against the
* dc levels found above. A step that has not settled 5 ns before the end of its
* window fails the run rather than print the window length.
set full = "$&vg_full_v"
set zero = "$&vg_zero_v"
set step = "$&lsb"
alter vlevel7 dc = 0
alter vlevel6 dc = 0
alter vlevel5 dc = 0
alter vlevel4 dc = 0
alter vlevel3 dc = 0
alter vlevel2 dc = 0
alter vlevel1 dc = 0
alter vlevel0 dc = 0
tran 50p 200n
let late_rise = (time gt 2n) and (time lt 102n) and (abs(v(vg) - $full) gt $step)
let late_fall = (time gt 102n) and (abs(v(vg) - $zero) gt $step)
let settle_rise = vecmax(late_rise * time) - 2n
let settle_fall = vecmax(late_fall * time) - 102n
if (settle_rise > 95n) or (settle_fall > 93n)
  echo "Error: vg did not settle within 1 LSB inside its window"
end
let settle_ns = settle_rise * 1e9
if settle_fall > settle_rise
  let settle_ns = settle_fall * 1e9
end

* FILTER TIME CONSTANT
* Time from the code edge until the rising step reaches 63 % of full scale. It
* includes the buffer and decoder delay of a few hundred picoseconds.
let reached = (time gt 2n) and (v(vg) gt $zero + 0.632 * ($full - $zero))
let first = vecmin(reached * time + (1 - reached) * 1)
if first > 102n
  echo "Error: vg never reached 63 % of full scale"
end
let tau_ns = (first - 2n) * 1e9
print settle_ns tau_ns
.endc

.end
