# DCO crossings

The ring bench (the dco and outbuf, with vg from a source at the DAC's levels) was run at the
crossings of the specification's ranges listed below, outside CI, on the schematic. Fast devices
at 125 C and 1.89 V were not among them. That crossing is now held in CI by two rows of the ring
configuration and one of the aclk configuration (section Fast and hot at high supply), and the
runs on today's drawing are in the last section. The outbuf has no
bench of its own and is covered only as the ring bench's load (clk_int and clk_out).

We made the runs as follows:

- Slow and cold, ss devices with high R and C at 1.71 V and -40 C:
  `signoff sim signoff/aclk.toml ring --corner ss_hot --at temp=-40`.
- Fast and hot at low supply, ff devices with low R and C at 1.71 V and 125 C:
  `signoff sim signoff/aclk.toml ring --corner ff_cold --at temp=125 --at vdd=1.71`.
- Passives against transistors. `--at` does not set the passives' corner, so `bench/ring.sh`
  was run by hand with kit headers that pair ff devices with high R and C (1.8 V, 27 C) and ss
  devices with low R and C (1.71 V, 125 C). The headers differ from the sign-off's ff_cold and
  ss_hot headers only in the passive parameter and rescap files, and they were made again from
  those headers (build/hand/passive). The runs used the sign-off's netlist of the cells and a
  copy of the sign-off's `.spiceinit` through SPICE_USERINIT_DIR.
- Slow and cold with longer runs. At ss and -40 C the ring runs slower than the bench's run
  lengths assume (they are sized for ss_hot), and the 7-stage band at code 255 takes about 51 ns
  from a start pulse to its first clk_int edge. A copy of `bench/ring.sh`
  (build/hand/ring_long.sh) was therefore run by hand with the sign-off's header and netlist of
  the slow and cold run. It has band runs of 40 rather than 21 slow periods, and band changes
  timed for 0.55 of the bench's frequencies with 80 ns added before the stop and after the
  restart. Everything else in the copy is the bench.

The cells have not changed since commit 05db3da. The hand folders of the first crossing runs
(cross2_*, cross_x*) are lost, so every crossing was run again on today's cells. The slow and
cold bench run and the fast and hot run (cross3_ss_cold and cross3_ff_hot in build/signoff) and
the two passives runs (cross3_base_ff_passive_high and cross3_base_ss_passive_low in
build/hand) gave the figures of the earlier runs within 0.1 MHz and 0.01 %. The long runs at ss
and -40 C (cross3_ss_cold_long in build/hand) have the longer band changes described above.

## Results

Figures from the cell of commit 05db3da, schematic. Frequencies are in MHz.

| Figure | ss, -40 C, long runs | ff, 125 C, 1.71 V | ff, high R and C | ss, low R and C | Limit |
|---|---|---|---|---|---|
| Run | cross3_ss_cold_long | cross3_ff_hot | cross3_base_ff_passive_high | cross3_base_ss_passive_low | |
| f_lo_7 / f_hi_7 | 140.2 / 360.1 | 301.0 / 572.6 | 246.1 / 544.9 | 220.5 / 450.1 | |
| f_lo_5 / f_hi_5 | 241.8 / 552.8 | 478.9 / 832.4 | 406.9 / 827.6 | 351.2 / 645.1 | |
| f_lo_3 / f_hi_3 | 427.6 / 881.1 | 802.0 / 1945.7 | 696.6 / 2080.7 | 582.0 / 1358.0 | |
| f_min_mhz | 140.2 | 301.0 | 246.1 | 220.5 | at most 400 |
| f_max_mhz | 881.1 | 1945.7 | 2080.7 | 1358.0 | at least 800 |
| overlap_75_pct | 48.9 | 19.6 | 33.9 | 28.2 | at least 10 |
| overlap_53_pct | 29.3 | 3.80 | 18.8 | 10.8 | at least 10 |
| change_restarts | 12 | 12 | 12 | 12 | 12 |
| change_min_pulse_pct | 35.46 | 39.81 | 42.33 | 41.54 | at least 40 |
| step_max_pct | 0.603 | 0.358 | 0.423 | 0.404 | at most 0.5 |

The bench itself at ss and -40 C (run cross3_ss_cold, as cross_x2_ss_cold before it) gave the
same band tops and overlaps within 0.06 %, but 15 of its 27 sweep points gave 6 to 9 rising
edges in the second half of their runs against the 10 the ring figures need, so f_min, the fine
step and the narrowest pulse were not given there, and 6 of its 12 changes restarted.

In the long runs every one of the 12 changes stopped and restarted in the new band at the new
band's period. The 7-stage band at code 255 gave its first clk_int edge 51.2 ns after the start
pulse from reset, and 51.1 ns (from 5 stages) and 62.4 ns (from 3 stages) after the start pulse
of a change. That is 7 to 9 periods of that band (7.13 ns). The earlier long runs
(cross2_ss_cold_long) stopped after that first edge in two changes and ended one edge short
after the restart in a third, so they judged 9 of 12.

With the cell as it was before the enable fix (commit 00c487a), the same crossings gave:

| Figure | ss, -40 C (bench) | ff, 125 C, 1.71 V | ff, high R and C | ss, low R and C |
|---|---|---|---|---|
| Run | cross_x_ss_cold | cross_x_ff_hot | cross_ff_passive_high | cross_ss_passive_low |
| f_max_mhz | 881.5 | 1949.5 | 2083.5 | 1359.7 |
| overlap_75_pct / overlap_53_pct | 48.9 / 29.2 | 19.5 / 3.80 | 33.9 / 18.9 | 28.2 / 10.8 |
| change_restarts | 7 of 12 | 12 of 12 | 12 of 12 | 12 of 12 |
| change_min_pulse_pct | not given | 39.75 | 23.44 | 41.45 |
| step_max_pct | not given | 0.358 | 0.423 | 0.404 |

## Misses

- Slow and cold, narrowest pulse. 35.46 % is a high pulse of clk_int in the last cycle before
  the stop out of the 5-stage band at code 255 (changes 5 to 3 and 5 to 7, both at 119.8 ns in
  run cross3_ss_cold_long). The next narrowest, 39.06 %, is the first high pulse of clk_int after
  a start into the 3-stage band at code 255. The stop is traced below.
- Slow and cold, fine step. The largest step is 0.603 % at the 500 and 550 MHz lock points in
  the 3-stage band and 0.602 % at 400 MHz in the 5-stage band, against our 0.5 %. The cause is
  below.
- Fast and hot at low supply, 5-to-3 overlap. 3.80 %, below the specification's 10 %. It is
  analysed below with three changes of the cell, one of which meets it.
- Fast and hot at low supply, narrowest pulse. 39.81 % is the low half of stage 1 in the 3-stage
  band at code 0, at 1.95 GHz, while the ring runs. It is not a band-change event.
- Passives against transistors, ff devices with high R and C. Before the fix, the stop out of
  the 5-stage band at code 0 into 7 stages left a partial rise of n1 to 0.64 V, measured as a
  23.4 % high pulse at stage 1. With the fix n1 rises only to 0.15 V there (hand run of that
  change, deck ffph_57_0_S.sp, now lost), and the narrowest pulse is 42.3 %.

## Stop out of the 5-stage band at ss and -40 C

The long runs at ss and -40 C were made again with the cell of commit 61c0d6e through a new copy
of the bench (build/hand/ring_long.sh, band runs of 40 slow periods, band changes timed for 0.55
of the bench's frequencies with 80 ns added before the stop and after the restart, run
base_sscold_long, schematic). It gave f_max of 841.6 MHz, overlap_53 of 29.29 %, a largest step
of 0.602 % and 12 restarts, with the same 35.44 % pulse at 119.8 ns, as cross3_a3_ss_cold_long.
The attempts to move the select state out of the latch window are in the failure note on the
late stop window.

A hand run of the change from 5 to 3 stages at code 255, with the enable nodes saved (deck
build/hand/stop53/stop53.sp, the long run's timing, schematic), shows the order of events. The
band runs at 241.8 MHz with vring near 1.14 V. Times are taken at the middle of each swing.

| Time (ns) | Event |
|---|---|
| 112.2 | n1 rises |
| 113.3 | clk_int rises, and the latch window (ck) opens |
| 113.7 | the 5-stage flop (q1) clears |
| 114.1 | n1 falls |
| 115.1 to 115.2 | the window closes, and the latch output (a) falls with it |
| 115.5 to 119.5 | enb1 rises only to 0.77 V while en1 stays high, so the gate is half on and n1 creeps up from 0.1 to 1.04 V |
| 119.6 | enb1 is back at 0 and the gate is fully on |
| 119.8 | clk_int rises |
| 120.3 | n1 falls, and the gate turns off at 121.3 ns |

At this crossing the window lags n1 by about 1 ns (it is high from 113.3 to 115.1 ns against
112.2 to 114.1 ns for n1), and q1 clears 1.5 ns after n1 rises. The latch therefore takes the
cleared state at the very end of the window, 1.1 ns into the low half of n1, where the hold is
meant to keep the gate fully on. The hold pulls enb1 up through XHP1 and XHP3, and the gate of
XHP3 is n1, so as n1 creeps up through the half-open gate that pull-up turns itself off. Once n1
is high, XHN2 and XHN3 pull enb1 back to 0 and the cycle completes. clk_int then has a low half
of 4.54 ns followed by a high half of 1.47 ns (35.5 % of the band's 4.14 ns).

At ss_hot the same change gives 41.55 % (run cross3_base_ss_hot). The earlier long runs
(cross2_ss_cold_long), whose sel went to 000 about 11 ns after the band's first edge, gave at least
39.06 % in these two changes. Whether the path depends on how long the band has run before the
stop was not checked. The cell was not changed for this.

## Fine step at ss and -40 C

At -40 C the threshold of the slices' pfets (pfet_01v8, 2 / 0.15 um) is higher than at 125 C, so
they turn off at a lower vg. Above about code 192 the floors alone then carry the header
current, and each band's span is covered within codes 64 to 192 rather than over the whole
code range. The local step peaks in the middle of that range, which is where the 500 and 550 MHz
lock points (codes 157 and 141, 3-stage band) and the 400 MHz lock point (code 103, 5-stage
band) fall.

Steps a code between sweep codes (ring runs cross3_ss_cold_long and cross3_base_ss_hot,
schematic):

| Codes | 3 stages, ss -40 C | 3 stages, ss_hot | 5 stages, ss -40 C | 5 stages, ss_hot |
|---|---|---|---|---|
| 64 to 96 | 0.383 % | 0.307 % | 0.479 % | 0.141 % |
| 96 to 128 | 0.577 % | 0.227 % | 0.602 % | 0.237 % |
| 128 to 160 | 0.603 % | 0.305 % | 0.625 % | 0.353 % |
| 160 to 192 | 0.366 % | 0.402 % | 0.397 % | 0.408 % |
| 192 to 224 | 0.065 % | 0.412 % | 0.076 % | 0.414 % |
| 224 to 255 | under 0.01 % | 0.31 to 0.37 % | under 0.01 % | 0.32 to 0.38 % |

The ring figures' local gain in the 3-stage band between codes 128 and 160 is 0.065 counts per
reference cycle a code at ss and -40 C against 0.048 at ss_hot, although the ring runs about
30 % slower there. Single-point hand runs of the 3-stage band with ammeters in the header (decks
build/hand/probe/ssc_b3_c* and ssh_b3_c*, vg at the DAC's levels, schematic) show the
slices' pfets dropping out:

| Code | ss, -40 C | Pfets' share of the header current | ss_hot | Pfets' share |
|---|---|---|---|---|
| 128 | 596.1 MHz | 45 % | 832.8 MHz | 69 % |
| 160 | 491.9 MHz | 21 % | 755.5 MHz | 62 % |
| 192 | 437.6 MHz | 4 % | 664.5 MHz | 48 % |
| 224 | 428.6 MHz | 0 % | 582.7 MHz | 31 % |

So the cause is the temperature drift of the slice pfets' threshold against a vg range that
does not move with it. The fine step holds at the three sign-off corners, and no change was
tried for this crossing.

## 5-to-3 overlap at ff, 125 C and 1.71 V

The 3-stage band's slow end (802.0 MHz at code 255) sits just under the 5-stage band's top
(832.4 MHz at code 0). Single-point hand runs with ammeters in the header (decks
build/hand/probe/ffh_b3_c255 and ffh_b5_c0, schematic) show what sets each end:

| | 3 stages, code 255 | 5 stages, code 0 |
|---|---|---|
| Frequency | 806.9 MHz | 833.1 MHz |
| vring | 1.12 V | 1.27 V |
| Floors (res_high_po, 32 kOhm) | 78.2 uA, four slices | 28.3 uA, slices A and B |
| Slice pfets | 30.2 uA, four slices | 106.0 uA, slices A and B |
| Boost | 0.9 uA | off |

- The 5-stage band's top is set by slices A and B with their pfets fully on, so by the
  5.9 kOhm source resistors and the two floors. The boost is off in this band.
- The 3-stage band's slow end is set mainly by the four floors, whose current is
  (vdd - vring) / R and is high with low R. At code 255 (vg = 1.10 V) the four standard-Vt pfets
  are not off at 125 C and still carry 28 % of the current, 7.2 uA each. In the same runs at
  code 255 they carry 15 % at ss_hot and 3 % at ff_cold (decks build/hand/probe/ssh_b3_c255 and
  ffc_b3_c255_i), where the overlap is 13.96 % and 25.8 %.
- The boost's gate sits at 1.44 V and the boost passes under 1 uA, so it plays no part at this
  end.

To reach 10 % the slow end must fall to 756.8 MHz, 5.6 % lower, or the top must rise by the
same share. Raising the top would need more current from slices A and B at code 0, which
changes the 5-stage band's steps (0.461 % at ff_cold against the 0.5 % row). We tried three
changes at the slow end instead, each on a copy of the cell (build/hand/cells), with only
slices C and D changed through a second slice subcircuit. Each was run at this crossing and with
the ring bench at tt, ss_hot and ff_cold (`signoff sim signoff/aclk.toml ring --corner C`,
runs cross3_aN_ff_hot, cross3_aN_tt, cross3_aN_ss_hot and cross3_aN_ff_cold in
build/signoff, schematic). Today's cell gave the runs cross3_ff_hot, cross3_base_tt,
cross3_base_ss_hot and cross3_base_ff_cold.

| Attempt | Change in slices C and D | overlap_53 at the crossing | Result |
|---|---|---|---|
| 1 | pfet_01v8_hvt 2 / 0.15 um | 9.68 % | every ring row holds, overlap short |
| 2 | pfet_01v8_hvt 2 / 0.15 um, floors 40 kOhm (l = 58.1 um) | 14.26 % | band_change_pulse 39.72 % at ff_cold |
| 3 | pfet_01v8_hvt 2 / 0.3 um | 11.31 % | every ring row holds, overlap met |

Ring figures of each run (frequencies in MHz):

| Run | f_lo_3 | f_hi_3 | overlap_53 | change_min_pulse | step_max | f_min, f_max, overlap_75 |
|---|---|---|---|---|---|---|
| cross3_ff_hot | 802.0 | 1945.7 | 3.80 | 39.81 | 0.358 | 301.0, 1945.7, 19.56 |
| cross3_a1_ff_hot | 759.0 | 1945.6 | 9.68 | 39.80 | 0.358 | 301.0, 1945.6, 19.53 |
| cross3_a2_ff_hot | 728.6 | 1945.6 | 14.26 | 39.80 | 0.358 | 301.0, 1945.6, 19.56 |
| cross3_a3_ff_hot | 747.9 | 1945.5 | 11.31 | 39.81 | 0.358 | 301.0, 1945.5, 19.54 |
| cross3_base_tt | 616.3 | 1429.6 | 23.48 | 43.10 | 0.456 | 217.4, 1429.6, 41.48 |
| cross3_a1_tt | 608.0 | 1425.7 | 25.16 | 42.91 | 0.456 | 217.3, 1425.7, 41.48 |
| cross3_a2_tt | 575.1 | 1421.5 | 32.32 | 42.55 | 0.482 | 217.3, 1421.5, 41.49 |
| cross3_a3_tt | 607.9 | 1408.6 | 25.20 | 42.94 | 0.456 | 217.3, 1408.6, 41.50 |
| cross3_base_ss_hot | 523.7 | 1355.6 | 13.96 | 41.55 | 0.412 | 192.3, 1355.6, 30.68 |
| cross3_a1_ss_hot | 506.9 | 1355.5 | 17.74 | 41.55 | 0.416 | 192.3, 1355.5, 30.69 |
| cross3_a2_ss_hot | 482.5 | 1355.3 | 23.70 | 41.55 | 0.445 | 192.3, 1355.3, 30.69 |
| cross3_a3_ss_hot | 504.7 | 1354.8 | 18.26 | 41.54 | 0.408 | 192.3, 1354.8, 30.70 |
| cross3_base_ff_cold | 777.2 | 1722.6 | 25.83 | 40.25 | 0.483 | 263.5, 1722.6, 45.09 |
| cross3_a1_ff_cold | 770.5 | 1712.3 | 26.92 | 40.15 | 0.483 | 263.5, 1712.3, 45.14 |
| cross3_a2_ff_cold | 728.0 | 1704.9 | 34.33 | 39.72 | 0.483 | 263.5, 1704.9, 45.19 |
| cross3_a3_ff_cold | 770.2 | 1687.1 | 26.99 | 40.15 | 0.483 | 263.5, 1687.1, 45.16 |

Every run restarted all 12 band changes. The crossing's narrowest pulse (39.8 %, stage 1 at
code 0 of the 3-stage band) did not move in any attempt.

- Attempt 1 targets the cause. The high-Vt pfets of C and D pass 1.5 uA each at code 255 at the
  crossing against 7.2 uA, and the slow end falls by 5.4 %. At ff_cold they were already nearly
  off at code 255, so that band end moved by only 0.9 %. The overlap stayed 0.32 % short.
- Attempt 2 also lengthened the floors of C and D. The slow end fell by 9 % at the crossing and
  by 6 % at ff_cold, and there the first high pulse of clk_int after a start into the 3-stage
  band at code 255 fell from 40.25 to 39.72 %. That pulse narrows with the band's current at
  code 255 (single-point runs of the first cycle at ff_cold, 40.42 % with today's cell and
  39.86 % with attempt 2, decks build/hand/probe/ffc_base and ffc_a2).
  At ss_hot f_lo_3 fell under 0.9 of 550 MHz, so that lock point moved into the 3-stage band.
- Attempt 3 keeps the floors and lengthens the high-Vt pfets of C and D to 0.3 um, which cuts
  their current at code 255 to 0.04 uA each at the crossing (single-point run
  build/hand/probe/ffh_b3_c255_a3, 751.6 MHz against 806.9 MHz). It meets every ring row at the
  three corners and 11.31 % at the crossing. Its side effects are in the next list.

Before attempt 3 we screened candidates with single-point runs of the 3-stage band at code 255
(decks build/hand/probe/ffh_* at the crossing and ffc_* at ff_cold, schematic). These run about
0.6 % faster than the bench's figure (806.9 against 802.0 MHz with today's cell), and the first
high pulse of clk_int comes out about 0.15 % wider than the bench's.

| Candidate in slices C and D | Code 255 at the crossing | First high pulse at ff_cold |
|---|---|---|
| today's cell | 806.9 MHz | 40.42 % |
| high-Vt 2 / 0.15 um, floors 34 kOhm | 754.3 MHz | 40.20 % |
| high-Vt 2 / 0.15 um, floors 36 kOhm | 746.2 MHz | 40.08 % |
| high-Vt 1 / 0.15 um | 763.2 MHz | 40.33 % |
| high-Vt 2 / 0.3 um (attempt 3) | 751.6 MHz | 40.33 % |

Side effects of attempt 3 (same runs):

- The middle of the 3-stage band falls, because C and D now conduct less at mid codes. At
  code 128 it runs 881.3 MHz against 1007.0 at tt and 740.1 against 832.6 at ss_hot.
- The 3-stage lock codes move down. 800 MHz locks at code 152 against 183 at tt and at code 106
  against 141 at ss_hot, closer to the codes where the boost conducts. The boost's share at
  those codes, the droop at 800 MHz and the model's agreement were not run with this cell.
  ff_cold locks every target in the 5- and 7-stage bands, as before.
- The top of the 3-stage band falls by 1.5 % at tt (1408.6 MHz) and 2.1 % at ff_cold
  (1687.1 MHz), and stays at 1354.8 MHz at ss_hot, against the 1.33 GHz we keep for extraction.
- The narrowest band-change pulse at ff_cold falls from 40.25 to 40.15 %, which leaves 0.15 %
  of margin against the band_change_pulse row.

Attempt 3 was also run at the other crossings (the long runs at ss and -40 C, and the two
passives headers through `bench/ring.sh`, all in build/hand, schematic). Today's cell and
attempt 3 gave:

| Crossing | f_lo_3 | f_max | overlap_53 | change_min_pulse | step_max |
|---|---|---|---|---|---|
| ss, -40 C, long runs (cross3_ss_cold_long, cross3_a3_ss_cold_long) | 427.6, 427.6 | 881.1, 841.6 | 29.27, 29.29 | 35.46, 35.44 | 0.603, 0.602 |
| ff, high R and C (cross3_base_ff_passive_high, cross3_a3_ff_passive_high) | 696.6, 659.1 | 2080.7, 2079.3 | 18.81, 25.58 | 42.33, 42.34 | 0.423, 0.423 |
| ss, low R and C (cross3_base_ss_passive_low, cross3_a3_ss_passive_low) | 582.0, 571.8 | 1358.0, 1356.9 | 10.84, 12.81 | 41.54, 41.53 | 0.404, 0.404 |

Every one of these runs restarted all 12 changes. At ss and -40 C attempt 3 lowers the top of
the 3-stage band by 4.5 %, and 800 MHz then locks at code 21 against 67. The two misses there
(the 35.4 % stop pulse and the 0.602 % step at 400 MHz in the 5-stage band) do not move, because
the pulse comes from the enables and slices C and D are off in the 5-stage band. In the 3-stage
band the steps at 500 and 550 MHz fall to 0.393 and 0.517 %.

The cell in cells/ was not changed for these runs. Attempt 3 is a change to the header, so it needs the whole
sign-off (the model and logic benches take the rings' lock codes from named runs) before it can
be taken.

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

## Attempt 3 in the closed loop

Attempt 3 was taken into cells/dco.spice as a second slice subcircuit (dco_slice_cd) for Xhc and
Xhd, commit 61c0d6e. The ring, loop, droop and model benches were then run
at tt, ss_hot and ff_cold with `signoff sim signoff/aclk.toml BENCH --corner C`, runs
dco3_BENCH_C in build/signoff of three checkouts of that commit (schematic, model rows from the
model fitted to the bench's own block runs). The figures before are those of the clean-clone
CI run of 6e27024, which has today's cell. An earlier clean-clone CI run with the same inputs
printed the same figures in all four benches, CPU times aside, so these benches show no
run-to-run noise and every difference below comes from the change.

| Row | Limit | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|
| range_low | at most 400 MHz | 217.4 | 217.3 | 192.3 | 192.3 | 263.5 | 263.5 |
| range_high | at least 800 MHz | 1429.6 | 1408.6 | 1355.6 | 1354.8 | 1722.6 | 1687.1 |
| overlap_7_5 | at least 10 % | 41.48 | 41.50 | 30.68 | 30.70 | 45.09 | 45.16 |
| overlap_5_3 | at least 10 % | 23.48 | 25.20 | 13.96 | 18.26 | 25.83 | 26.99 |
| band_change_restart | at least 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| band_change_pulse | at least 40 % | 43.10 | 42.94 | 41.55 | 41.54 | 40.25 | 40.15 |
| fine_step | at most 0.5 % | 0.456 | 0.456 | 0.412 | 0.408 | 0.483 | 0.483 |
| loop_preset_offset | 1.0 to 1.5 % | 1.067 | 1.312 | 1.150 | 1.276 | 1.136 | 1.030 |
| lock_cycles | at most 40 | 22 | 24 | 24 | 24 | 23 | 23 |
| lock_ferr | at most 0.5 % | 0.227 | 0.0407 | 0.0745 | 0.0772 | 0.0281 | 0.0250 |
| loop_narrow_held | at least 16 | 24 | 22 | 22 | 22 | 23 | 23 |
| model_agreement | at most 20 % | 4.986 | 6.820 | 1.976 | 3.505 | 4.067 | 4.246 |
| power | at most 2 mW | 0.933 | 0.940 | tt only | | | |
| droop_drop, droop_drop_high | 2.5 to 12 % | 11.13 | 10.07 | 9.099 | 9.381 | 8.706 | 8.732 |
| droop_short | at most 1 % | 0.340 | 0.433 | 0.139 | 0.176 | 0.705 | 0.620 |
| cold_lock | at most 10 us | 6.665 | 6.665 | 5.925 | 6.025 | 6.405 | 6.405 |
| relock | at most 1.5 us | 1.000 | 1.240 | 2.260 | 2.220 | 1.080 | 1.080 |
| bandwidth_narrow | 0.3 to 0.7 MHz | 0.492 | 0.493 | 0.524 | 0.524 | 0.486 | 0.484 |
| bandwidth_wide | at most 5 MHz | 2.563 | 2.550 | 2.492 | 2.925 | 2.997 | 2.995 |
| ferr_mean | at most 0.05 % | 0.0175 | 0.0168 | 0.0143 | 0.0133 | 0.0190 | 0.0193 |
| model_gain_chord | at most 10 % | 4.100 | 3.932 | 3.751 | 3.684 | 2.843 | 1.503 |
| locked_short_cycle | at most 0.5 % | 0.538 | 0.542 | 0.717 | 0.715 | 0.658 | 0.658 |
| droop_release_short | at most 1 % | 1.639 | 1.640 | 1.748 | 1.717 | 1.099 | 1.472 |
| frequency_drop_short | at most 1 % | 1.244 | 1.247 | 1.631 | 1.632 | 0.989 | 0.990 |
| reference_gap_short | at most 1 % | 0.512 | 0.515 | 1.460 | 0.790 | 1.445 | 1.446 |
| early_droop_short | at most 1 % | 1.641 | 1.645 | 1.549 | 1.147 | 1.087 | 1.089 |

The jitter row printed no figure in any run, before or after, because the estimate is not built
yet.

Every row that passes today still passes at all three corners, and no row misses at a corner
where it was met before. What moved:

- The 3-stage band, as in the ring-bench runs of attempt 3 above. The ring figures of
  dco3_ring_tt, dco3_ring_ss_hot and dco3_ring_ff_cold equal those of cross3_a3_tt,
  cross3_a3_ss_hot and cross3_a3_ff_cold to the digits quoted there. Bands 5 and 7 move by less
  than 0.05 %.
- The 3-stage lock codes. The loop run presets code 155 against 185 at tt and 109 against 146
  at ss_hot, and the droop run locks at 152 against 183 and at 105 against 142. ff_cold locks
  800 MHz in the 5-stage band, as before.
- The loop at tt. The preset offset rises from 1.07 to 1.31 % and K falls from 0.071 to 0.061
  counts per LSB. Lock takes 24 cycles against 22, the narrow gear holds 22 cycles against 24,
  and the model agreement falls from 4.99 to 6.82 %. At ss_hot K rises from 0.049 to 0.055 and
  the agreement falls from 1.98 to 3.50 %.
- The droop at tt. The drop falls from 11.13 to 10.07 % and the shortest cycle grows from 0.34
  to 0.43 %. The kit inverters' stretch printed beside it rises from 7.30 to 8.21 %.
- The model. Relock at tt takes 1.24 us against 1.00 (limit 1.5 us), the wide gear's bandwidth
  at ss_hot rises from 2.49 to 2.92 MHz and the gain chord's error at ff_cold falls from 2.84 to
  1.50 %.
- Misses that stay misses. reference_gap_short at ss_hot falls from 1.46 % (1 of 27 cases) to
  0.790 % (none), so that corner now meets it. early_droop_short at ss_hot falls from 1.55 to
  1.15 %. droop_release_short at ff_cold rises from 1.10 to 1.47 %. At ff_cold every lock
  point is in bands 5 and 7, so the change reaches that case only through the model's tables
  and fit at that corner. The path was not traced.

The crossing at ff, 125 C and 1.71 V was run again with the committed cell (run dco3_ring_ff_hot,
`--corner ff_cold --at temp=125 --at vdd=1.71`). It gave overlap_53 of 11.31 % and the same
figures as cross3_a3_ff_hot, with the narrowest pulse still 39.81 %. The bench at ss and -40 C
(run dco3_ring_ss_cold) again restarted 6 of 12 changes and gave no f_min, fine step or
narrowest pulse, as cross3_ss_cold did. The long runs there were not repeated.

The logic bench's rings were typed in again from the three ring runs. The logic bench gave 136
checks and one miss, refloss_n8.typical.shortest_50 (0.9838 of the locked mean against 0.99).
Rings typed in from the CI run of 6e27024 give the same miss with the same figure, so it comes
with today's cell rather than with the change (note on the logic bench, section Rings).
`make test` passed.

The cell was merged to main, and the clean-clone CI run of 9053cab confirmed these runs: its
ring, loop, droop and model benches printed the figures of the "after" columns above at every
corner, and its logic bench the same 136 checks and one miss.

Verdict. Attempt 3 meets the 5-to-3 overlap at the crossing and holds every ring, loop, droop
and model row that passes today at tt, ss_hot and ff_cold on the schematic. It is ready to
land with three caveats. The band_change_pulse margin at ff_cold falls to 0.15 %. The logic
bench's new rings bring the refloss_n8 miss, which the old rings hid and which needs a pending
row or a fix. The pending rows that quote the relock figure at tt, reference_gap_short and the
crossings must be updated. The other crossings (the long runs at ss and -40 C and the two
passives headers) were not run again with the committed cell, and no extracted layout was run.

## Extracted dco

Every aclk bench now simulates the extracted dco (the layout key of the dco in the aclk
sign-off configuration), with the bias, dac, outbuf and kit buffers on the schematic, and the
ring bench drives vg from the bias and dac cells. The crossings were run again on the dco as
drawn by layout/dco.py at commit 33ab1c3, with cells/dco.spice of the same commit. The enable
latch's window was being redrawn on branch s2/window at the same time, so these runs are of the
drawing at 33ab1c3 unless a column names another commit. All runs were made outside CI, and
their folders are under /tmp/runs, not in the tree. The same crossings on the drawing of
f0777bd, with the redrawn latch and the boost's source resistor, are in the last subsection.

We made the runs as follows:

- Slow and cold: `signoff sim signoff/aclk.toml ring --corner ss_hot --at temp=-40` (run
  crossings_ring_ss_cold). ss_hot already sets 1.71 V and high R and C.
- Fast and hot at low supply:
  `signoff sim signoff/aclk.toml ring --corner ff_cold --at temp=125 --at vdd=1.71` (run
  crossings_ring_ff_hot).
- Passives against transistors. `bench/ring.sh` was run by hand with SIGNOFF_DIR, SIGNOFF_VDD,
  SIGNOFF_HEADER and SIGNOFF_NETLIST set, on the sign-off's netlist of the two runs above (the
  same file in both, the dco as Magic extracted it) and a copy of the sign-off's `.spiceinit`
  through SPICE_USERINIT_DIR. The two headers were made from the sign-off's headers of those
  runs by changing the passive parameter and rescap files, `.temp` and vdd only: ff devices with
  high R and C at 1.8 V and 27 C (run crossings_ff_passive_high), and ss devices with low R and
  C at 1.71 V and 125 C (run crossings_ss_passive_low). The extracted wiring capacitance is made
  of plain capacitors, which no corner moves, so the passives' corner reaches the dco through
  its resistors only.
- Slow and cold with longer runs. A copy of `bench/ring.sh` (ring_long.sh in the run folder)
  has band runs of 250 ns plus 40 slow periods, against 4 ns plus 21 in the bench, and band
  changes timed for 0.55 of the bench's frequencies, which already carry the bench's stretch
  for the drawn ring, with 250 ns added before the stop and after the restart. Everything else
  is the bench. It ran with the sign-off's header and netlist of the slow and cold run. The deck
  it wrote was run as two ngspice processes, the 27 band runs in crossings_ss_cold_long and the
  12 changes in crossings_ss_cold_long_changes, and `build/bin/ring_figures` read both sets of
  files together (run crossings_ss_cold_long_merged). Two changes that were also run in a
  second cut of the deck gave identical files.

We added 250 ns rather than the 80 ns of the schematic's long runs because the extracted ring
starts far more slowly. A hand run of the 7-stage band at code 255 at ss and -40 C (the
bench's deck cut to that run and lengthened to 600 ns, enable nodes saved,
crossings_probe/probe.sp) shows a start of 182 ns:

| Time (ns) | Event |
|---|---|
| 0 | the ring is stopped at its operating point, vring at 0.89 V |
| 2 | q0 sets after the start pulse |
| 80 to 117 | enb0 falls from 0.89 V to 0 |
| 118 to about 180 | en0 rises slowly to 1.07 V |
| 182.1 | first clk_int edge |

The band then runs at 10.58 ns (94.5 MHz) with vring between 1.08 and 1.14 V. The enable
gates run from vring, which is only 0.89 V while the ring is stopped at this code. On the
schematic the first edge came 51 ns after the start pulse.

### Results on the drawing of 33ab1c3

Extracted dco with the other blocks on the schematic. Frequencies are in MHz.

| Figure | ss, -40 C (bench) | ss, -40 C, long runs | ff, 125 C, 1.71 V | ff, high R and C | ss, low R and C | Limit |
|---|---|---|---|---|---|---|
| Run | crossings_ring_ss_cold | crossings_ss_cold_long_merged | crossings_ring_ff_hot | crossings_ff_passive_high | crossings_ss_passive_low | |
| f_lo_7 / f_hi_7 | not given / 247.9 | 94.5 / 248.0 | 212.0 / 412.4 | 167.5 / 381.0 | 154.5 / 324.0 | |
| f_lo_5 / f_hi_5 | 169.3 / 396.2 | 170.6 / 396.3 | 348.4 / 621.5 | 285.1 / 599.6 | 254.7 / 481.6 | |
| f_lo_3 / f_hi_3 | 320.2 / 630.9 | 320.3 / 631.2 | 559.3 / 1517.8 | 484.6 / 1598.8 | 427.8 / 1058.1 | |
| f_min_mhz | not given | 94.5 | 212.0 | 167.5 | 154.5 | at most 400 |
| f_max_mhz | 630.9 | 631.2 | 1517.8 | 1598.8 | 1058.1 | at least 800 |
| overlap_75_pct | 46.44 | 45.32 | 18.36 | 33.62 | 27.21 | at least 10 |
| overlap_53_pct | 23.76 | 23.73 | 11.11 | 23.72 | 12.59 | at least 10 |
| change_restarts | 0 | 2 | 10 | 10 | 8 | 12 |
| change_min_pulse_pct | not given | not given | not given | not given | not given | at least 40 |
| step_max_pct | not given | not given | 0.607 | 0.424 | 0.524 | at most 0.5 |

No crossing gives change_min_pulse_pct, because ring_figures gives it only when every change
was judged. The narrowest pulse of the changes that were judged is 38.60 % (ss, -40 C, long
runs), 17.04 % (ff, 125 C, 1.71 V), 32.65 % (ff, high R and C) and 43.85 % (ss, low R and C),
read from the same logs.

### Misses on the drawing of 33ab1c3

- Top of the range at ss and -40 C. f_max is 631.2 MHz against 800 MHz. The cause is in the
  failure note on the top of the 3-stage band at ss and -40 C, which gives 841.6 MHz on the
  schematic.
- Band changes at every crossing. No change out of the 3-stage band stops the ring at code 0 at
  any crossing: after sel falls the ring runs on, at the old period or a longer one, into the
  new band. At code 255 the same happens at ss and -40 C and with low R and C. At ff, 125 C
  and 1.71 V and with high R and C the ring runs on for 14 to 38 ns there before a pause of 7
  to 14 ns, which the figures take as the stop. This is the open stop of the failure note on
  band changes on the extracted dco.
- Band changes at ss and -40 C out of the 5-stage and 7-stage bands. The bench's wait after
  sel falls is 6 ns plus five old periods, 30 to 78 ns for these bands in the long runs, and
  the stop often came later than that:

  | Change | Old period | Last clk_int edge after sel fell | Start pulse after sel fell | Result |
  |---|---|---|---|---|
  | 7 to 5 and 7 to 3, code 0 | 4.03 ns | 16.2 ns | 41.2 ns | restarted |
  | 5 to 7 and 5 to 3, code 0 | 2.52 ns | 37.9 and 39.2 ns | 30.6 ns | stayed stopped |
  | 7 to 5, code 255 | 10.58 ns | 99.5 ns | 79.2 ns | stayed stopped |
  | 7 to 3, code 255 | 10.58 ns | no stop | 79.2 ns | ran into the 3-stage band |
  | 5 to 7 and 5 to 3, code 255 | 5.86 ns | 82.9 and 69.6 ns | 53.4 ns | stayed stopped |

  Where the stop came after the start pulse, the ring stayed stopped to the end of the run.
  Whether these changes restart with a longer wait was not run.
- Narrowest pulse, among the judged changes. At ss and -40 C, 38.60 % is the last high pulse of
  clk_int before the stop out of the 7-stage band at code 0 (both changes, at 297.1 ns). At
  ff, 125 C and 1.71 V, 17.04 % is a partial rise of n1 to about 0.50 V, the middle of its
  swing, about 2 ns after its last fall out of the 5-stage band at code 255, in the change to
  7 stages. With high R and C, 32.65 % is the first high pulse of clk_int in the 7-stage band
  after the pause of the change from 3 stages at code 255.
- Fine step. 0.607 % at ff, 125 C and 1.71 V (3-stage band at the 700, 750 and 800 MHz lock
  points) and 0.524 % with low R and C (800 MHz, 3-stage band) against our 0.5 %. On the
  schematic with the cell of 61c0d6e the first was 0.358 % (run dco3_ring_ff_hot). This was not
  traced.

Not measured:

- At ss and -40 C with the bench's own run lengths, 16 of the 27 sweep points (every 7-stage
  point from code 64, the 5-stage points from code 128 to 240 and the 3-stage points from code
  128 to 192) gave 0 to 9 rising edges in the second half of their runs against the 10 needed,
  so f_lo_7, f_min and the fine step were not given, and no change restarted. The long runs
  give f_min.
- The fine step at ss and -40 C in both forms. The 650 to 800 MHz lock points lie above
  f_max, so step_max_pct is not given. Of the five lock points that the bands reach (400 to
  600 MHz, all in the 3-stage band) the largest step is 0.521 % at 400 and 450 MHz (long runs).

### Drawing of f0777bd

Since the drawing of 33ab1c3 the enable latch is written on ck alone, the select flops drive the
dco through buffers, and the stop NOR and the level shifters take copies of the enables (commit
b8e7bb8). The boost also has its source resistor XRB, a res_high_po of 4 by 4 um to node bsrc
(commit 131afed). The ring bench changed too. Each step is 1/45 of the period that the run
before it measured, a band run ends after 21 periods at 0.65 of the code before where that is
shorter, and a band change keeps 16 periods of the new band after the restart. The crossings were
run again on the cells and drawing of commit f0777bd, with the method above:

- Slow and cold, `--corner ss_hot --at temp=-40` (run x5_ring_ss_cold).
- Fast and hot at low supply, `--corner ff_cold --at temp=125 --at vdd=1.71` (run
  x5_ring_ff_hot).
- Passives against transistors, `bench/ring.sh` by hand with headers made from the headers of
  those two runs (runs x5_ff_passive_high and x5_ss_passive_low). The two runs had the same
  netlist.
- Slow and cold with longer runs, a copy of today's bench (ring_long.sh in run
  x5_ss_cold_long). Both of the bench's band-run lengths become 250 ns plus 40 periods rather
  than 4 ns plus 21. The changes are timed for 0.55 of the bench's frequencies of the old band,
  with 250 ns added before the stop and after the restart, and the length after the restart
  still comes from the new band's measured period. The copy also prints each band run's period.
  Its deck was run as five ngspice processes, one for each band and one for the changes at each
  code, and the two change decks were given the band runs' periods from those logs. ring_figures
  then read the whole folder.

Extracted dco with the other blocks on the schematic. Frequencies are in MHz.

| Figure | ss, -40 C, long runs | ff, 125 C, 1.71 V | ff, high R and C | ss, low R and C | Limit |
|---|---|---|---|---|---|
| Run | x5_ss_cold_long | x5_ring_ff_hot | x5_ff_passive_high | x5_ss_passive_low | |
| f_lo_7 / f_hi_7 | 98.0 / 254.4 | 218.8 / 420.2 | 174.5 / 391.3 | 159.8 / 330.1 | |
| f_lo_5 / f_hi_5 | 170.5 / 397.5 | 356.7 / 625.2 | 293.7 / 607.3 | 260.4 / 484.0 | |
| f_lo_3 / f_hi_3 | 306.3 / 611.6 | 559.9 / 1323.6 | 481.1 / 1262.7 | 425.3 / 932.8 | |
| f_min_mhz | 98.0 | 218.8 | 174.5 | 159.8 | at most 400 |
| f_max_mhz | 611.6 | 1323.6 | 1262.7 | 932.8 | at least 800 |
| overlap_75_pct | 49.24 | 17.80 | 33.21 | 26.78 | at least 10 |
| overlap_53_pct | 29.74 | 11.66 | 26.23 | 13.81 | at least 10 |
| change_restarts | 10 | 12 | 12 | 12 | 12 |
| change_min_pulse_pct | not given | 42.08 | 40.33 | 43.97 | at least 40 |
| step_max_pct | not given | 0.528 | 0.408 | 0.380 | at most 0.5 |

The bench itself at ss and -40 C (run x5_ring_ss_cold) gave no figure. The 7-stage band at code
128 gave its first clk_out edge at 89.5 ns of a 96.4 ns run, so the measure of its period
failed, and ngspice's error voided the rest of the deck, as the bench intends. The sign-off
printed every ring row as not measured there.

Against the drawing of 33ab1c3:

- Band changes. 12 of 12 restart at fast and hot and with either passives header, against 10,
  10 and 8, and 10 of 12 in the long runs at slow and cold, against 2.
- Narrowest pulse. It is now given at three crossings. At ff, 125 C and 1.71 V the partial rise
  of n1 (17.04 %) is gone, and 42.08 % is the low half of stage 1 in the last cycles of the
  3-stage band at code 0, just after sel falls (10.3 ns, change to 7 stages). With high R and
  C, 40.33 % is the last high pulse of clk_int before the stop out of the 7-stage band at code
  255 (changes to 3 and 5 stages, at 47.3 ns).
- Fine step. It falls from 0.524 to 0.380 % with low R and C, and from 0.607 to 0.528 % at ff,
  125 C and 1.71 V.
- The top of the 3-stage band falls at every crossing, by 3.1 % at slow and cold, 12.8 % at fast
  and hot, 21.0 % with high R and C and 11.8 % with low R and C. The slow ends of the 7- and
  5-stage bands rise by up to 4.2 %, and every overlap of the 5- and 3-stage bands grows.

Single runs of the 3-stage band at code 0, cut from the decks of the runs above to 150 ns, with
the extracted netlist as it is and with XRB replaced by 1 mOhm (run x5_probe_top), separate XRB
from the rest:

| Crossing | With XRB | XRB shorted | Boost gate | Drop across XRB |
|---|---|---|---|---|
| ss, -40 C | 611.5 MHz | 611.5 MHz | 1.04 V | none |
| ff, 125 C, 1.71 V | 1323.6 MHz | 1475.2 MHz | 0.66 V | 0.10 V |
| ff, high R and C | 1263.1 MHz | 1559.8 MHz | 0.82 V | 0.09 V |

Without XRB the two fast tops are 2.8 and 2.4 % under those of the drawing of 33ab1c3, close to
the 2 to 3 % that the window NAND's doubled s1 devices cost at the corners (failure note on band
changes on the extracted dco).

