source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# g[0] clocks the loss-of-reference flops. It rises every fourth ring edge, so its period is
# set by the fastest ring, 1687 MHz at ff_cold (3 stages, code 0, ring bench).
create_clock -name ring_g0 -period 2.35 [get_ports {g[0]}]


# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# REGISTER PORT
set host_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set reference_outputs [get_ports {reg_rdata[*] code[*] sel_req[*] start cnt_rst lock}]
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 8.0 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max 8.0 $reference_outputs
set_output_delay {*}$outside -min 0.0 $reference_outputs

# CROSSINGS
# The ring and the reference are asynchronous. Each crossing is held to one period of the ring
# clock so that the Gray bits of a sample stay within one code of each other, and has no hold check.
set_max_delay 2.35 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks ring_g0]
set_max_delay 2.35 -ignore_clock_latency -from [get_clocks ring_g0] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks ring_g0]
set_false_path -hold -from [get_clocks ring_g0] -to [get_clocks ref_clk]

# The asynchronous inputs take a zero input delay only as a start for their bounds below.
set_input_delay 0.0 -clock ref_clk [get_ports {g[1] g[2] g[3] g[4] rst_n}]

# The Gray count arrives from the ring's counter and is retimed by sync2.
set_max_delay 2.35 -from [get_ports {g[*]}] -to [get_clocks ref_clk]
set_false_path -hold -from [get_ports {g[*]}]

# rst_n is the chip's asynchronous reset. Its release is retimed in aclk_logic and in refmon.
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
