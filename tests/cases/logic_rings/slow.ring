# First-cut DCO and DAC at ss_hot, schematic with junction areas and estimated wire loads.
corner ss_hot
run ring bench sweep, build/signoff/lbench_ring_ss_hot (signoff sim signoff/aclk.toml ring --corner ss_hot -j 1, cells as on commit b4fcdc0; stopped by hand in its band changes, after the sweep)
run dac bench lead_dac_ss_hot as quoted in the DAC and bias note
run droop bench drop_pct at ss_hot, sign-off run of commit f9c1032 quoted in the README

vdd            1.71
vg_code0       0.000
vg_code255     1.084
filter_tau_ns  4.68
rail_tau_ns    0          # not measured, the ring follows the supply at once
droop_90mv_pct 19.9

# Frequencies in MHz from f_hi and the chords k_b*_c* that ring_figures prints.
codes     0       32      64      96      128     160     192     224     255
band7   817.4   810.7   801.0   786.3   762.5   719.1   617.0   420.8   239.8
band5   969.5   960.0   946.1   925.3   891.9   831.0   690.2   456.8   255.3
band3  1286.0  1269.2  1244.9  1208.6  1150.8  1045.7   821.9   522.5   282.8
