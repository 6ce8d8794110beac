# DCO with slices C and D on high-Vt pfets, DAC at ff_cold, schematic with junction areas and estimated wire loads.
corner ff_cold
run ring bench dco3_ring_ff_cold (signoff sim signoff/aclk.toml ring --corner ff_cold, dco of commit 61c0d6e); the ring bench of the clean-clone CI run of 9053cab gave the same figures
run dac bench lead_dac_ff_cold as quoted in the DAC and bias note, for the filter time constant
run droop not run at ff_cold, the drop of the hand run build/hand/rel_tt_187.sp at tt is used

vdd            1.89
vg_code0       0.000
vg_code255     1.1286       # DAC operating point at code 255 in the same ring run
filter_tau_ns  3.14
rail_tau_ns    0          # not measured, the ring follows the supply at once
droop_90mv_pct 14.0

# Frequencies in MHz from f_hi and the chords k_b*_c* that ring_figures prints in that run.
codes       0      64      96     128     160     192     224     240     255
band7   646.4   577.2   522.2   462.5   402.3   344.8   294.9   275.8   263.5
band5   978.0   909.2   838.8   749.3   656.0   566.3   489.6   461.6   445.3
band3  1687.1  1383.8  1263.8  1119.7   982.9   879.1   808.1   784.0   770.1
