* Static master-slave flop with asynchronous clear, clocked on the falling edge of clkb. A
* static flop is used because the ring, and so clk, stops for microseconds in the stopped
* mode and the count must hold. Each flop makes its own clkp so that the clkb to clkp skew
* stays well below the master-to-slave path, which would otherwise race through on the
* falling clock edge. The slave node qn drives one light inverter only, and q is buffered
* outside the slave loop, so that the slave settles within a short high phase.
.subckt graycnt_flop d q qb clkb rstb vdd vss

* LOCAL CLOCK
XM1 clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four TG gates only, for a small skew
XM2 clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet for equal edges

* MASTER, TRANSPARENT WHILE CLK IS LOW
XM3 d clkb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG, keeps clock load low
XM4 d clkp a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM5 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single pull-up drives only the slave TG
XM6 b rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear path, not timed
XM7 b a nm vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ widened for the two-high stack on the setup path
XM8 nm rstb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the stack above
XM9 af b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only holds a
XM10 af b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only holds a
XM11 af clkp a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM12 af clkb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG

* SLAVE, TRANSPARENT WHILE CLK IS HIGH
XM13 b clkp qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM14 b clkb qn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM15 s qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the only load on qn
XM16 s qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pull-up
XM17 qb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ qb closes the slave loop and drives q and a few gates
XM18 qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear path, not timed
XM19 qb s nq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, widened to match the pull-up
XM20 nq rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack above
XM21 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ q drives an output pin and logic, up to 12 fF
XM22 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pull-up for equal edges
XM23 qb clkb qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM24 qb clkp qn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG

* WIRE LOADS
Ca a vss 0.5f $ nets inside one flop
Cb b vss 0.5f
Cqn qn vss 0.5f
Cs s vss 0.5f
Caf af vss 0.5f
Cclkp clkp vss 0.5f
.ends graycnt_flop

* Latch and gate that pass clk only in the cycles where enb was low before the rising
* edge. The latch is transparent while clk is low, so enb may settle late in the cycle
* without a glitch on the gated clock. The gate takes clk ahead of the clock buffer to cut
* a stage from the output delay of the gated bits, which is safe because enb only moves
* a flop delay after the edge.
.subckt graycnt_clkgate enb clk clkb gclkb vdd vss

* LOCAL CLOCK
XM1 clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two TG gates
XM2 clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet for equal edges

* LATCH
XM3 enb clkb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM4 enb clkp x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM5 el x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the NAND and the feedback inverter
XM6 el x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM7 xf el vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only holds x
XM8 xf el vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only holds x
XM9 xf clkp x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM10 xf clkb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG

* GATE
XM11 gclkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gclkb drives six TG gates and three local inverters, about 9 fF
XM12 gclkb el vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the clk pull-up
XM13 gclkb clk ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, clk at the output for the early edge
XM14 ng el vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack

* WIRE LOADS
Cx x vss 0.5f $ nets inside one gate
Cel el vss 0.5f
Cxf xf vss 0.5f
Cng ng vss 0.5f
Cclkp clkp vss 0.5f
.ends graycnt_clkgate

.subckt graycnt_inv in out vdd vss
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
XM2 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads are a few fF
.ends graycnt_inv

.subckt graycnt_nand2 a b out vdd vss
XM1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM3 out a nm vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XM4 nm b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
.ends graycnt_nand2

* Two-input TG multiplexer. out follows one while sel is high and zero while it is low.
.subckt graycnt_mux sel selb one zero out vdd vss
XM1 one sel out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM2 one selb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM3 zero selb out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM4 zero sel out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
.ends graycnt_mux

.subckt graycnt clk rst g4 g3 g2 g1 g0 vdd vss

* CLOCK AND CLEAR BUFFERS
XM1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two flops and two clock gates, about 12 fF
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet for equal edges
Xrstb rst rstb vdd vss graycnt_inv

* TWISTED PAIR, CLK MODULO 4
Xj0 j1b g0 j0b clkb rstb vdd vss graycnt_flop
Xj1 g0 j1 j1b clkb rstb vdd vss graycnt_flop

* CLOCK GATE FOR g1, OPEN IN STATE 1
Xt1b g0 j1b t1b vdd vss graycnt_nand2
Xgate1 t1b clk clkb gclk1b vdd vss graycnt_clkgate

* CLOCK GATE FOR g2 TO g4, OPEN IN STATE 3
Xeb j0b j1 eb vdd vss graycnt_nand2
Xgate2 eb clk clkb gclk2b vdd vss graycnt_clkgate

* g1 TOGGLES ON EVERY GATED EDGE
Xq1 q1b g1 q1b gclk1b rstb vdd vss graycnt_flop

* PARITY OF THE UPPER BITS
Xx23 g2 q2b q3b g3 x23m vdd vss graycnt_mux
Xx23b x23m x23b vdd vss graycnt_inv
Xx23i x23b x23 vdd vss graycnt_inv
Xpar x23 x23b q4b g4 parm vdd vss graycnt_mux
Xparb parm parb vdd vss graycnt_inv
Xpari parb par vdd vss graycnt_inv

* ONE-HOT CHOICE OF THE UPPER BIT TO TOGGLE
Xc3b par g2 c3b vdd vss graycnt_nand2
Xc4b par q2b c4b vdd vss graycnt_nand2
Xc3 c3b c3 vdd vss graycnt_inv
Xc4 c4b c4 vdd vss graycnt_inv

* UPPER BITS
Xd2 parb par q2b g2 d2 vdd vss graycnt_mux
Xd3 c3 c3b q3b g3 d3 vdd vss graycnt_mux
Xd4 c4 c4b q4b g4 d4 vdd vss graycnt_mux
Xq2 d2 g2 q2b gclk2b rstb vdd vss graycnt_flop
Xq3 d3 g3 q3b gclk2b rstb vdd vss graycnt_flop
Xq4 d4 g4 q4b gclk2b rstb vdd vss graycnt_flop

* WIRE LOADS
Cclkb clkb vss 4f $ clock spine past the twisted pair and the gates
Cgclk1b gclk1b vss 1f
Cgclk2b gclk2b vss 3f $ runs past three flops
Crstb rstb vss 4f
Cj0b j0b vss 1.5f
Cg0 g0 vss 1.5f
Cj1 j1 vss 1.5f
Cj1b j1b vss 1.5f
Ct1b t1b vss 1f
Ceb eb vss 1f
Cq1b q1b vss 1f
Cg1 g1 vss 1f
Cg2 g2 vss 1.5f
Cg3 g3 vss 1f
Cg4 g4 vss 1f
Cq2b q2b vss 1.5f
Cq3b q3b vss 1f
Cq4b q4b vss 1f
Cx23m x23m vss 1f
Cx23b x23b vss 1f
Cx23 x23 vss 1f
Cparm parm vss 1f
Cparb parb vss 1f
Cpar par vss 1.5f
Cc3b c3b vss 1f
Cc4b c4b vss 1f
Cc3 c3 vss 1f
Cc4 c4 vss 1f
Cd2 d2 vss 1f
Cd3 d3 vss 1f
Cd4 d4 vss 1f
.ends graycnt
