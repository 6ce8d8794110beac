# First-cut DCO and DAC at ff_cold, schematic with junction areas and estimated wire loads.
corner ff_cold
run ring bench sweep, build/signoff/lbench_ring_ff_cold (signoff sim signoff/aclk.toml ring --corner ff_cold -j 1, cells as on commit b4fcdc0; stopped by hand in its band changes, after the sweep)
run dac bench lead_dac_ff_cold as quoted in the DAC and bias note
run droop bench drop_pct at ff_cold, sign-off run of commit f9c1032 quoted in the README

vdd            1.89
vg_code0       0.000
vg_code255     1.129
filter_tau_ns  3.14
rail_tau_ns    0          # not measured, the ring follows the supply at once
droop_90mv_pct 27.7

# Frequencies in MHz from f_hi and the chords k_b*_c* that ring_figures prints.
codes     0       32      64      96      128     160     192     224     255
band7  1407.8  1397.8  1381.3  1353.0  1299.2  1172.1   899.7   573.9   321.9
band5  1674.5  1660.2  1636.5  1596.1  1519.7  1340.8  1004.1   626.3   343.3
band3  2238.5  2212.1  2169.2  2096.3  1958.7  1664.0  1213.1   745.1   400.9
