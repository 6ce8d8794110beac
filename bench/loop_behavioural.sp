Behavioural closed loop of the adaptive clock around its logic
* A design aid for the loop gains, run by make loop-behavioural. The ring, DAC and counter
* are behavioural, so no figure of this deck stands for the transistors.

.param fref = 50e6
.param ratio = 16
.param kgain = {61 / 1024}
.param offset = -0.01
.param code_zero = 128
.param fring = {ratio * fref * (1 + offset)}
.param khz = {kgain * fref}
.param fdip = {3 * fref}

* REFERENCE AND RESET
* 50 MHz with 1 ns edges through 1 kOhm into the bridge's input load.
vref ref_src 0 pulse(0 1.8 5n 1n 1n 9n 20n)
rref ref_src ref_a 1k
cref ref_a 0 20f
vrst rst_a 0 pwl(0 0 60n 0 61n 1.8)

.model in_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
aref [ref_a rst_a] [ref_d rstn_d] in_bridge

* LOGIC
alogic [ref_d rstn_d g4 g3 g2 g1 g0] [c7 c6 c5 c4 c3 c2 c1 c0 s2 s1 s0 st cr lk] logic_model
.model logic_model d_cosim simulation="./aclk_cosim.so" delay=10p

* SELECT FLOP
* XSPICE gates rather than a second d_cosim library, because two vlnggen libraries in
* one run hang. Every gate gets explicit delays, since their default is 1 ns.
.model gate_or d_or rise_delay=1p fall_delay=1p
.model gate_and d_and rise_delay=1p fall_delay=1p
.model gate_xor d_xor rise_delay=1p fall_delay=1p
.model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model toggle d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model low_source d_pulldown
alow lo low_source
aany [s2 s1 s0] any gate_or
aset [st any] set_run gate_and
arun any ring_d set_run lo run_d run_n flop

* GRAY COUNTER
ahigh hi high_source
.model high_source d_pullup
at0 hi ring_d lo cr q0 q0n toggle
at1 q0 ring_d lo cr q1 q1n toggle
aa2 [q0 q1] t2 gate_and
at2 t2 ring_d lo cr q2 q2n toggle
aa3 [t2 q2] t3 gate_and
at3 t3 ring_d lo cr q3 q3n toggle
aa4 [t3 q3] t4 gate_and
at4 t4 ring_d lo cr q4 q4n toggle
ag4 [q4 lo] g4 gate_or
ag3 [q4 q3] g3 gate_xor
ag2 [q3 q2] g2 gate_xor
ag1 [q2 q1] g1 gate_xor
ag0 [q1 q0] g0 gate_xor

* PHASE STEP
* Four reference edges after the start pulse the ring runs 3 counts short for one
* reference cycle.
as1 st ref_d lo lo step1 step1n flop
as2 step1 ref_d lo lo step2 step2n flop
as3 step2 ref_d lo lo step3 step3n flop
as4 step3 ref_d lo lo dip_d step4n flop

.model out_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p
aout [c7 c6 c5 c4 c3 c2 c1 c0 run_d dip_d lk] [b7 b6 b5 b4 b3 b2 b1 b0 run dip lock] out_bridge

* DAC
* Code in LSB, then the header-gate RC of 3 ns.
bcode code_raw 0 v = 128*v(b7) + 64*v(b6) + 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)
rdac code_raw code_f 3k
cdac code_f 0 1p

* RING
* The phase node counts ring cycles (1 V a cycle). The output crosses zero upwards at
* each whole cycle.
bfreq freq 0 v = max(fring - khz * (v(code_f) - code_zero) - fdip * v(dip), 0) * v(run)
bphase 0 phase i = v(freq) * 1e-9
cphase phase 0 1n
rphase phase 0 1e12
bring ring_a 0 v = sin(2 * pi * v(phase))
.model ring_bridge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
aring [ring_a] [ring_d] ring_bridge

.ic v(phase)=0.25

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 20p 2.0u 0 20p uic
wrdata loop_behavioural.txt v(ref_a) v(phase) v(code_f) v(lock)
.endc
.end
