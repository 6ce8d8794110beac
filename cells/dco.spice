.subckt dco vg sel2 sel1 sel0 start clk_int tap vdd vss

* HEADER
* Slice A always runs, B joins in the 5- and 3-stage bands and C and D in the 3-stage band, so
* the header current steps 1 : 2 : 4 with the band. B also stays on while the 5- or 3-stage
* gate is still enabled, so a stop out of the 3-stage band slows the ring without starving
* the gate enables.
Xha vring vg vdd vdd vss dco_slice
Xhb vring vg vdd hb vss dco_slice_b
Xhc vring vg vdd hc vss dco_slice_cd
Xhd vring vg vdd hd vss dco_slice_cd
Xls2 en2_copy enb2_copy up2 upb2 vdd vss dco_shift
Xls1 en1_copy enb1_copy up1 upb1 vdd vss dco_shift
Xn12 q1_drive q2_drive up1 up2 onb vdd vss dco_nor4
Xi2 q2_drive oncd vdd vss dco_small
XMSB hb onb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch drops under 30 mV at a slice's full current
XMSC hc oncd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMSB
XMSD hd oncd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMSB

* BOOST
* A pfet lifts the top of the 3-stage band. Its gate follows vg about one threshold higher, so
* it conducts hard near code 0 and weakly at the band's lock codes. It is drawn as eighteen
* fingers with shared drains, which the junction areas of each finger follow.
* The extracted ring is slow enough at ss_hot that the boost still carries a large share of the
* ring's current at the 800 MHz lock code, in weak inversion, so its common source is degenerated.
XMBY1 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ high-Vt, so it stays weak at the lock codes
XMBY2 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY3 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY4 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY5 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY6 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY7 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY8 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY9 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY10 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY11 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY12 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY13 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY14 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY15 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY16 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY17 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMBY18 vring bgate bsrc vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
XRB vdd bsrc vss sky130_fd_pr__res_high_po w=4 l=4 $ about 510 Ohm at ss_hot, holds the step near 800 MHz to 0.4 % a code there and keeps the top near 900 MHz
XMFS bgate vg fs vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, wide so that it shifts vg up by about one standard-Vt threshold at the load's current
XMFN fs q2_drive vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ enables the follower in the 3-stage band only
XMFL bgate oncd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follower load, strong enough that bgate follows a rising vg within about 1 ns
XMFU bgate q2_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the boost off when q2 clears, wide for the boost's 0.25 pF gate

* RING
Xs1 n1 s1 vring vss dco_stage
Xs2 s1 s2 vring vss dco_stage
Xs3 s2 s3 vring vss dco_stage
Xs4 s3 s4 vring vss dco_stage
Xs5 s4 s5 vring vss dco_stage
Xs6 s5 s6 vring vss dco_stage
Xs7 s6 s7 vring vss dco_stage

* KEEPER
* The keeper is switched on only while every band gate is off, so it never fights the
* gates when the ring runs at low vring. Its inputs on s1 are short, because s1 also drives the
* latch window, and the long enable devices keep it weak.
XMKN1 n1 s1 kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a light load on s1, while XMKN2 keeps the stack weak
XMKN2 kn stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper enable, long so the keeper holds n1 only
XMKP1 n1 s1 kp vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMKN1
XMKP2 kp run vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMKN2
XMS1 sa en0_copy vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series, twice the nfets for a mid-swing NOR threshold
XMS2 sb en1_copy sa vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMS1
XMS3 stop en2_copy sb vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMS1
XMS4 stop en0_copy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, stop only drives gates
XMS5 stop en1_copy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMS4
XMS6 stop en2_copy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMS4
Xrun stop run vring vss dco_small

* BAND GATES
Xg3 s3 n1 en2 enb2 vring vss dco_tgate
Xg5 s5 n1 en1 enb1 vring vss dco_tgate
Xg7 s7 n1 en0 enb0 vring vss dco_tgate

* TAP
Xtap s1 tap vring vss dco_tapdrv

* SELECT FLOPS
Xf2 sel2 start clk_int q2 q2_drive vdd vss dco_selflop
Xf1 sel1 start clk_int q1 q1_drive vdd vss dco_selflop
Xf0 sel0 start clk_int q0 q0_drive vdd vss dco_selflop

