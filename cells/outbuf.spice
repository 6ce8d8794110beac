.subckt outbuf tap clk_int clk_out vdd vss

* LEVEL RESTORE
* The tap swings only to vring (0.9 V to vdd over the codes). A high-Vt PMOS keeps the
* crowbar current small at the slow end, and the low-Vt NMOS puts the switching point near
* the middle of the tap swing at 800 MHz.
XMAN x tap vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-Vt, puts the switching point near the middle of the tap swing at 800 MHz
XMAP x tap vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ high-Vt, keeps the crowbar current small while the tap sits at vring
Cx x vss 1f

* INTERNAL CLOCK
XMBN clk_int x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the counter clock and the select flops, about 15 fF
XMBP clk_int x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges

* OUTPUT DRIVER
XMCN y x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ first of three tapered stages, a light load on x
XMCP y x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
XMDN z y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of two
XMDP z y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
XMEN clk_out z vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 50 fF load
XMEP clk_out z vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nfet
Cy y vss 1f
Cz z vss 1f
.ends outbuf
