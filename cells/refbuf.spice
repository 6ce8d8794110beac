.subckt refbuf in out vdd vss

* SCHMITT INPUT STAGE
XMN1 x in nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high pull-down sets the rising threshold with XMN3
XMN2 nm in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMN1
XMN3 vdd x nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, long to keep the window near 0.2 V and the delay short
XMP1 x in pm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the nfets, lifts the falling threshold at slow and cold
XMP2 pm in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMP1
XMP3 vss x pm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback, twice XMN3

* OUTPUT DRIVER
XMN4 out x vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives one kit buffer and about 5 fF of wire
XMP4 out x vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for equal edges

* WIRE LOADS
Cx x vss 1f $ nets inside the cell
Cnm nm vss 0.5f
Cpm pm vss 0.5f
.ends refbuf
