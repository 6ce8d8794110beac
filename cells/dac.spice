.subckt dac code7 code6 code5 code4 code3 code2 code1 code0 ibias vg vdd vss

* MIRROR DIODE
* 64 unit sources, so one LSB is I_ref / 64
Xdiode1 ibias ibias vdd dac_source16
Xdiode2 ibias ibias vdd dac_source16
Xdiode3 ibias ibias vdd dac_source16
Xdiode4 ibias ibias vdd dac_source16

* THERMOMETER DECODE
Xrow1n code7 code6 row1b vdd vss dac_nor2
Xrow1 row1b row1 vdd vss dac_inv
Xrow2n code7 row2b vdd vss dac_inv
Xrow2 row2b row2 vdd vss dac_inv
Xrow3n code7 code6 row3b vdd vss dac_nand2
Xrow3 row3b row3 vdd vss dac_inv
Xcol1n code5 code4 col1b vdd vss dac_nor2
Xcol1 col1b col1 vdd vss dac_inv
Xcol2n code5 col2b vdd vss dac_inv
Xcol2 col2b col2 vdd vss dac_inv
Xcol3n code5 code4 col3b vdd vss dac_nand2
Xcol3 col3b col3 vdd vss dac_inv

Xseg1n row1 col1 seg1b vdd vss dac_nor2
Xseg1 seg1b seg1 vdd vss dac_inv
Xseg2n row1 col2 seg2b vdd vss dac_nor2
Xseg2 seg2b seg2 vdd vss dac_inv
Xseg3n row1 col3 seg3b vdd vss dac_nor2
Xseg3 seg3b seg3 vdd vss dac_inv
Xseg4n row1 seg4b vdd vss dac_inv
Xseg4 seg4b seg4 vdd vss dac_inv
Xseg5n row1 col1 row2 seg5b vdd vss dac_aoi21
Xseg5 seg5b seg5 vdd vss dac_inv
Xseg6n row1 col2 row2 seg6b vdd vss dac_aoi21
Xseg6 seg6b seg6 vdd vss dac_inv
Xseg7n row1 col3 row2 seg7b vdd vss dac_aoi21
Xseg7 seg7b seg7 vdd vss dac_inv
Xseg8n row2 seg8b vdd vss dac_inv
Xseg8 seg8b seg8 vdd vss dac_inv
Xseg9n row2 col1 row3 seg9b vdd vss dac_aoi21
Xseg9 seg9b seg9 vdd vss dac_inv
Xseg10n row2 col2 row3 seg10b vdd vss dac_aoi21
Xseg10 seg10b seg10 vdd vss dac_inv
Xseg11n row2 col3 row3 seg11b vdd vss dac_aoi21
Xseg11 seg11b seg11 vdd vss dac_inv
Xseg12n row3 seg12b vdd vss dac_inv
Xseg12 seg12b seg12 vdd vss dac_inv
Xseg13n row3 col1 seg13b vdd vss dac_nand2
Xseg13 seg13b seg13 vdd vss dac_inv
Xseg14n row3 col2 seg14b vdd vss dac_nand2
Xseg14 seg14b seg14 vdd vss dac_inv
Xseg15n row3 col3 seg15b vdd vss dac_nand2
Xseg15 seg15b seg15 vdd vss dac_inv

* BINARY DRIVE
Xbit0n code0 bit0b vdd vss dac_inv
Xbit0 bit0b bit0 vdd vss dac_inv
Xbit1n code1 bit1b vdd vss dac_inv
Xbit1 bit1b bit1 vdd vss dac_inv
Xbit2n code2 bit2b vdd vss dac_inv
Xbit2 bit2b bit2 vdd vss dac_inv
Xbit3n code3 bit3b vdd vss dac_inv
Xbit3 bit3b bit3 vdd vss dac_inv

* SOURCES AND SWITCHES
Xsrc1 drain1 ibias vdd dac_source16
Xsteer1 drain1 seg1b seg1 out vdd vss dac_steer
Xsrc2 drain2 ibias vdd dac_source16
Xsteer2 drain2 seg2b seg2 out vdd vss dac_steer
Xsrc3 drain3 ibias vdd dac_source16
Xsteer3 drain3 seg3b seg3 out vdd vss dac_steer
Xsrc4 drain4 ibias vdd dac_source16
Xsteer4 drain4 seg4b seg4 out vdd vss dac_steer
Xsrc5 drain5 ibias vdd dac_source16
Xsteer5 drain5 seg5b seg5 out vdd vss dac_steer
Xsrc6 drain6 ibias vdd dac_source16
Xsteer6 drain6 seg6b seg6 out vdd vss dac_steer
Xsrc7 drain7 ibias vdd dac_source16
Xsteer7 drain7 seg7b seg7 out vdd vss dac_steer
Xsrc8 drain8 ibias vdd dac_source16
Xsteer8 drain8 seg8b seg8 out vdd vss dac_steer
Xsrc9 drain9 ibias vdd dac_source16
Xsteer9 drain9 seg9b seg9 out vdd vss dac_steer
Xsrc10 drain10 ibias vdd dac_source16
Xsteer10 drain10 seg10b seg10 out vdd vss dac_steer
Xsrc11 drain11 ibias vdd dac_source16
Xsteer11 drain11 seg11b seg11 out vdd vss dac_steer
Xsrc12 drain12 ibias vdd dac_source16
Xsteer12 drain12 seg12b seg12 out vdd vss dac_steer
Xsrc13 drain13 ibias vdd dac_source16
Xsteer13 drain13 seg13b seg13 out vdd vss dac_steer
Xsrc14 drain14 ibias vdd dac_source16
Xsteer14 drain14 seg14b seg14 out vdd vss dac_steer
Xsrc15 drain15 ibias vdd dac_source16
Xsteer15 drain15 seg15b seg15 out vdd vss dac_steer
Xlsb0 lsb0 ibias vdd dac_source1
Xsteerb0 lsb0 bit0b bit0 out vdd vss dac_steer
Xlsb1 lsb1 ibias vdd dac_source2
Xsteerb1 lsb1 bit1b bit1 out vdd vss dac_steer
Xlsb2 lsb2 ibias vdd dac_source4
Xsteerb2 lsb2 bit2b bit2 out vdd vss dac_steer
Xlsb3 lsb3 ibias vdd dac_source8
Xsteerb3 lsb3 bit3b bit3 out vdd vss dac_steer