### Misses on the drawing of f0777bd

- Top of the range at ss and -40 C. f_max is 611.6 MHz against 800 MHz, as before (631.2 MHz).
  XRB plays no part in it. The boost's gate sits at 1.04 V, only 0.67 V under vdd, so the
  high-Vt boost stays off. No current flows in XRB, and the top is the same with XRB shorted.
  As on the schematic, the boost stays off in the cold (failure note on the top of the 3-stage
  band at ss and -40 C). The 3.1 % lost since the drawing of 33ab1c3 matches the window's cost
  at the corners, but it was not separated at this crossing.
- Band changes at ss and -40 C from 3 to 5 and from 3 to 7 stages at code 255. Both stop and
  then run in the new band at its period (34 and 22 clk_int edges after the restart), but the
  stop has a 13.1 ns cycle, 4 periods of the band, which ring_figures takes as the stop, so the
  real stop after it reads as a second stop. It is traced below.
- Fine step at ff, 125 C and 1.71 V. 0.528 % at the 700, 750 and 800 MHz lock points (3-stage
  band, codes 163 to 189, between sweep codes 160 and 192) against our 0.5 %. The step a code is
  0.483, 0.564, 0.528 and 0.388 % over codes 96 to 128, 128 to 160, 160 to 192 and 192 to 224.
  The same band at codes 160 and 192 with XRB shorted (run x5_probe_step, extracted dco) runs at
  835.4 and 691.5 MHz against 814.4 and 688.2 MHz, a step of 0.592 %. XRB therefore lowers the
  step here. It takes 2.6 % off at code 160 and 0.5 % at code 192, so the boost still conducts
  at code 160 and is nearly off at code 192, and its turn-off lies across these lock points. A
  run without the boost was not made.