* GATE ENABLES
* A new flop state is taken in only while stage 1 is high (or while the ring is stopped), and
* a gate that is switched off stays on until the next falling edge of stage 1. The window is
* taken from s1, which follows n1 more closely than any gate on n1 itself. The latches are
* written through nfets on ck alone, because the drawn ck carries about 15 fF and a
* complement of ck arrives too late in the 3-stage band.
XMC1 ck s1 vring vring sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND of s1 and run, lifts the drawn ck within a stage delay of n1 rising
XMC2 ck run vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds the latch open while stopped
XMC3 ck s1 cn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series, equal to XMC1
XMC4 cn run vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMC3
Xe2 q2_drive ck n1 en2 enb2 l2 a2 h2 vring vss dco_enable
Xe1 q1_drive ck n1 en1 enb1 l1 a1 h1 vring vss dco_enable
Xe0 q0_drive ck n1 en0 enb0 l0 a0 h0 vring vss dco_enable

* BAND PRIORITY
* Only the fastest band whose latch is set may turn its gate on. With two gates on, the 5- or
* 7-stage return does not invert as seen from s3 and outvotes stage 3, which holds the ring in a
* DC state that the window on s1 can never leave. Each gate is turned on through a stack of its
* latch and the inverted latches of the faster bands, and a faster set latch lifts the slower
* bands' hold node, so a slower gate that is on turns off at the next low of n1.
Xfree2 a2 free2 vring vss dco_small
Xfree1 a1 free1 vring vss dco_small
XON2 enb2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the latch turns the 3-stage gate on
XON1 enb1 a1 o1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, each twice XON2 for its drive
XON1F o1 free2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XON1, open while the 3-stage latch is set
XON0 enb0 a0 o0a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three in series, each three times XON2 for its drive
XON0F o0a free1 o0b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as XON0, open while the 5-stage latch is set
XON0G o0b free2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as XON0, open while the 3-stage latch is set
XOFF1 h1 free2 vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lifts the 5-stage hold while the 3-stage latch is set; only a DC state needs it
XOFF0 h0 free2 vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XOFF1, for the 7-stage hold
XOFF0B h0 free1 vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XOFF0, while the 5-stage latch is set

* ENABLE COPIES
* The stop NOR and the level shifters sit far from the band gates, so they take copies of the
* enables, and en and enb carry only the gates and the holds. The copies follow en, so an
* initial condition on en sets them too.
Xc2b en2 enb2_copy vring vss dco_small
Xc2 enb2_copy en2_copy vring vss dco_small
Xc1b en1 enb1_copy vring vss dco_small
Xc1 enb1_copy en1_copy vring vss dco_small
Xc0b en0 enb0_copy vring vss dco_small
Xc0 enb0_copy en0_copy vring vss dco_small

* STOP LOAD
* While the ring is stopped this diode draws about the ring's running current, so vring does
* not charge up to vdd and the first cycles after a start are not short.
XML vring stop vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about the ring's current at code 255
.ends dco

.subckt dco_slice vring vg nwell top vss
XRS top hs vss sky130_fd_pr__res_high_po w=1 l=17 $ 5.9 kOhm, holds the step near 800 MHz under 0.5 % a code
XMV vring vg hs nwell sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short and standard-Vt, so it is off near vg(255) and the floor sets the slow end
XRF top vring vss sky130_fd_pr__res_high_po w=0.5 l=46.5 $ 32 kOhm floor, keeps the ring running at code 255 and flattens the slow end
.ends dco_slice

.subckt dco_slice_b vring vg nwell top vss
XRS top hs vss sky130_fd_pr__res_high_po w=1 l=17 $ as in dco_slice
XMV1 vring vg hs nwell sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.25 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ high-Vt, off near vg(255) at 125 C and 1.89 V, so the 5-stage band's slow end stays under the 7-stage band's top
XMV2 vring vg hs nwell sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.25 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ two fingers, since a single high-Vt pfet over 3.5 um wide gives less current a micron
XRF top vring vss sky130_fd_pr__res_high_po w=0.5 l=46.5 $ as in dco_slice
XMF vring vss top nwell sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ floor pfet, its current falls more than a resistor's from -40 to 125 C
.ends dco_slice_b

