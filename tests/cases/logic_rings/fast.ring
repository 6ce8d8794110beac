# First-cut DCO and DAC at ff_cold, schematic. Only the ends of each band were measured at this
# corner, so the codes between follow the shape of the typical ring's sweep:
# f(c) = f(255) + (f(0) - f(255)) (f_tt(c) - f_tt(255)) / (f_tt(0) - f_tt(255)).
corner ff_cold
run ring bench lead_ring_ff_cold, codes 0 and 255 of each band as quoted in the DCO note
run ring bench sweep, build/signoff/lbench_ring_tt, for the shape between the ends
run dac bench lead_dac_ff_cold as quoted in the DAC and bias note
run droop bench drop_pct at ff_cold, sign-off run of commit f9c1032 quoted in the README

vdd            1.89
vg_code0       0.000
vg_code255     1.129
filter_tau_ns  3.14
rail_tau_ns    0          # not measured, the ring follows the supply at once
droop_90mv_pct 27.7

codes     0       32      64      96      128     160     192     224     255
band7   1407.8  1396.1  1377.9  1348.6  1296.5  1183.3   911.2   571.8   321.9
band5   1674.5  1657.8  1631.8  1590.2  1516.5  1356.6  1012.5   621.2   343.3
band3   2238.5  2208.5  2162.6  2089.1  1959.7  1686.6  1215.0   732.4   400.9