Not given, or given only in part:

- The narrowest pulse at ss and -40 C, because two changes were not judged in full. Among the
  ten judged changes it is 40.11 %, the last high pulse of clk_int before the stop out of the
  7-stage band at code 0 (changes to 3 and 5 stages, at 291.4 ns), where the drawing of 33ab1c3
  gave 38.60 %.
- The fine step at ss and -40 C, because the 650 to 800 MHz lock points lie above f_max. Of the
  lock points that the bands reach (400 to 600 MHz, all in the 3-stage band) the largest step is
  0.527 % at 400 MHz (code 117), against 0.521 % before. 450 and 500 MHz give 0.499 %.
- In the long runs every band is flat above code 224 at ss and -40 C, because the slices' pfets
  are off there. The 3-stage band runs at 306.3 MHz at codes 240 and 255, 0.006 % faster at 255,
  so ring_figures counts one monotonicity error. No row is set on it.

Starting a band from the stop is slow at this crossing. Among the changes at code 255 the first
clk_int edge came 150 to 220 ns after the start pulse in the 5- and 7-stage bands (5 to 7 stages
221 ns, 3 to 7 stages 192 ns, 7 to 5 stages 158 ns, 3 to 5 stages 151 ns), against 26 and 29 ns
into the 3-stage band. After the first start pulse, at 0.6 ns from reset, the 7- and 5-stage
bands at code 255 gave their first edges at 189.0 and 152.7 ns. The bench allows 3 ns plus 16
periods after the start pulse, so only the long runs judge the changes here.

