.subckt bias ibias vdd vss

* CORE
* XMN1 holds V_ref = Vgs across R_ref. Its current density is close to the
* device's zero-TC point, so V_ref falls only about 40 mV from -40 C to 125 C.
XMN1 nb na vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, sets V_ref near its zero-TC current density
XMN2 pc nb na vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide low-Vt follower, leaves room for V_ref at 1.71 V and -40 C
XMP3 pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide low-Vt for headroom, long because its mismatch goes into I_ref
XMP4 nb pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMP3

* LOOP COMPENSATION
* nb is the high-impedance node of the XMN2 follower and XMN1 loop. Without this
* capacitor the pole at na makes the core ring and then oscillate near 40 MHz.
XCNB nb vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 0.25 pF, dominant pole of the core loop

* REFERENCE RESISTOR
* Eleven segments of the strip used once for the DAC's R_g
XRREF1 na r1 vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ eleven of the DAC's R_g strip, so full scale tracks the sheet
XRREF2 r1 r2 vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ as XRREF1
XRREF3 r2 r3 vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ as XRREF1
XRREF4 r3 r4 vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ as XRREF1
XRREF5 r4 r5 vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ as XRREF1
XRREF6 r5 r6 vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ as XRREF1
XRREF7 r6 r7 vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ as XRREF1
XRREF8 r7 r8 vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ as XRREF1
XRREF9 r8 r9 vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ as XRREF1
XRREF10 r9 r10 vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ as XRREF1
XRREF11 r10 vss vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ as XRREF1

* OUTPUT SINK
* Four copies of XMN1 sink I_ref = 4 V_ref / R_ref from the DAC's mirror diode
XMN8A ibias na vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMN1, I_ref = 4 V_ref / R_ref with the other three
XMN8B ibias na vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMN8A
XMN8C ibias na vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMN8A
XMN8D ibias na vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMN8A

* START-UP
XMP9 ns vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak load of the start-up sense, 20 um long
XMN10 ns na vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the start-up off once na rises
XMN11 pc ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, a strong pull locks the core in a false state

* GATE KICK
* The DAC's mirror gate is several picofarads, so after a fast ramp the reference
* alone would take 300 ns to bring it down from vdd. XMN12 pulls it down until
* the sense mirror on ibias (32 DAC units, twice the XMNS copy of XMN1 when
* settled) carries half of its final current. XMN16 holds nk low while the core
* start-up is still active.
XMP13 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak load of the kick, 20 um long
XMN14 kick nk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases the kick at half of the DAC mirror current
XMN12 ibias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the DAC mirror gate down after a fast supply ramp
Xsense1 nk ibias vdd bias_sense16
Xsense2 nk ibias vdd bias_sense16
XMNS nk na vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ exact copy of XMN1, so the release point is the same fraction at every corner
XMN16 nk ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the kick sense low while the core start-up is active

* WIRE LOADS
* estimated routing, 2 fF per short net
Cna na vss 2f
Cnb nb vss 2f
Cpc pc vss 2f
Cns ns vss 2f
Cnk nk vss 2f
Ckick kick vss 2f
.ends bias

.subckt bias_sense4 d g s
XM1 d g s s sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit, so the sense ratio holds at every corner
XM2 d g s s sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XM1
XM3 d g s s sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XM1
XM4 d g s s sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XM1
.ends bias_sense4

.subckt bias_sense16 d g s
X1 d g s bias_sense4
X2 d g s bias_sense4
X3 d g s bias_sense4
X4 d g s bias_sense4
.ends bias_sense16
