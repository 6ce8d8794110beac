# Band changes on the extracted dco

## What failed

Target: the ring bench's band_change_restart, 12 of 12 band changes that stop and restart in
the new band, at tt, ss_hot and ff_cold, now on the extracted dco. On the schematic with its
estimated wire loads all 12 restarted (clean-clone CI run of 9053cab).

Target for this round, on the extracted dco at tt, ss_hot and ff_cold: band_change_restart 12 of
12, band_change_pulse at least 40 %, and range_low, range_high, both overlaps and fine_step of
the aclk ring bench no worse than before (fine_step at most 0.5 %). Before the round, on the
drawing of 80df327 at 33ab1c3, the aclk ring bench at tt (run window_ring_tt) restarted 9 of
12 changes and printed no pulse. Neither change from 3 to 5 stages stopped the ring, the change
from 3 to 7 stages at code 0 stopped for 3.0 ns and gave one edge after it, and the change from
3 to 7 stages at code 255 ran on at a 3.4 ns period for 20 ns before it stopped, leaving a
33.0 % high pulse of clk_int. The same run gave 148.0 MHz, 1078.2 MHz, 41.3 %, 23.3 % and
0.430 % for the range, overlap and fine-step rows.

With the first complete drawing (commit b2c8cf9) the aclk ring bench at tt on the extracted dco
(`signoff sim signoff/aclk.toml ring --corner tt`, run aclk_ring_tt) gave 0 of 12: no change
stopped the ring. The range, overlap and fine-step rows of the same run were met.

## Cause