#### Stop out of the 3-stage band at code 255, ss and -40 C

A hand run of the change from 3 to 5 stages at code 255, cut from the long runs' deck with the
enable nodes saved (run x5_probe_stop35, extracted dco), gave the same clk_int edges as the long
run. The band runs at 3.26 ns with vring near 1.2 V. Times are taken at the middle of each swing.

| Time (ns) | Event |
|---|---|
| 275.6 | sel falls |
| 276.9 | clk_int rises, and q2 clears by 278 ns and q2_drive by 279 ns |
| 277 and 281 | ck opens to 0.87 and 0.97 V, but the latch output (a) stays high |
| 279 to 285 | the header is down to two slices, vring falls from 1.22 to 1.12 V and the period stretches to 5.1 ns |
| 285.5 to 287 | ck opens again and a falls |
| 287 to 296 | enb2 rises only to 0.77 to 0.80 V while en2 stays at 1.1 to 1.2 V until 292 ns, so the gate is half on and n1 creeps up from 0 to 0.85 V |
| 298 | en2 is at 0 and the gate is off |
| 298.5 | clk_int rises, 13.1 ns after its last rise |
| 300 to 303 | stop rises, and vring falls to 0.8 to 0.97 V under the stop load |
| 300 to 355 | n1 stays between 0.47 and 0.58 V with s1 low, and clk_int stays high |
| 310.2 | the start pulse, and q1 sets by 315 ns |
| 340 to 365 | enb1 falls and en1 rises to 0.93 V, with vring at 0.95 V |
| 358 to 360 | n1 falls to 0, and clk_int falls at 367.8 ns |
| 368 to 455 | the 5-stage gate is on, but stop stays at 0.98 V and n1 stays low while vring sinks to 0.81 V |
| 455 to 461 | stop falls, n1 rises, and clk_int rises at 460.8 ns |

