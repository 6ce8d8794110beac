# Stop lands in the wrong half cycle at the fast end of the 3-stage band

## What failed

Ring bench at tt (schematic, run build/signoff/ring): every band change that left the 3- or
5-stage band at code 0 or 255 stopped with stage 1 high and clk_int high, and never restarted
("did not restart" from the ring figures). Changes out of the 7-stage band restarted.

## Cause

The gate enables were latched while stage 1 was low, through a window taken from stage 1's
output and buffered twice. At 1.9 GHz the low half of stage 1 lasts about 270 ps, and the path
(stage 1, two buffers, latch, two inverters, gate) used most of it, so the gate turned off while
stage 3 was already rising.

## Fix (in progress)

The enables now take a new flop state only while stage 1 is high, and a switched-off gate is
held on until the next falling edge of stage 1 (AOI hold on stage 1 itself). A hand run at tt
(3 to 5 stages, vg = 0) now stops with clk_int low and restarts, but stage 1 still shows a
146 ps runt at the stop: the hold's output (enb) needs about 150 ps to rise because it drives
the 3 um low-Vt PMOS of the band gate. Not yet mended.
