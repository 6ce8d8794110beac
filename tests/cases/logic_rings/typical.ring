# Reworked DCO with the DAC at tt, schematic with junction areas and estimated wire loads.
corner tt
run ring bench build/signoff/dco_ring3_tt of the DCO track, as quoted in the DCO note (signoff sim signoff/aclk.toml ring --corner tt, cells as on main at commit f339f2f)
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
band7   508.3   461.7   420.9   373.2   324.8   279.2   240.8   226.4   217.1
band5   761.6   716.0   669.8   601.6   526.6   455.2   395.8   374.5   361.0
band3  1206.2  1159.7  1110.5  1024.3   904.8   785.6   687.1   652.7   632.0