The latch took the cleared state only in the window at 285.5 ns, the second after q2_drive had
cleared, and the hold then left the gate half on for about 10 ns, as on the schematic's stop
out of the 5-stage band at this crossing. After the gate turned off, n1 stayed near the middle
of its swing for about 60 ns. The enable copies were not saved, so why stop lags en1 by about
90 ns is not shown, but the copies and the stop NOR run from vring, which the stop load holds at
0.81 to 0.97 V here. The circuit was not changed for this.

## Fast and hot at high supply

The three corners pair fast devices with -40 C, and the runs above took fast and hot only at
1.71 V. The ring configuration's rows overlap_7_5_ff_hot and overlap_5_3_ff_hot hold both
overlaps at ff, 125 C and 1.89 V with the passives of ff_cold (`--corner ff_cold --at temp=125`),
and the aclk configuration's rows cold_lock_ff_hot and cold_lock_ff_hot_low hold the cold start
at every N from 8 to 16 there and at 1.71 V. On the drawing before commit 299da16 the overlaps
there were 6.90 and 3.01 % and the cold start failed at N = 10 and 15 (clean-clone CI run of
f388e7e, failure note on the band overlaps at ff, 125 C and 1.89 V).

## Crossings on the drawing of 299da16

The crossings were run again on the drawing of commit 299da16, extracted dco with the other
blocks on the schematic, by hand outside CI:

