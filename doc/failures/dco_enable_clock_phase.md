# Enable flop on stage 1 never takes the stop

## What failed

A flop per band was tried in place of the enable latch and hold. Its master takes the select
flop's state while stage 1 is high and its slave drives the band gate while stage 1 is low, so
a gate can open only just after stage 1 falls. Three versions were run by hand at tt (dco and
outbuf alone, vg from a source through 20 kOhm and 300 fF):

| Version | Result |
|---|---|
| Master held by a weak inverter (0.42 / 0.5 um) | The operating point put every master in the wrong state, all three gates closed at the start and the ring locked up at vring = 1.2 V |
| Clocked master feedback, slave clocked by stage 1 | Started, but at vring = 1.0 V stage 1 rose with the gate and closed the slave before en was up, so en stayed near 0.55 V |
| Slave also enabled by stop, clocks buffered from stage 1 | Started at every code tried, but at code 0 in the 3-stage band the ring kept running after sel went to 000 |

## Cause

The first two were sizing and sequencing faults, mended in the third version. The third fails
at speed. At 1.37 GHz stage 1 is close to a sine with edges of about 250 ps and a high level
about 0.25 V below vring. A small buffer on it never reached full swing, and a buffer large
enough to reach full swing (a ring-stage inverter, then a tap-sized one) lagged stage 1 by
about half a period. The master clock then fell when stage 1 rose, and the master never took
the cleared select state.

## Fix

None yet. The cell keeps the enable latch and hold of the previous revision. A flop clocked
from stage 1 cannot work at the fast end of the 3-stage band unless its clock comes from a node
that leads stage 1 by about its own buffer delay, for example the tap k - 1 stages back in the
selected band.
