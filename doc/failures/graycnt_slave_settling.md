# Twisted pair stops when the slave node is loaded

## What failed

Taking the enable NANDs and a second inverter from the slave node of each flop stopped the
twisted pair. At tt and 1.8 GHz (hand run of the schematic) j0 stayed high after count 2. The
hand runs lost count at 1.8 and 2 GHz at tt and from 1.2 GHz up at ss_hot.

## Cause

The slave node was driven through one minimum TG and carried the q inverter, the loop inverter
and a NAND input. It rose only 180 ps after clkb fell, at the moment clk fell again, and the
slave loop had not settled when it closed, so the old value came back through the feedback.

## Fix

The slave node now drives one light inverter. qb closes the slave loop, and q is buffered from
qb outside the loop, so the loads on q and qb no longer slow the slave. The counter bench then
counted every edge up to 2 GHz at tt and up to 1.4 GHz at ss_hot.
