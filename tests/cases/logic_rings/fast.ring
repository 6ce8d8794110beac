# Reworked DCO with the DAC at ff_cold, schematic with junction areas and estimated wire loads.
corner ff_cold
run ring bench build/signoff/dco_top4_ff_cold of the DCO track, as quoted in the DCO note (signoff sim signoff/aclk.toml ring --corner ff_cold, dco as on branch track/dco at commit 79d3904)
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
band7   646.5   577.3   522.3   462.7   402.4   344.9   295.0   275.9   263.6
band5   978.4   909.4   839.2   749.6   656.3   566.5   489.8   461.8   445.6
band3  1724.2  1485.7  1403.3  1271.7  1118.5   970.0   844.8   801.6   776.8
