# Upper bit toggles twice in one gated pulse

## What failed

Once the outputs were faster, g2 toggled on the edge from count 11 to 12 at tt and 1.8 GHz and
then toggled back before the gated pulse ended (hand run of the schematic). The count ran back
down from 11.

## Cause

The flop master is transparent while clkb is high, and its slave stays open until clkp falls.
The shared gclkp inverter was heavily loaded, so on the falling edge gclkb rose 64 ps before
gclkp fell. The toggled data, already waiting at the master, ran through master and slave inside
that window.

## Fix

Every flop and every clock-gate latch makes its own clkp from the incoming clkb with a small
inverter that drives only its own four TG gates, so the skew stays well below the master-to-slave
path. The same run then counted every edge up to 1.8 GHz at tt.
