# DCO crossings

The ring bench (the dco and outbuf, with vg from a source at the DAC's levels) was run once at
each crossing of the specification's ranges, outside CI, on the schematic. The outbuf has no
bench of its own and is covered only as the ring bench's load (clk_int and clk_out).

We made the runs as follows:

- Slow and cold, ss devices with high R and C at 1.71 V and -40 C:
  `signoff sim signoff/aclk.toml ring --corner ss_hot --at temp=-40`.
- Fast and hot at low supply, ff devices with low R and C at 1.71 V and 125 C:
  `signoff sim signoff/aclk.toml ring --corner ff_cold --at temp=125 --at vdd=1.71`.
- Passives against transistors. `--at` does not set the passives' corner, so `bench/ring.sh`
  was run by hand with kit headers that pair ff devices with high R and C (1.8 V, 27 C) and ss
  devices with low R and C (1.71 V, 125 C). The headers differ from the sign-off's ff_cold and
  ss_hot headers only in the passive parameter and rescap files. The runs used the sign-off's
  netlist of the cells and a copy of the sign-off's `.spiceinit` through SPICE_USERINIT_DIR.
  Headers, netlists and runs are in build/hand.
- Slow and cold with longer runs. At ss and -40 C the ring runs slower than the bench's run
  lengths assume (they are sized for ss_hot), so a copy of `bench/ring.sh` (build/hand/ring_long.sh) was
  run by hand with the same header, band runs of 40 rather than 21 slow periods, and band
  changes timed for 0.55 of the bench's frequencies. Everything else in the copy is the bench.

## Results

Figures from the cell of commit 05db3da (see the note on the band gate at ss and -40 C),
schematic. Frequencies are in MHz.

| Figure | ss, -40 C, long runs | ff, 125 C, 1.71 V | ff, high R and C | ss, low R and C | Limit |
|---|---|---|---|---|---|
| Run | cross2_ss_cold_long | cross_x2_ff_hot | cross2_ff_passive_high | cross2_ss_passive_low | |
| f_lo_7 / f_hi_7 | 140.2 / 360.1 | 301.0 / 572.6 | 246.1 / 544.9 | 220.5 / 450.1 | |
| f_lo_5 / f_hi_5 | 241.8 / 552.8 | 478.9 / 832.4 | 406.9 / 827.6 | 351.2 / 645.1 | |
| f_lo_3 / f_hi_3 | 427.6 / 881.1 | 802.0 / 1945.7 | 696.6 / 2080.7 | 582.0 / 1358.0 | |
| f_min_mhz | 140.2 | 301.0 | 246.1 | 220.5 | at most 400 |
| f_max_mhz | 881.1 | 1945.7 | 2080.7 | 1358.0 | at least 800 |
| overlap_75_pct | 48.9 | 19.6 | 33.9 | 28.2 | at least 10 |
| overlap_53_pct | 29.3 | 3.80 | 18.8 | 10.8 | at least 10 |
| change_restarts | 9 of 12, 3 not judged in full | 12 of 12 | 12 of 12 | 12 of 12 | 12 |
| change_min_pulse_pct | 39.06 over the 9 judged | 39.81 | 42.33 | 41.54 | at least 40 |
| step_max_pct | 0.603 | 0.358 | 0.423 | 0.404 | at most 0.5 |

The bench itself at ss and -40 C (run cross_x2_ss_cold) gave the same band tops and overlaps
within 0.06 %, but 15 of its 27 sweep points gave 6 to 9 rising edges in the second half of
their runs against the 10 the ring figures need, so f_min, the fine step and the narrowest pulse
were not given there, and 6 of its 12 changes restarted.

With the cell as it was before the fix (commit 00c487a), the same crossings gave:

| Figure | ss, -40 C (bench) | ff, 125 C, 1.71 V | ff, high R and C | ss, low R and C |
|---|---|---|---|---|
| Run | cross_x_ss_cold | cross_x_ff_hot | cross_ff_passive_high | cross_ss_passive_low |
| f_max_mhz | 881.5 | 1949.5 | 2083.5 | 1359.7 |
| overlap_75_pct / overlap_53_pct | 48.9 / 29.2 | 19.5 / 3.80 | 33.9 / 18.9 | 28.2 / 10.8 |
| change_restarts | 7 of 12 | 12 of 12 | 12 of 12 | 12 of 12 |
| change_min_pulse_pct | not given | 39.75 | 23.44 | 41.45 |
| step_max_pct | not given | 0.358 | 0.423 | 0.404 |

## Misses

- Slow and cold, stop out of the 3-stage band at code 255. With the earlier cell the change
  from 3 to 5 stages never stopped, because the gate enable's latch and hold could not switch
  with vring near 1.1 V. The fix is in the cell. With it every change that was judged stopped,
  and all but one restarted within its run (see the next item).
- Slow and cold, changes not judged in full. The changes from 7 stages at code 255 (to 3 and to
  5) gave only one clk_int edge before the stop, because the 7-stage band at code 255 takes
  about 52 ns from its start pulse to its first edge at ss and -40 C (run cross_x2_ss_cold,
  and 44 ns before the fix in run cross_x_ss_cold). The change from 3 to 7 stages at code 255 restarted at the right period but
  gave 9 rising edges after the stop against the 10 needed. These are limits of the run lengths,
  but the slow start into the 7-stage band at code 255 is a property of the cell. Its effect on
  the band search at that crossing has not been checked.
- Slow and cold, narrowest pulse. 39.06 % is the high half of clk_int in the 3-stage band at
  code 255 while the ring runs, which is the outbuf's duty at low vring (39.03 % before the fix).
- Slow and cold, fine step. The largest step is 0.603 % at the 500 and 550 MHz lock points in
  the 3-stage band and 0.602 % at 400 MHz in the 5-stage band, against our 0.5 %. The cause was
  not analysed.
- Fast and hot at low supply, 5-to-3 overlap. 3.80 %, below the specification's 10 %. The
  3-stage band's slow end (802 MHz) sits just below the 5-stage band's top (832 MHz), because at
  125 C the tops of the bands fall while the slow ends, set by the poly floors, do not. 800 MHz
  is still reached, in the 5-stage band.
- Fast and hot at low supply, narrowest pulse. 39.81 % is the low half of stage 1 in the 3-stage
  band at code 0, at 1.95 GHz, while the ring runs. It is not a band-change event.
- Passives against transistors, ff devices with high R and C. Before the fix, the stop out of
  the 5-stage band at code 0 into 7 stages left a partial rise of n1 to 0.64 V, measured as a
  23.4 % high pulse at stage 1. With the fix n1 rises only to 0.15 V there (hand run of that
  change, deck build/hand/ffph_57_0_S.sp), and the narrowest pulse is 42.3 %.

## BSIM4 parameter check

A hand run of the earlier cell with ss devices and low R and C had stopped in ngspice's BSIM4
parameter check (Pclm of a pfet not positive). The stop came from running without the
sign-off's simulator settings, whose `set ng_nomodcheck` skips that check. Small decks of one
pfet at 1.71 V, run without the setting, give the same Pclm with the sign-off's ss_hot header
as with the low-passives header, so the passives play no part.

The check fails in bin 41 of the kit's sky130_fd_pr__pfet_01v8 (pshort_model.41, L from 8 to
20.2 um, W from 0.42 to 0.55 um), whose binned Pclm passes through zero inside the bin. Two
devices of the bias lie in it, XMP9 and XMP13 (0.42 / 20 um). The check stopped at XMP13 with
Pclm = -0.00102 at ss. Single-pfet decks with the sign-off's tt, ss_hot and ff_cold headers,
at lengths of 8, 12, 16, 18, 19, 20 and 20.2 um, gave:

| Devices | Fails (W / L in um) | Passes |
|---|---|---|
| tt | 0.42 / 20.2 | 0.42 / 8 to 20, 0.55 / 8 to 20.2 |
| ss | 0.42 / 20 and 20.2 | 0.42 / 8 to 19, 0.55 / 8 to 20.2 |
| ff | 0.55 / 8 (taken from bin 42) to 19, 0.42 / 20.2 | 0.42 / 8 to 20, 0.55 / 20 |

A length of 19 um at 0.42 um would pass the check at all three device corners. The bias cell
was not changed here. Every bench and all the crossing runs above run with the check skipped,
so they use the kit's negative Pclm for these two devices. The effect of that on the bias was
not measured. This is a find in the kit's model files.
