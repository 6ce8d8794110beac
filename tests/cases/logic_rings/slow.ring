# DCO with slices C and D on high-Vt pfets, DAC at ss_hot, schematic with junction areas and estimated wire loads.
corner ss_hot
run ring bench dco3_ring_ss_hot (signoff sim signoff/aclk.toml ring --corner ss_hot, dco of commit 61c0d6e); the ring bench of the clean-clone CI run of 9053cab gave the same figures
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
band7   407.1   378.8   354.0   320.3   283.4   247.5   215.7   202.5   192.3
band5   596.9   569.8   544.5   504.9   451.0   395.9   346.9   326.7   311.5
band3  1354.8   950.0   829.1   740.1   657.0   587.6   537.4   518.7   504.7
