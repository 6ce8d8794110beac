# Droop drop above 12 % at ss_hot on the extracted dco

## What failed

- Target: droop_drop_high (our own row) at most 12 % at every corner, with the specification's
  droop_drop of at least 2.5 % still met.
- Today: drop_pct 12.21 % at ss_hot (run droop_ss_hot_0, extracted dco with the other blocks on
  the schematic, `signoff sim signoff/aclk.toml droop --corner ss_hot`). The same run gave
  t_lock_ps 1252.3 and t2_ps 1426.5 at preset code 50 of the 3-stage band. The clean-clone CI run
  of 3c455a0 gave the same 12.21 %, and 9.62 % at tt and 8.90 % at ff_cold.
