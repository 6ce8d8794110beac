# Band changes on the extracted dco

## What failed

Target: the ring bench's band_change_restart, 12 of 12 band changes that stop and restart in
the new band, at tt, ss_hot and ff_cold, now on the extracted dco. On the schematic with its
estimated wire loads all 12 restarted (clean-clone CI run of 9053cab).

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

| Attempt | Drawing | ck | cb | Latch node | Restarts |
|---|---|---|---|---|---|
| 1 | Window parts and latches in the control block (b2c8cf9) | 37.3 fF | 15.9 fF | not read | 0 of 12 |
| 2 | Stage 1 between the stages that follow it and the band gates, window parts and latches left of the stages (not committed) | 17.2 fF | 13.3 fF | 5.6 fF | 3 of 12 |
| 3 | As 2, with each latch's gates and inverter together and the inverters that feed them further left (06bd649) | 15.6 fF | 10.7 fF | 3.8 to 4.8 fF | 5 of 12 |
| 4 | As 3, with ck and cb on the tracks after n1 and s1 (80df327) | 13.4 fF | 10.1 fF | 5.2 to 5.6 fF | 4 of 12 |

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

## Status

Not fixed. In one row of devices ck must reach from stage 1 past the other stages to the
latches, so it stays near 13 fF however the row is ordered. The window's NAND, its inverter or
the latches' transmission gates need sizing for that load in cells/dco.spice, which is the
dco's own design, and the ring bench's band-change runs need lengths for the extracted ring.
