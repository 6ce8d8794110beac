# Droop short cycle above 1 % at ff_cold on the extracted dco

## What failed

- Target: droop_short at most 1 % at every corner, with drop_pct between the specification's
  2.5 % and our own 12 %.
- Today: short_pct 1.356 % at ff_cold, 117.8 ns after the release (run droop_ff_cold_0, extracted
  dco with the other blocks on the schematic, `signoff sim signoff/aclk.toml droop --corner
  ff_cold`). The same run gave drop_pct 8.90 % and settled_stretch_pct 14.55 % at preset code 137
  of the 3-stage band. The clean-clone CI run of 3c455a0 gave the same 1.36 %, and 0.74 % at tt
  and 0.26 % at ss_hot.
