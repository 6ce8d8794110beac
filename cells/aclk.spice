.subckt aclk vdd vdd_dig vss ref_in clk_out ref_clk_l g4_l g3_l g2_l g1_l g0_l
+ code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l
+ sel2_l sel1_l sel0_l start_l cnt_rst_l

* The logic stays outside this netlist and is joined through d_cosim in the benches. Ports with
* the suffix _l face it: its outputs enter through a kit buf_2 and every output it reads is
* loaded by a kit buf_1. These buffers sit on vdd_dig, fed apart from vdd, so that the current of
* vdd is the power of the IP's own blocks.

* REFERENCE
xrefbuf ref_in ref_clk vdd vss refbuf
xbref ref_clk vss vss vdd_dig vdd_dig ref_clk_l sky130_fd_sc_hd__buf_1
cw_ref ref_clk vss 5f                 $ 60 um route to the logic

* BIAS AND DAC
xbias ibias vdd vss bias
xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vg vdd vss dac
cw_vg vg vss 4f                       $ 40 um from the filter to the header
xbc7 code7_l vss vss vdd_dig vdd_dig code7 sky130_fd_sc_hd__buf_2
xbc6 code6_l vss vss vdd_dig vdd_dig code6 sky130_fd_sc_hd__buf_2
xbc5 code5_l vss vss vdd_dig vdd_dig code5 sky130_fd_sc_hd__buf_2
xbc4 code4_l vss vss vdd_dig vdd_dig code4 sky130_fd_sc_hd__buf_2
xbc3 code3_l vss vss vdd_dig vdd_dig code3 sky130_fd_sc_hd__buf_2
xbc2 code2_l vss vss vdd_dig vdd_dig code2 sky130_fd_sc_hd__buf_2
xbc1 code1_l vss vss vdd_dig vdd_dig code1 sky130_fd_sc_hd__buf_2
xbc0 code0_l vss vss vdd_dig vdd_dig code0 sky130_fd_sc_hd__buf_2
cw_c7 code7 vss 6f                    $ code bus, 80 um each
cw_c6 code6 vss 6f
cw_c5 code5 vss 6f
cw_c4 code4 vss 6f
cw_c3 code3 vss 6f
cw_c2 code2 vss 6f
cw_c1 code1 vss 6f
cw_c0 code0 vss 6f

* OSCILLATOR AND OUTPUT
xdco vg sel2 sel1 sel0 start clk_int tap vdd vss dco
xoutbuf tap clk_int clk_out vdd vss outbuf
xbs2 sel2_l vss vss vdd_dig vdd_dig sel2 sky130_fd_sc_hd__buf_2
xbs1 sel1_l vss vss vdd_dig vdd_dig sel1 sky130_fd_sc_hd__buf_2
xbs0 sel0_l vss vss vdd_dig vdd_dig sel0 sky130_fd_sc_hd__buf_2
xbst start_l vss vss vdd_dig vdd_dig start sky130_fd_sc_hd__buf_2
cw_s2 sel2 vss 4f
cw_s1 sel1 vss 4f
cw_s0 sel0 vss 4f
cw_st start vss 4f
cw_clk clk_int vss 5f                 $ to the counter and the select flops

* COUNTER
xgraycnt clk_int cnt_rst g4 g3 g2 g1 g0 vdd vss graycnt
xbrst cnt_rst_l vss vss vdd_dig vdd_dig cnt_rst sky130_fd_sc_hd__buf_2
cw_rst cnt_rst vss 4f
xbg4 g4 vss vss vdd_dig vdd_dig g4_l sky130_fd_sc_hd__buf_1
xbg3 g3 vss vss vdd_dig vdd_dig g3_l sky130_fd_sc_hd__buf_1
xbg2 g2 vss vss vdd_dig vdd_dig g2_l sky130_fd_sc_hd__buf_1
xbg1 g1 vss vss vdd_dig vdd_dig g1_l sky130_fd_sc_hd__buf_1
xbg0 g0 vss vss vdd_dig vdd_dig g0_l sky130_fd_sc_hd__buf_1
cw_g4 g4 vss 5f                       $ Gray bus to the retimer, 60 um each
cw_g3 g3 vss 5f
cw_g2 g2 vss 5f
cw_g1 g1 vss 5f
cw_g0 g0 vss 5f
.ends aclk