.subckt dco_slice_cd vring vg nwell top vss
XRS top hs vss sky130_fd_pr__res_high_po w=1 l=17 $ as in dco_slice
XMV vring vg hs nwell sky130_fd_pr__pfet_01v8_hvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high-Vt at 0.3 um, off at vg(255) even at 125 C, so the floor alone sets the slow end
XRF top vring vss sky130_fd_pr__res_high_po w=0.35 l=46.5 $ narrow, so the 3-stage band's slow end stays under the 5-stage band's top at 125 C and 1.89 V
XMF vring vss top nwell sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ floor pfet, gives back the floor's current in the cold
.ends dco_slice_cd

.subckt dco_shift in inb out outb vdd vss
XMNA outb in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the pfets, flips them with its gate only at vring
XMNB out inb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMNA
XMPA outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, cross-coupled, loses to the nfets
XMPB out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMPA
.ends dco_shift

.subckt dco_nor4 a b c d y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one switch gate
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMNA
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMNA
XMND y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMNA
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ four in series, only a slow control edge
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMPA
XMPC m3 c m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMPA
XMPD y d m3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMPA
.ends dco_nor4

.subckt dco_stage in out vr vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length for speed, f_max of the 3-stage band
XMP out in vr vr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
.ends dco_stage

.subckt dco_small in out vr vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, control and enable logic
XMP out in vr vr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
.ends dco_small

.subckt dco_tapdrv in out vr vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ short tap edges into the outbuf at low vring
XMP out in vr vr sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ twice the nfet
.ends dco_tapdrv

.subckt dco_tgate a b en enb vr vss
XMN a en b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt, passes the low half of the swing
XMP a enb b vr sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low-Vt and three times the nfet, passes vring near 1 V
.ends dco_tgate

.subckt dco_selflop d start clk q drive vdd vss
* SET DECODE
XMA1 setb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static set decode
XMA2 setb d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMA1
XMA3 setb start na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMA1
XMA4 na d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMA1
Xset setb set vdd vss dco_small
* CLOCKS
Xck clk ckb vdd vss dco_small
Xckk ckb ck vdd vss dco_small
* MASTER
XT1N d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum transmission gate
XT1P d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT1N
XMB1 mb m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series with the set, twice the nfets
XMB2 m2 set mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMB1
XMB3 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMB4 m2 set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, forces m2 low on set
Xmfb m2 m3 vdd vss dco_fbinv
XT2N m3 ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, minimum
XT2P m3 ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT2N
* SLAVE
XT3N m2 ck sl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum transmission gate
XT3P m2 ckb sl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT3N
XMC1 q sl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the feedback and the output buffer only
XMC2 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls q high on set
XMC3 q sl1 nc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMC1
XMC4 nc setb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series with XMC3, released by set
Xsfb q sl3 vdd vss dco_fbinv
XT4N sl3 ckb sl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, minimum
XT4P sl3 ck sl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT4N
* OUTPUT
* drive runs the length of the dco and carries about 90 fF drawn, too slow to settle within a
* half period of clk_int in the 3-stage band, so the slave's feedback is taken ahead of the
* buffer from q, which also keeps q the node that a testbench sets.
Xqa q qn vdd vss dco_small
XQN drive qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.2 ns into 100 fF
XQP drive qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
.ends dco_selflop

.subckt dco_fbinv in out vr vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback, easily overwritten
XMP out in vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMN, equal widths keep it weak
.ends dco_fbinv

.subckt dco_enable q ck ring en enb l a h vr vss
* LATCH
* Each side of the latch is only pulled low, so an nfet window on ck writes it even while ck
* is short of vring. The ck device sits next to the latch node, so a flop state that changes
* outside the window moves only the node below it.
Xdn q qb vr vss dco_small
XWS l ck xs vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ window, low-Vt because ck peaks near 1 V in the 3-stage band
XWQ xs q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the latch's pfets, in series with XWS
XWR m ck xr vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XWS
XWB xr qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XWQ
Xlm l m vr vss dco_fbinv
Xml m l vr vss dco_fbinv
XLN a l vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low-Vt and wide, a drives the hold across the ring block
XLP a l vr vr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as in dco_small
* HOLD
* The band priority at the top level turns the gate on from a; the hold turns it off.
XHP1 h a vr vr sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times XHP2, lifts enb within a stage delay with vring near 1.1 V
XHP2 enb en h vr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in parallel with XHP3, both in series with XHP1
XHP3 enb ring h vr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XHP2
XHN2 enb en hn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice the band priority's XON2
XHN3 hn ring vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XHN2
XEN en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the band gate nfet and 2 fF
XEP en enb vr vr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XEN, en only needs to reach vring
.ends dco_enable