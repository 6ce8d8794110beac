Gray counter count rate, reset then 76 clock edges at each clock frequency

.param mhz = 1000
.param period = {1u / mhz}
.param tedge = 50p
.param tfirst = 3n

* SUPPLIES
* The counter has its own source so that its power can be read alone.
Vdd vdd 0 {vdd}
Vcnt vcnt 0 {vdd}

* CLOCK
* The source starts high, so clk starts low and its first rising edge comes at tfirst.
* After the last of the 76 pulses clk stays low while the outputs settle.
Vclk src 0 pulse({vdd} 0 {tfirst} {tedge} {tedge} {period / 2 - tedge} {period} 76)
Xclkdrv src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Cclk clk 0 3f $ wire to the counter

* RESET
Vrst rsrc 0 pwl(0 {vdd} 1.9n {vdd} 2n 0)
Xrstdrv rsrc 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
Crst rst 0 3f

* COUNTER
Xdut clk rst g4 g3 g2 g1 g0 vcnt 0 graycnt

* OUTPUT LOADS
Xload4 g4 0 0 vdd vdd r4 sky130_fd_sc_hd__buf_1
Xload3 g3 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_1
Xload2 g2 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_1
Xload1 g1 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_1
Xload0 g0 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_1
Cw4 g4 0 5f $ route to the retimer
Cw3 g3 0 5f
Cw2 g2 0 5f
Cw1 g1 0 5f
Cw0 g0 0 5f

.save v(clk) v(g4) v(g3) v(g2) v(g1) v(g0) v(vcnt) i(vcnt)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach f 500 800 1000 1100 1200 1300 1400 1600 1800 2000
  alterparam mhz = $f
  reset
  let tclk = 1e-6 / $f
  let tstep = tclk / 100
  let tstop = 3e-9 + 75 * tclk + 2e-9
  * The largest step is set just under the print step, because a largest step equal to it
  * stopped the 500 MHz run with a timestep too small at the 64th edge.
  let tmax = tclk / 101
  tran $&tstep $&tstop 0 $&tmax
  wrdata counter_f{$f}.txt v(clk) v(g4) v(g3) v(g2) v(g1) v(g0)

  * POWER AT 800 MHZ
  * Averaged over 64 whole cycles, two turns of the count, after the first eight edges.
  if $f = 800
    let pcnt = -v(vcnt) * i(vcnt)
    let tfrom = 3e-9 + 8 * tclk
    let tto = tfrom + 64 * tclk
    meas tran pavg avg pcnt from=$&tfrom to=$&tto
    let power_800_uw = pavg * 1e6
    print power_800_uw
  end
  destroy all
end
.endc

.end
