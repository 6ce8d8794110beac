# DCO crossings

The ring bench was run once at two crossings of the specification's ranges, outside CI, on the
schematic with the cells as landed (commit fd2ab04 on main):

- slow and cold: `signoff sim signoff/aclk.toml ring --corner ss_hot --at temp=-40`, ss devices,
  high R and C, 1.71 V, -40 C (run build/signoff/dco_ring_x_ss_cold, 9.4 minutes of CPU);
- fast and hot at low supply: `signoff sim signoff/aclk.toml ring --corner ff_cold --at temp=125
  --at vdd=1.71`, ff devices, low R and C (run build/signoff/dco_ring_x_ff_hot, 9.2 minutes).

The third crossing, tt devices with high and with low passives, was not run, because `--at`
sets vdd, temperature and parameters but not the passives' corner, and there was no time left
for a hand deck. The outbuf has no bench of its own and was covered only as the ring bench's load.

## Results

Frequencies in MHz, from the runs above.

| Figure | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C | Limit |
|---|---|---|---|
| f_hi_7 / f_lo_7 | 359.0 / not measured | 571.8 / 301.1 | |
| f_hi_5 / f_lo_5 | 552.7 / 243.1 | 834.6 / 480.7 | |
| f_hi_3 / f_lo_3 | 903.2 / 448.4 | 1308.9 / 807.3 | |
| f_min_mhz | not given | 301.1 | at most 400 |
| f_max_mhz | 903.2 | 1308.9 | at least 800 |
| overlap_75_pct | 47.7 | 18.9 | at least 10 |
| overlap_53_pct | 23.3 | 3.4 | at least 10 |
| change_restarts | 7 of 12 | 12 of 12 | 12 |
| change_min_pulse_pct | not given | 39.0 | at least 40 |
| step_max_pct | not given | 0.359 | at most 0.5 |

## Misses

- Fast and hot at low supply: the 5-stage and 3-stage bands overlap by only 3.4 %, below the
  specification's 10 %. The switched slices step the header 1 : 2 : 4, and at ff and 125 C the
  3-stage band's slow end (807 MHz) sits just below the 5-stage band's top (835 MHz). The
  800 MHz target is still reached, in the 5-stage band.
- Fast and hot at low supply: the narrowest pulse in a band change is 39.0 %, below 40 %.
- Slow and cold: most sweep points of the 7-stage band, and the slow halves of the other two,
  gave 6 to 9 rising edges in the second half of their runs against the 10 the ring figures
  need. The ring there runs up to about 45 % slower than the run lengths assume (they are sized
  for ss_hot), so f_min, the lock points and five of the band changes were not judged. This is a
  miss of the bench, and the ring's slow end at ss and -40 C is not known.
- Slow and cold: the change from 3 to 5 stages at code 255 did not stop ("no stop longer than
  3 old periods at clk_int"), the failure that the slice switching was changed to mend at
  ff_cold (see the note on slice switching). The enable logic on vring is short of headroom when
  both the ring's current and the temperature are low.

## Passives against transistors, after the top-speed rework

The ring bench (`bench/ring.sh`) was run by hand with kit headers that pair one device corner
with the other corner of the resistors and capacitors, on the cells as merged at the top-speed
rework (the boost header and the DAC's XCG and XCC), schematic. The headers and netlist are in
build/hand-cross, and the runs in build/hand-cross/run_ff_passive_high and run_ss_passive_low.

- ff devices with high R and C, 1.8 V, 27 C: f_min 246.0 MHz, f_max 2078.9 MHz, overlaps 33.8 %
  (7 to 5) and 18.8 % (5 to 3), largest step at the lock points 0.424 %, 12 of 12 band changes
  restarted. The narrowest pulse was 20.1 %, a runt high pulse at stage 1 in the stop out of the
  5-stage band at code 0 into 7 stages, against our 40 %. Every other change gave 42 % or more.
  The 3-stage band's top is above the counter's alias, where the DAC search's code floor keeps
  the loop.
- ss devices with low R and C: ngspice stopped in its BSIM4 parameter check (Pclm of a pfet not
  positive) at 1.8 V and 27 C, and again at 1.71 V and 125 C, before the first operating point.
  The header differs from the sign-off's ss_hot header only in the two passive parameter files
  and the two rescap files, and the ss_hot header passes the same check, so the kit's low
  passive corner changes a device parameter of the ss devices. This crossing has no figure.