A hand run of the change from 7 to 5 stages at code 0 (the bench's deck cut to that change,
all nets saved, in the run's folder as dbg.sp) shows q0 clearing on the first clk_int edge
after sel fell, and en0 staying at vring. The enable latch never took the cleared state:

- The window net ck reached only 0.8 V of the 1.28 V ring supply, and cb hardly left vring. The
  window's NAND (0.84 um pfets) drives ck, and its inverter drives cb.
- In that drawing the window's nfet XMC4 and pfet XMC2, its inverter and the three enable
  latches sat in the control block, about 130 um from the window pair beside stage 1. Magic
  gave ck 37.3 fF, cb 15.9 fF and cn 30.0 fF of wiring, against 2, 2 and 1 fF estimated in the
  schematic.
- With the transmission gates' nfet held at ck minus a threshold and their pfet on for only a
  part of each window, the latch node rose to about 0.6 V in a window and fell back through the
  latch's feedback.

## Attempts

Each attempt changes the placement only. Wiring is Magic's at tt; changes are from the aclk ring
bench at tt on the extracted dco (run aclk_ring_tt of each drawing).

| Attempt | Drawing | ck | cb | Latch node | Restarts | Pulse |
|---|---|---|---|---|---|---|
| 1 | Window parts and latches in the control block (b2c8cf9) | 37.3 fF | 15.9 fF | not read | 0 of 12 | not printed |
| 2 | Stage 1 between the stages that follow it and the band gates, window parts and latches left of the stages (not committed) | 17.2 fF | 13.3 fF | 5.6 fF | 3 of 12 | not printed |
| 3 | As 2, with each latch's gates and inverter together and the inverters that feed them further left (06bd649) | 15.6 fF | 10.7 fF | 3.8 to 4.8 fF | 5 of 12 | not printed |
| 4 | As 3, with ck and cb on the tracks after n1 and s1 (80df327) | 13.4 fF | 10.1 fF | 5.2 to 5.6 fF | 4 of 12 | not printed |
| 5 | As 4, with a latch of two cross-coupled minimum inverters pulled low by nfet stacks on ck and the flop state, so cb and its inverter are gone (run window_a5b_tt) | 14.8 fF | none | 3.9 to 6.1 fF | 8 of 12 | not printed |
| 6 | As 5, with the select flop's output buffered and its slave fed back from ahead of the buffer (run window_a6_tt) | 14.8 fF | none | 3.8 to 6.1 fF | 8 of 12 | not printed |
| 7 | As 6, with the window NAND's s1 devices at 1.68 um, low-Vt ck devices in the latch, and the flop's state kept on q with the buffer on q0_drive to q2_drive (run window_a7b_tt) | 15.1 fF | none | 4.0 to 6.1 fF | 10 of 12 | not printed |
| 8 | As 7, with the stop NOR and the level shifters on copies of the enables taken from enb (run window_a8_tt) | 15.1 fF | none | 4.0 to 6.1 fF | 12 of 12 | 35.22 % |
| 9 | As 8, with the copies taken from en (run window_a9_tt, commit b8e7bb8) | 15.1 fF | none | 4.0 to 6.1 fF | 12 of 12 | 43.96 % |

In attempts 3 and 4 the changes out of the 7-stage and 5-stage bands stopped the ring. Of
those, five (attempt 3) and four (attempt 4) restarted, and the rest ended with 7 to 9 clk_int
edges after the restart and were marked as not restarted. The bench sizes those runs from the schematic's frequencies, and the extracted
ring at code 255 runs 7 to 8 % slower, so those runs end early. No change out of the 3-stage
band restarted. In attempt 4 three of them never stopped the ring (about 1.1 GHz at code 0),
and the change to 7 stages at code 255 stopped for 9.0 ns with 6 edges after.

A hand run on the extracted netlist of attempt 4 with the window's NAND devices on s1 and run
(XMC1, XMC3, XMC4) and its inverter at twice their widths (deck x2.sp in the run folder of
aclk_ring_tt, not in the tree) did not stop the ring either: at code 0 the changes from 3 to 5
and from 3 to 7 stages went straight from a 0.99 ns period to the new band's with no gap longer
than 3.6 ns. So the window's drive alone does not cover the load, and the latch's transmission
gates and inverter are in the path too.

### Attempts 5 to 9

These change the circuit as well as the drawing. Each is a hand run of the aclk ring bench cut
to codes 0 and 255 (the six band points that the change figures need, and all 12 changes),
made through a configuration outside the tree on the extracted dco at tt. Wiring is Magic's,
read from the run's netlist. Hand decks of single changes with the inner nets saved were made
from each run's deck.

- Attempt 5 removed cb. The four changes out of the 3-stage band still never stopped, and the
  hand deck of the change from 3 to 5 stages at code 0 showed that q2 never cleared. q2 runs
  from the flops at the left end to the band select and the boost at the right and carries
  93 fF drawn. The flop's slave was fed back from q, and q did not cross its threshold within a
  half period of clk_int at 1.1 GHz, so the feedback restored the old state in every cycle.
- In attempt 6 q2 cleared, but the latch was not written. ck rose for 0.5 ns and peaked near
  1.0 V against a vring of 1.3 V, and m came down only to 0.65 V in each window against the
  latch's pfet.
- The first run of attempt 7 (window_a7_tt, stopped early) had the buffer's output named q.
  The benches' initial condition on q then set only the buffer's output, every flop came up
  set, and two gates on at once held the ring still. The flop keeps its state on q again, and
  the buffered nets are q0_drive to q2_drive. In the run of attempt 7 both changes out of the
  3-stage band at code 0 stopped with n1 at about 0.57 V and s1 at 0.48 V, the keeper's own
  balance point, and clk_int rose 5.7 ns into the stop, which the bench read as a second stop.
  en2 had fallen across several cycles, because enb2 carried 27.4 fF drawn (it ran on to the
  stop NOR and the level shifters) and reached only 0.75 V in a low half of n1 before the
  hold's nfets pulled it back.
- Attempt 8 gave the stop NOR and the level shifters copies of the enables, which cut en2 and
  enb2 to 9.1 and 12.3 fF, and all 12 changes restarted. The copies were taken from enb, so the
  benches' initial condition on en no longer reached the stop NOR. The operating point came up
  with the 7-stage gate on before start, and the irregular first cycles of the runs out of the
  7-stage band left 35.22 % at code 255.
- Attempt 9 takes the copies from en. All 12 changes restarted at tt with a narrowest pulse of
  43.96 % (clk_int high, change from 3 to 7 stages at code 255). The top of the 3-stage band
  fell from 1078.2 to 1057.5 MHz, because the window NAND's s1 devices doubled.

## Status

Fixed in commit b8e7bb8 by the circuit of attempt 9, in the one row of devices of 80df327. The
aclk ring bench on the extracted dco (runs window_a9_ring_tt, window_a9_ring_ss_hot and
window_a9_ring_ff_cold, with 15 cycles after each restart) gave:

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| band_change_restart | 12 of 12 | 12 of 12 | 12 of 12 |
| band_change_pulse | 43.96 % | 43.58 % | 40.91 % |
| range_low | 154.1 MHz | 139.3 MHz | 184.9 MHz |
| range_high | 1057.5 MHz | 1028.5 MHz | 1243.5 MHz |
| overlap_7_5, overlap_5_3 | 40.8 %, 26.1 % | 29.3 %, 19.5 % | 45.2 %, 27.1 % |
| fine_step | 0.443 % | 0.557 % | 0.472 % |

The range and overlap rows stay met, and fine_step stays missed at ss_hot as before (0.575 %).
The top of the 3-stage band is 2 to 3 % lower than on the drawing of 80df327, and fine_step at
tt rose from 0.430 to 0.443 %. The narrowest pulse at ff_cold is the high half of clk_int in
the 7-stage band at code 255, 0.91 % above the row. No 2-D floorplan was drawn, so n1 and s3
keep their wiring of 11.5 and 7.0 fF. The slow and cold crossing was not run on this cell.
