# Reworked DCO with the DAC at ss_hot, schematic with junction areas and estimated wire loads.
corner ss_hot
run ring bench build/signoff/dco_ring3_ss_hot of the DCO track, as quoted in the DCO note (signoff sim signoff/aclk.toml ring --corner ss_hot, cells as on main at commit f339f2f)
run dac bench lead_dac_ss_hot as quoted in the DAC and bias note, for the filter time constant
run droop not run at ss_hot, the drop of the hand run build/hand/rel_tt_187.sp at tt is used

vdd            1.71
vg_code0       0.000
vg_code255     1.0844       # DAC operating point at code 255 in the same ring run
filter_tau_ns  4.68
rail_tau_ns    0          # not measured, the ring follows the supply at once
droop_90mv_pct 14.0

# Frequencies in MHz from f_hi and the chords k_b*_c* that ring_figures prints in that run.
codes       0      64      96     128     160     192     224     240     255
band7   405.6   377.6   353.1   319.7   282.8   247.0   215.2   202.0   191.9
band5   596.7   569.8   544.9   505.5   451.8   396.4   347.2   327.0   311.8
band3   931.8   903.7   877.3   833.6   761.3   670.5   587.6   553.8   528.3
