# DCO with slices C and D on high-Vt pfets, DAC at tt, schematic with junction areas and estimated wire loads.
corner tt
run ring bench dco3_ring_tt (signoff sim signoff/aclk.toml ring --corner tt, dco of commit 61c0d6e); the ring bench of the clean-clone CI run of 9053cab gave the same figures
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
band7   509.6   462.6   421.4   373.5   325.1   279.5   241.0   226.6   217.3
band5   761.1   715.1   668.3   599.9   525.1   454.0   394.8   373.6   360.2
band3  1408.6  1079.0   988.9   881.3   775.6   694.1   638.2   619.5   607.9