- Fast and hot at high supply: the ring configuration's bench, `signoff sim signoff/ring.toml
  ring --corner ff_cold --at temp=125` (run ring_ffhot), and the coldstart bench with the same
  settings in the aclk configuration (run cs_ffhot).
- Fast and hot at low supply: the aclk ring bench, `--corner ff_cold --at temp=125 --at
  vdd=1.71` (run aring_ffhot_low), and the coldstart bench with the same settings (run
  cs_ffhot_low).
- Passives against transistors: `bench/ring.sh` by hand with headers made as in section
  Extracted dco, ff devices with high R and C at 1.8 V and 27 C (run x_ff_passive_high) and ss
  devices with low R and C at 1.71 V and 125 C (run x_ss_passive_low).
- Slow and cold: the top of the 3-stage band only, from one deck of that band at code 0 cut from
  the aclk ring bench's deck at ss_hot with `.temp -40`, run for 150 ns, with the frequency taken
  over rising edges 30 to 70 of clk_out (run sscold_top). The same deck with the drawing before
  299da16 gave 611.3 MHz. The bench and its long runs were not run again at this crossing.

The ring configuration's bench at 1.89 V gives the band ends alone, and the clean-clone CI run of
0e99135 gave the same overlaps and cold starts there and at 1.71 V. Frequencies are in MHz.

| Figure | ff, 125 C, 1.89 V | ff, 125 C, 1.71 V | ff, high R and C | ss, low R and C | Limit |
|---|---|---|---|---|---|
| f_lo_7 / f_hi_7 | 280.0 / 484.5 | 218.7 / 420.1 | 174.5 / 391.2 | 159.8 / 330.2 | |
| f_lo_5 / f_hi_5 | 431.0 / 732.8 | 347.5 / 632.5 | 299.1 / 617.7 | 265.9 / 489.3 | |
| f_lo_3 / f_hi_3 | 655.0 / 1544.6 | 523.4 / 1323.8 | 463.7 / 1266.3 | 405.8 / 933.0 | |
| overlap_75_pct | 12.41 | 20.89 | 30.79 | 24.15 | at least 10 |
| overlap_53_pct | 11.89 | 20.86 | 33.22 | 20.58 | at least 10 |
| change_restarts | not run | 12 | 12 | 12 | 12 |
| change_min_pulse_pct | not run | 42.04 | 42.29 | 43.87 | at least 40 |
| step_max_pct | not run | 0.664 | 0.478 | 0.424 | our own, at most 0.5 |

Cold starts of the model on the DAC and every 32nd code of each band at that crossing, lock flag
after reset release in us:

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| ff, 125 C, 1.89 V | 6.445 | 6.885 | 5.745 | 5.965 | 6.185 | 6.405 | 6.625 | 5.265 | 5.485 |
| ff, 125 C, 1.71 V | 5.745 | 5.965 | 6.185 | 6.405 | 5.485 | 5.705 | 5.705 | 5.705 | 5.925 |

The top of the 3-stage band at ss, -40 C and 1.71 V is 612.5 MHz, against 800 MHz, so that miss
stays (the boost stays off in the cold). The fine step at ff, 125 C and 1.71 V rose from 0.528 %
to 0.664 %, at the 800 MHz lock point, with 0.607 % at 650 to 750 MHz. Our own limit of 0.5 %
is missed there as before, and no requirement sets a fine step. Against the drawing of f0777bd
the overlaps with passives against transistors moved from 33.21 and 26.23 % (high R and C) and
26.78 and 13.81 % (low R and C), and their fine steps from 0.408 and 0.380 %.
