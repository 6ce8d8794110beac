# Reworked DCO with the DAC at tt, schematic with junction areas and estimated wire loads.
corner tt
run ring bench build/signoff/dco_top4_tt of the DCO track, as quoted in the DCO note (signoff sim signoff/aclk.toml ring --corner tt, dco as on branch track/dco at commit 79d3904)
run dac bench lead_dac_tt as quoted in the DAC and bias note, for the filter time constant
run droop hand run build/hand/rel_tt_187.sp at tt, drop averaged over a 90 mV droop, as quoted in the DCO note

vdd            1.8
vg_code0       0.000
vg_code255     1.1082       # DAC operating point at code 255 in the same ring run
filter_tau_ns  3.85
rail_tau_ns    0          # not measured, the ring follows the supply at once
droop_90mv_pct 14.0

# Frequencies in MHz from f_hi and the chords k_b*_c* that ring_figures prints in that run.
codes       0      64      96     128     160     192     224     240     255
band7   509.7   462.6   421.5   373.6   325.2   279.6   241.1   226.7   217.4
band5   761.3   715.3   668.6   600.1   525.3   454.2   395.0   373.7   360.3
band3  1430.8  1155.8  1097.5  1007.5   887.0   768.5   670.9   636.7   616.3
