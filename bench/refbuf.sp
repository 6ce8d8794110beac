Reference buffer thresholds, delay and power at 50 MHz

.param tedge = 1n
.param period = 20n

* SUPPLIES
* The buffer has its own source so that its power can be read alone.
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* REFERENCE THROUGH 1 KOHM
Vref src 0 pulse(0 {vdd} 5n {tedge} {tedge} {period / 2 - tedge} {period})
Rsrc src in 1k
Cin in 0 2f $ pad-side wire

* BUFFER AND ITS LOAD
Xdut in out vbuf 0 refbuf
Xload out 0 0 vdd vdd ref_clk sky130_fd_sc_hd__buf_1
Cw out 0 5f $ wire to the logic

.control
set num_threads=1

* DELAY AND POWER
* Edges are taken in the second period, after the start-up of the operating point.
tran 5p 50n 0 10p
let vhalf = v(vdd)[0] / 2
meas tran src_rise when v(src)=$&vhalf rise=2
meas tran out_rise when v(out)=$&vhalf rise=2
meas tran src_fall when v(src)=$&vhalf fall=2
meas tran out_fall when v(out)=$&vhalf fall=2
let delay_rise_ns = (out_rise - src_rise) * 1e9
let delay_fall_ns = (out_fall - src_fall) * 1e9
let pbuf = -v(vbuf) * i(vbuf)
meas tran pavg avg pbuf from=5n to=45n
let power_uw = pavg * 1e6
print delay_rise_ns delay_fall_ns power_uw

* THRESHOLDS
* A slow ramp up and down through the same 1 kOhm shows both switching points.
let vtop = v(vdd)[0]
alter @vref[pulse] = [ 0 $&vtop 10n 1u 1u 10n 4u ]
tran 1n 2.1u 0 1n
let vhalf = v(vdd)[0] / 2
meas tran t_up when v(out)=$&vhalf rise=1
meas tran t_down when v(out)=$&vhalf fall=1
meas tran vth_rise find v(in) at=t_up
meas tran vth_fall find v(in) at=t_down
let hysteresis_mv = (vth_rise - vth_fall) * 1e3
print vth_rise vth_fall hysteresis_mv
.endc

.end
