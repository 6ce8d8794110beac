cascade-droop ring bench: band ranges over the DAC and band changes through stopped

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS AND DAC
Xbias ibias vdd 0 bias
Xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vg vdd 0 dac
Cvg vg 0 4f     $ filter to header

* CODE DRIVERS
Vc7 c7in 0 0
Vc6 c6in 0 0
Vc5 c5in 0 0
Vc4 c4in 0 0
Vc3 c3in 0 0
Vc2 c2in 0 0
Vc1 c1in 0 0
Vc0 c0in 0 0
Xbc7 c7in 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1
Xbc6 c6in 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_1
Xbc5 c5in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
Xbc4 c4in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
Xbc3 c3in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
Xbc2 c2in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
Xbc1 c1in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
Xbc0 c0in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1

* BAND SELECT AND START
* The control section rewrites these waveforms for every run, with 100 ps edges.
Vs2 s2in 0 PWL(0 0 1n 0)
Vs1 s1in 0 PWL(0 0 1n 0)
Vs0 s0in 0 PWL(0 0 1n 0)
Vst stin 0 PWL(0 0 1n 0)
Xbs2 s2in 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_1
Xbs1 s1in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_1
Xbs0 s0in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
Xbst stin 0 0 vdd vdd start sky130_fd_sc_hd__buf_1

* OSCILLATOR AND OUTPUT
Xdco vg sel2 sel1 sel0 start clk_int tap vdd 0 dco
Xoutbuf tap clk_int clk_out vdd 0 outbuf
Ccnt clk_int 0 10f     $ counter clock input and its route
Cload clk_out 0 50f

* Every run starts with the flops cleared and the keeper holding stage 1 low.
.ic v(xdco.q0)=0 v(xdco.q1)=0 v(xdco.q2)=0 v(xdco.en0)=0 v(xdco.en1)=0 v(xdco.en2)=0 v(xdco.n1)=0

* Newton from the default start can settle on a false root with vring near -1 V (the header's
* poly resistors), so every operating point goes straight to gmin stepping.
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu

* LOGIC HIGH
op
let level = v(vdd)
set high = $&level
destroy all

* BAND RANGES
* A run lasts 21 periods of the slowest frequency that any corner gives at its band and code,
* plus 4 ns for the start. The step is held to 1/60 of the fastest period. The codes are
* denser in the slow half of each band, where the lock points lie.
foreach stages 7 5 3
  let sel2 = ($stages = 3)*$high
  let sel1 = ($stages = 5)*$high
  let sel0 = ($stages = 7)*$high
  alter @vs2[pwl] = [ 0 $&sel2 1 $&sel2 ]
  alter @vs1[pwl] = [ 0 $&sel1 1 $&sel1 ]
  alter @vs0[pwl] = [ 0 $&sel0 1 $&sel0 ]
  alter @vst[pwl] = [ 0 0 0.5e-9 0 0.6e-9 $high 3.1e-9 $high 3.2e-9 0 ]
  foreach c 0 64 96 128 160 192 224 240 255
    let bit7 = floor($c/128)
    let bit6 = floor($c/64) - 2*floor($c/128)
    let bit5 = floor($c/32) - 2*floor($c/64)
    let bit4 = floor($c/16) - 2*floor($c/32)
    let bit3 = floor($c/8) - 2*floor($c/16)
    let bit2 = floor($c/4) - 2*floor($c/8)
    let bit1 = floor($c/2) - 2*floor($c/4)
    let bit0 = $c - 2*floor($c/2)
    let drive = bit7*$high
    alter vc7 dc = $&drive
    let drive = bit6*$high
    alter vc6 dc = $&drive
    let drive = bit5*$high
    alter vc5 dc = $&drive
    let drive = bit4*$high
    alter vc4 dc = $&drive
    let drive = bit3*$high
    alter vc3 dc = $&drive
    let drive = bit2*$high
    alter vc2 dc = $&drive
    let drive = bit1*$high
    alter vc1 dc = $&drive
    let drive = bit0*$high
    alter vc0 dc = $&drive
    let slow = ($stages = 3)*0.85e9 + ($stages = 5)*0.55e9 + ($stages = 7)*0.38e9
    let slowest = ($stages = 3)*4.0e8 + ($stages = 5)*2.2e8 + ($stages = 7)*1.6e8
    let fast = ($stages = 3)*1.8e9 + ($stages = 5)*1.2e9 + ($stages = 7)*0.9e9
    let x = $c/255
    let f_slow = slowest + (slow - slowest)*(1 - x*x)
    let f_fast = 3.5e8 + (fast - 3.5e8)*(1 - x*x)
    let t_end = 4e-9 + 21/f_slow
    let t_max = 1/(60*f_fast)
    tran 10p $&t_end 0 $&t_max
    wrdata ring_b{$stages}_c{$c}.txt v(clk_out)
    destroy all
  end