* OUTPUT RESISTOR AND FILTER
* R_g is one segment of the strip used eleven times for R_ref in the bias
XRG out vss vss sky130_fd_pr__res_xhigh_po w=1 l=9 $ about 19 kOhm, full scale near 1.1 V with I_ref
XRF out vg vss sky130_fd_pr__res_xhigh_po w=1 l=2.25 $ about 4.7 kOhm, with XCC filters the code steps on vg

* SUPPLY STEP
* I_ref falls about 1.6 % in a 90 mV droop, mostly in XMP4 of the bias, and the mirror gate
* then takes tens of ns to reach its new source-gate voltage, which left vg 7 mV low after the
* release. XCG holds that fraction of the step off the gate, so the mirror settles at the step.
* It also takes away most of the fast fall of vg at a droop, which XCC gives back from vdd.
* XCC is the whole filter capacitor. To vdd it filters the code steps as one to vss would, and
* at a droop it carries more of the step onto vg for the first few ns, which holds the second
* cycle's drop down.
XCG ibias vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ about 150 fF, sized in hand runs at tt
XCC vdd vg sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 $ about 115 fF, with the header gate sets the filter time constant

* WIRE LOADS
* estimated routing: the mirror gate and output bus run the length of the source array
Cibias ibias vss 30f
Cout out vss 15f
Cvg vg vss 5f
Cdrain1 drain1 vss 2f
Cdrain2 drain2 vss 2f
Cdrain3 drain3 vss 2f
Cdrain4 drain4 vss 2f
Cdrain5 drain5 vss 2f
Cdrain6 drain6 vss 2f
Cdrain7 drain7 vss 2f
Cdrain8 drain8 vss 2f
Cdrain9 drain9 vss 2f
Cdrain10 drain10 vss 2f
Cdrain11 drain11 vss 2f
Cdrain12 drain12 vss 2f
Cdrain13 drain13 vss 2f
Cdrain14 drain14 vss 2f
Cdrain15 drain15 vss 2f
Clsb0 lsb0 vss 2f
Clsb1 lsb1 vss 2f
Clsb2 lsb2 vss 2f
Clsb3 lsb3 vss 2f
.ends dac

.subckt dac_source1 d g s
XM1 d g s s sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.6 by 6 um unit, current sigma near 2 % from the kit mismatch coefficient
.ends dac_source1

* Groups of units are one kit device with m and mult, so each group simulates as one instance.
* The current equals that of the repeated units, and the kit's mismatch term divides by
* sqrt(mult), as the average of that many independent units would.
.subckt dac_source2 d g s
XM1 d g s s sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2 $ 2 units as one device, see above
.ends dac_source2

.subckt dac_source4 d g s
XM1 d g s s sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=4 m=4 $ 4 units as one device, see above
.ends dac_source4

.subckt dac_source8 d g s
XM1 d g s s sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8 $ 8 units as one device, see above
.ends dac_source8

.subckt dac_source16 d g s
XM1 d g s s sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=16 m=16 $ 16 units as one device, see above
.ends dac_source16

.subckt dac_steer d onb on out vdd vss
XMout d onb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, drops about 80 mV at ss_hot and code 255
XMdump d on vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMout, so the unit sees the same drain either way
.ends dac_steer

.subckt dac_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, decode logic
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
Cwire y vss 1f
.ends dac_inv

.subckt dac_nor2 a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series, four times the nfets
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMPA
Cwire y vss 1f
.ends dac_nor2

.subckt dac_nand2 a b y vdd vss
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice minimum
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMNA
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to the nfets
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMPA
Cwire y vss 1f
.ends dac_nand2

* y = not (a and b or c)
.subckt dac_aoi21 a b c y vdd vss
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice minimum
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMNA
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMPA top a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series, four times minimum
XMPB top b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMPA
XMPC y c top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMPA
Cwire y vss 1f
.ends dac_aoi21
