Drawn dco alone: band ranges at codes 0 and 255

* SUPPLY
vdd vdd 0 {vdd}

* FIXTURE CELLS
* The bias, DAC and outbuf are the dco's surroundings here, simulated from their schematics.
.include "$ROOT/cells/bias.spice"
.include "$ROOT/cells/dac.spice"
.include "$ROOT/cells/outbuf.spice"

* HEADER GATE
* vg comes from the DAC, fed by the bias cell, with its code pins held by kit buffers.
xbias ibias vdd 0 bias
xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vg vdd 0 dac
vcode codein 0 0
xbc7 codein 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1
xbc6 codein 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_1
xbc5 codein 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
xbc4 codein 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xbc3 codein 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xbc2 codein 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbc1 codein 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbc0 codein 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1

* BAND SELECT AND START
* The control section sets the band's select bit and the start pulse of each run.
vs2 s2in 0 0
vs1 s1in 0 0
vs0 s0in 0 0
vst stin 0 pwl(0 0 0.5n 0 0.6n {vdd} 3.1n {vdd} 3.2n 0)
xbs2 s2in 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_1
xbs1 s1in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_1
xbs0 s0in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
xbst stin 0 0 vdd vdd start sky130_fd_sc_hd__buf_1

* OSCILLATOR AND OUTPUT
* The outbuf's input is the tap's load, and its clk_int clocks the select flops.
xdco vg sel2 sel1 sel0 start clk_int tap vdd 0 dco
xoutbuf tap clk_int clk_out vdd 0 outbuf
ccnt clk_int 0 10f
cload clk_out 0 50f

* RUN LENGTH
* run_scale stretches every run for a crossing outside the three corners, where the ring starts
* and runs slower (ss at -40 C takes about 40 ns to its fourth clk_int edge).
.param run_scale = 1
vscale scale 0 {run_scale}
rscale scale 0 1meg

* Every run starts stopped, with the flops and gate enables cleared and stage 1 held low. The
* bias and DAC's operating point goes straight to gmin stepping, as in the DAC bench.
.ic v(xdco.q0)=0 v(xdco.q1)=0 v(xdco.q2)=0 v(xdco.en0)=0 v(xdco.en1)=0 v(xdco.en2)=0 v(xdco.n1)=0
.option noopiter
.save v(clk_int)

.control
set num_threads=1
option method=trap
let vdd_level = @vdd[dc]
let half = vdd_level/2
let scale = @vscale[dc]

* BAND RUNS
* Eight periods of clk_int from the fourth rising edge after the start. A run lasts fourteen
* periods of a frequency below any corner's, and its step is 1/50 of a period above any.
foreach band 7 5 3
  foreach code 0 255
    alter vs2 dc = 0
    alter vs1 dc = 0
    alter vs0 dc = 0
    if $band = 3
      alter vs2 dc = $&vdd_level
    end
    if $band = 5
      alter vs1 dc = $&vdd_level
    end
    if $band = 7
      alter vs0 dc = $&vdd_level
    end
    let level = 0
    if $code = 255
      let level = vdd_level
    end
    alter vcode dc = $&level
    let slow = (($band = 7)*1.0e8 + ($band = 5)*1.7e8 + ($band = 3)*2.8e8)*($code = 255)
    let slow = slow + (($band = 7)*2.4e8 + ($band = 5)*3.6e8 + ($band = 3)*7.0e8)*($code = 0)
    let fast = (($band = 7)*4.0e8 + ($band = 5)*6.0e8 + ($band = 3)*1.0e9)*($code = 255)
    let fast = fast + (($band = 7)*9.0e8 + ($band = 5)*1.2e9 + ($band = 3)*1.8e9)*($code = 0)
    let t_end = scale*(4e-9 + 14/slow)
    let t_max = 1/(50*fast)
    tran 10p $&t_end 0 $&t_max
    meas tran t_first when v(clk_int)=$&half rise=4
    meas tran t_last when v(clk_int)=$&half rise=12
    let f = 8/(t_last - t_first)/1e6
    echo f{$band}_c{$code}_mhz = $&f
    if $code = 0
      set f{$band}_fast = $&f
    else
      set f{$band}_slow = $&f
    end
    destroy all
  end
end

* FIGURES
let f_min_mhz = $f7_slow
let f_max_mhz = $f3_fast
let overlap_75_pct = 100*($f7_fast/$f5_slow - 1)
let overlap_53_pct = 100*($f5_fast/$f3_slow - 1)
print f_min_mhz f_max_mhz overlap_75_pct overlap_53_pct
.endc
.end
