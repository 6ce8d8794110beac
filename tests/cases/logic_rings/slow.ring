# First-cut DCO and DAC at ss_hot, schematic. Only the ends of each band were measured at this
# corner, so the codes between follow the shape of the typical ring's sweep:
# f(c) = f(255) + (f(0) - f(255)) (f_tt(c) - f_tt(255)) / (f_tt(0) - f_tt(255)).
corner ss_hot
run ring bench lead_ring_ss_hot, codes 0 and 255 of each band as quoted in the DCO note
run ring bench sweep, build/signoff/lbench_ring_tt, for the shape between the ends
run dac bench lead_dac_ss_hot as quoted in the DAC and bias note
run droop bench drop_pct at ss_hot, sign-off run of commit f9c1032 quoted in the README

vdd            1.71
vg_code0       0.000
vg_code255     1.084
filter_tau_ns  4.68
rail_tau_ns    0          # not measured, the ring follows the supply at once
droop_90mv_pct 19.9

codes     0       32      64      96      128     160     192     224     255
band7   817.4   811.2   801.5   785.9   758.2   698.0   553.3   372.7   239.8
band5   969.5   960.5   946.6   924.3   884.7   799.0   614.3   404.4   255.3
band3  1286.0  1269.6  1244.6  1204.5  1133.8   984.7   727.2   463.8   282.8
