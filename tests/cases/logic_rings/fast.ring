# Reworked DCO with the DAC at ff_cold, schematic with junction areas and estimated wire loads.
corner ff_cold
run ring bench build/signoff/dco_ring3_ff_cold of the DCO track, as quoted in the DCO note (signoff sim signoff/aclk.toml ring --corner ff_cold, cells as on main at commit f339f2f)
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
band7   645.7   577.3   522.6   463.0   402.8   345.2   295.3   276.4   264.0
band5   980.2   912.3   842.7   753.1   659.4   569.2   492.3   464.1   447.7
band3  1575.1  1507.5  1430.9  1303.8  1151.3  1001.7   875.4   831.9   808.3
