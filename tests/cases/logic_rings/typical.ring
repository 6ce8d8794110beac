# First-cut DCO and DAC at tt, schematic with junction areas and estimated wire loads.
corner tt
run ring bench sweep, build/signoff/lbench_ring_tt (signoff sim signoff/aclk.toml ring --corner tt, cells as on commit b4fcdc0; the run timed out in its band changes, after the sweep)
run dac bench, build/signoff/lbench_dac_tt (signoff sim signoff/aclk.toml dac --corner tt --samples 0)
run droop bench drop_pct at tt, sign-off run of commit f9c1032 quoted in the README

vdd            1.8
vg_code0       0.0000     # vg_zero_v 1.07e-6
vg_code255     1.1082     # vg_full_v, INL within 0.38 LSB of this line
filter_tau_ns  3.85
rail_tau_ns    0          # not measured, the ring follows the supply at once
droop_90mv_pct 24.8

# Frequencies in MHz from f_hi and the chords k_b*_c* that ring_figures prints.
codes     0       32      64      96      128     160     192     224     255
band7  1085.8  1076.6  1062.3  1039.2   998.2   909.1   694.9   427.7   231.0
band5  1287.1  1274.0  1253.7  1221.1  1163.4  1038.2   768.7   462.3   244.7
band3  1705.3  1682.0  1646.3  1589.2  1488.6  1276.3   909.7   534.6   276.9
