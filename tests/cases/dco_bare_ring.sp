* bare ring of the dco at a fixed ring supply, schematic or extracted
xdut n1 s1 s2 s3 s4 s5 s6 s7 tap en0 enb0 en1 enb1 en2 enb2 kn kp ck cn 0 vring dco_bare

* SUPPLY AND BAND ENABLES
vring vring 0 1.2
ven0 en0 0 0
venb0 enb0 0 1.2
ven1 en1 0 0
venb1 enb1 0 1.2
ven2 en2 0 0
venb2 enb2 0 1.2

* REST OF THE KEEPER AND LATCH WINDOW, RUNNING
* stop is low and run is at vring, as in the dco while a band gate is on.
XMKN2 kn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKP2 kp vring vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC2 ck vring vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC4 cn vring 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCKN cb ck 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCKP cb ck vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTBUF INPUT ON THE TAP
XMAN x tap 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP x tap vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
vdd vdd 0 {vdd}

* ESTIMATED WIRE LOADS
* The dco schematic's estimates for these nets, switched in for the second set of figures.
cw_n1 n1 0 1a
cw_s1 s1 0 1a
cw_s2 s2 0 1a
cw_s3 s3 0 1a
cw_s4 s4 0 1a
cw_s5 s5 0 1a
cw_s6 s6 0 1a
cw_s7 s7 0 1a
cw_tap tap 0 1a

.ic v(n1)=0 v(s1)=0.6 v(s2)=0 v(s3)=0.6 v(s4)=0 v(s5)=0.6 v(s6)=0 v(s7)=0.6
.control
set num_threads=1
option method=trap
foreach wire 0 1
  if $wire = 1
    alter cw_n1 3f
    alter cw_s1 2f
    alter cw_s2 2f
    alter cw_s3 3f
    alter cw_s4 2f
    alter cw_s5 3f
    alter cw_s6 2f
    alter cw_s7 3f
    alter cw_tap 3f
  end
  foreach vr 1.2 1.6
    let th = $vr/2
    alter vring dc = $vr
    foreach band 3 5 7
      alter ven0 dc = 0
      alter venb0 dc = $vr
      alter ven1 dc = 0
      alter venb1 dc = $vr
      alter ven2 dc = 0
      alter venb2 dc = $vr
      if $band = 3
        alter ven2 dc = $vr
        alter venb2 dc = 0
        let t_end = 50e-9
      end
      if $band = 5
        alter ven1 dc = $vr
        alter venb1 dc = 0
        let t_end = 70e-9
      end
      if $band = 7
        alter ven0 dc = $vr
        alter venb0 dc = 0
        let t_end = 100e-9
      end
      tran 2p $&t_end 0 4p uic
      meas tran t_a when v(tap)=$&th rise=4
      meas tran t_b when v(tap)=$&th rise=14
      let f = 10/(t_b - t_a)/1e6
      let vtag = $vr*10
      echo f{$band}_v{$&vtag}_w{$wire}_mhz = $&f
      destroy all
    end
  end
end
.endc
.end