end

* BAND CHANGES
* Four cycles in the old band, sel = 000, a wait of at least five old periods for the stop,
* the new band's sel bit, a start pulse 1 ns later and 12 cycles in the new band.
foreach c 0 255
  let bit = ($c = 255)*$high
  alter vc7 dc = $&bit
  alter vc6 dc = $&bit
  alter vc5 dc = $&bit
  alter vc4 dc = $&bit
  alter vc3 dc = $&bit
  alter vc2 dc = $&bit
  alter vc1 dc = $&bit
  alter vc0 dc = $&bit
  foreach from 7 5 3
    foreach to 7 5 3
      if $from <> $to
        let f_old = ($from = 3)*4.0e8 + ($from = 5)*2.2e8 + ($from = 7)*1.6e8
        let f_new = ($to = 3)*4.0e8 + ($to = 5)*2.2e8 + ($to = 7)*1.6e8
        let fast = 0.9e9
        if $c = 0
          let f_old = ($from = 3)*0.85e9 + ($from = 5)*0.55e9 + ($from = 7)*0.38e9
          let f_new = ($to = 3)*0.85e9 + ($to = 5)*0.55e9 + ($to = 7)*0.38e9
          let fast = 1.8e9
        end
        let t_off = 3.5e-9 + 4/f_old
        let t_on = t_off + 6e-9 + 5/f_old
        let t_go = t_on + 1e-9
        let t_end = t_go + 3e-9 + 12/f_new
        let t_max = 1/(60*fast)
        let from2 = ($from = 3)*$high
        let from1 = ($from = 5)*$high
        let from0 = ($from = 7)*$high
        let to2 = ($to = 3)*$high
        let to1 = ($to = 5)*$high
        let to0 = ($to = 7)*$high
        let off_end = t_off + 1e-10
        let on_end = t_on + 1e-10
        alter @vs2[pwl] = [ 0 $&from2 $&t_off $&from2 $&off_end 0 $&t_on 0 $&on_end $&to2 ]
        alter @vs1[pwl] = [ 0 $&from1 $&t_off $&from1 $&off_end 0 $&t_on 0 $&on_end $&to1 ]
        alter @vs0[pwl] = [ 0 $&from0 $&t_off $&from0 $&off_end 0 $&t_on 0 $&on_end $&to0 ]
        let go_rise = t_go + 1e-10
        let go_fall = t_go + 2.6e-9
        let go_end = t_go + 2.7e-9
        alter @vst[pwl] = [ 0 0 0.5e-9 0 0.6e-9 $high 3.1e-9 $high 3.2e-9 0 $&t_go 0 $&go_rise $high $&go_fall $high $&go_end 0 ]
        tran 10p $&t_end 0 $&t_max
        wrdata ring_change_{$from}_{$to}_c{$c}.txt v(clk_int) v(xdco.n1)
        destroy all
      end
    end
  end
end
.endc
.end
