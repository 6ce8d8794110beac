# Loop-run preset not 1 % off

## What failed

The loop bench started from the code nearest 0.99 of the target, which was 1.68 % slow at tt and
0.75 % slow at ss_hot (schematic, loop bench of the landed loop). The specification's loop row
starts from preset codes 1 % off.

## Cause

With fine steps of 1.2 to 1.7 % a code, the nearest code can land on either side of 1 % and up to
most of a step from it.

## Fix

The bench takes the first code at least 1 % slow, the smallest code whose frequency is 0.99 of
the target or below, and prints how far below the target it runs as `preset_offset_pct`
(positive when slow). A row of our own, loop_preset_offset, holds it to 1.0 to 1.5 %, which
every code meets once the fine step is 0.5 % or less.

At tt on the first-cut DCO, with 40 ps steps, the first code at least 1 % slow is 202 at
785.73 MHz, 1.78 % slow (schematic, run loop_tt_c), so the row fails there until the reworked
DCO is in.
