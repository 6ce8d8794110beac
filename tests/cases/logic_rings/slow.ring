# Reworked DCO with the DAC at ss_hot, schematic with junction areas and estimated wire loads.
corner ss_hot
run ring bench build/signoff/dco_top4_ss_hot of the DCO track, as quoted in the DCO note (signoff sim signoff/aclk.toml ring --corner ss_hot, dco as on branch track/dco at commit 79d3904)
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
band7   407.2   378.9   354.1   320.4   283.5   247.6   215.8   202.5   192.4
band5   597.1   569.9   544.8   505.1   451.2   396.0   347.0   326.8   311.6
band3  1357.3   988.4   896.0   833.1   755.6   664.6   582.7   549.2   524.0
