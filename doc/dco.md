# DCO and output buffer

## Circuit

The dco is a ring of seven inverters on its own rail, vring, fed from vdd through a PMOS header
whose gate is the DAC output vg. Transmission gates return the outputs of stages 3, 5 and 7 to
the input of stage 1 (n1), each enabled by its select flop (sel2, sel1, sel0). A supply droop
lowers the header's source-gate voltage one for one, because vg is referenced to vss, so the
ring slows at once. vring carries only its own wiring and device capacitance (about 10 fF of
estimated strap plus the ring), so it follows the header within a cycle.

The header is two PMOS in parallel. A standard-Vt device sets the fast end of every band and a
low-Vt device sets the slow end, where the source-gate voltage is only about 0.7 V.

The select flops are master-slave flops on vdd, clocked by clk_int on its rising edge, with an
asynchronous set from start AND sel. Their outputs reach the band gates through a latch in the
vring domain that takes a new state only while stage 1 is high (or while the ring is stopped),
followed by a hold that keeps a switched-off gate on until the next falling edge of n1. The ring
therefore stops with n1 low and clk_int and clk_out low. A keeper, enabled only while every gate
is off, holds n1 low while stopped, and a diode load enabled at the same time keeps vring near
its running level, so the first cycles after a start are not short.

The tap is an inverter of stage 1, so it is in phase with n1.

The outbuf restores the tap (0 to vring) to full swing with a low-Vt NMOS against a high-Vt
PMOS, then drives clk_int through one inverter and clk_out (50 fF) through three.

## Sizes

| Part | Device | W/L (um) | Reason |
|---|---|---|---|
| Header, fast end | pfet_01v8 | 8 / 0.15 | f_max(3) of 1.0 GHz or more at ss_hot |
| Header, slow end | pfet_01v8_lvt | 2 / 0.35 | band span without stalling the ring at vg(255) |
| Ring stage | nfet_01v8, pfet_01v8 | 1 / 0.15, 2 / 0.15 | L = 0.3 um gave 786 MHz in the 3-stage band at tt |
| Band gate | nfet_01v8_lvt, pfet_01v8_lvt | 1 / 0.15, 3 / 0.35 | passes vring near 0.9 V |
| Keeper | nfet_01v8, pfet_01v8, stacked with enables | 0.42 / 0.5 | holds n1 only |
| Stop load | nfet_01v8 diode | 2 / 0.5 | about the ring's current at code 255 |
| Tap driver | nfet_01v8, pfet_01v8 | 1.4 / 0.15, 2.8 / 0.15 | short tap edges at low vring |
| Outbuf input | nfet_01v8_lvt, pfet_01v8_hvt | 2 / 0.15, 1.5 / 0.15 | switching point near mid-swing at 800 MHz |
| clk_out driver | nfet_01v8, pfet_01v8 | 3 / 0.15, 6 / 0.15 | 50 fF load |

Every device has junction areas, and every internal net has an estimated wire load of 1 to
3 fF.

## Measured bands

Ring bench on the schematic with the cells as they are in the tree, the real dac and bias, at
each corner (`signoff sim signoff/aclk.toml ring --corner C`, runs build/signoff/lead_ring,
lead_ring_ss_hot and lead_ring_ff_cold). Frequencies in MHz.

| Band | tt code 0 / 255 | ss_hot code 0 / 255 | ff_cold code 0 / 255 |
|---|---|---|---|
| 7 stages | 1085.8 / 231.0 | 817.4 / 239.8 | 1407.8 / 321.9 |
| 5 stages | 1287.1 / 244.7 | 969.5 / 255.3 | 1674.5 / 343.3 |
| 3 stages | 1705.4 / 276.9 | 1286.0 / 282.8 | 2238.5 / 400.9 |

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| f_min_mhz | 231.0 | 239.8 | 321.9 | at most 400 |
| f_max_mhz | 1705.4 | 1286.0 | 2238.5 | at least 800 |
| overlap_75_pct | 343.8 | 220.1 | 310.1 | at least 10 |
| overlap_53_pct | 364.9 | 242.8 | 317.7 | at least 10 |
| Band changes restarted, of 12 | 12 | 12 | 12 | 12 |
| Narrowest pulse in a change (%) | 28.9 | 44.7 | 35.1 | at least 40 |

Each bench run took 8.4 to 10.4 minutes of CPU. The range rows are met at every corner with a
wide margin, because every band spans 3.4 to 6.2 : 1. The bands are much closer together than
7 : 5 : 3, for the reason given under Header with a fixed path.

## Gain

K in counts per 20 ns reference cycle per LSB runs from 0.004 to 0.29 over bands, codes and
corners in the same runs. The loop bench measures it again at the 800 MHz code of the 3-stage
band: 0.243 at tt (code 201), 0.184 at ss_hot (code 195) and 0.276 at ff_cold (code 221), where
the GAIN register, which holds at most 255 / 1024 = 0.249, is written as 255. So one LSB is 1.1
to 1.7 % of the frequency near 800 MHz, against the 0.3 % the frequency plan intends. The flat
top (codes 0 to about 128, header in triode) and the steep bottom come from a header that is
far wider than the current it has to pass at 800 MHz.

## Stop and start

1. sel goes to 000. The flop whose bit was set clears on the next rising edge of clk_int.
2. The enable latch takes the cleared state while n1 is high, and the gate turns off after the
   next falling edge of n1. The keeper and the stop load turn on.
3. The new sel bit is set and start (at least 2 ns) sets that band's flop asynchronously. The
   latch is transparent while stopped, so the gate turns on and n1 rises.

## Header with a fixed path

The header in the cell still has a flat top and a steep bottom. We tried a current-limiting
header with an always-on PMOS path (gate at vss) in parallel. That candidate is not in
the cell yet, because the enable circuit that was measured with it does not stop the ring (see
below). These figures come from hand runs of the schematic, with the dco and outbuf alone and
vg from a source through 20 kOhm and 300 fF. Each frequency is taken at stage 1 over the
second half of a 28 ns run.

| Header | Corner | 3 stages, vg = 0 / 0.4 / 0.7 / 0.9 / 1.13 V (MHz) | 7 stages (MHz) |
|---|---|---|---|
| pfet_01v8 2.5 / 0.15, pfet_01v8_lvt 1 / 0.35, fixed pfet_01v8 1 / 1 | tt | 1373 / 1182 / 820 / 525 / 306 | 935 / 844 / 640 / 431 / 264 |
| same | ss_hot | 1059 at vg = 0 | not run |
| same | ff_cold | not run | 341 at vg = 1.18 V |
| pfet_01v8_lvt 3 / 0.35, fixed pfet_01v8 1 / 1 | tt | 1268 at 0, 737 at 0.85, 464 at 1.1 | 881 at 0, 388 at 1.1 |
| same | ss_hot | 951 at vg = 0 | 659 at vg = 0 |
| same | ff_cold | 589 at vg = 1.18 V | 488 at vg = 1.18 V |
| pfet_01v8 3 / 0.15, fixed pfet_01v8 0.7 / 1 | tt | 1329 at 0, 432 at 0.85, 196 at 1.1 | 914 at 0, 358 at 0.85 |

For the first header, with one LSB taken as 1.1 V / 255, K at tt in the 3-stage band is about
0.041 (vg 0 to 0.4 V), 0.104 (0.4 to 0.7 V), 0.127 (0.7 to 0.9 V) and 0.082 (0.9 to 1.13 V)
counts per reference cycle per LSB. 800 MHz falls near vg = 0.71 V (about code 165), in the
slow half of the band. These are slopes between four points, not a ring bench sweep.

The low-Vt header alone gives the most even K and spans of 2.3 to 2.7, but f_min(7) is
488 MHz at ff_cold, above the specification's 400 MHz. The mixed header meets the range
targets at the points run, with spans of 3.5 (7 stages) and 4.5 (3 stages) at tt, above the
2.8 we aimed for.

We found no header that shrinks the spans while the range holds, because the bands sit too close together. With
vring held by a source at 1.5 V, the 3-stage band runs 1298 MHz and the 7-stage band 809 MHz,
a ratio of 1.6 against the 7 : 3 of the stage count (hand runs of the candidate enable circuit
below). From these two points we estimate that the loop through stage 1 adds about 3.7 stage
delays (three band gates, the keeper, the enable clock load and the tap driver on its output). A current-limited header also lets the 7-stage ring, which draws less current,
settle at a higher vring than the 3-stage ring at the same code, so the ratio falls to 1.2 to
1.45 at equal codes. Halving the tap driver and a standard-Vt 2 / 0.15 um band-gate PMOS
changed the band frequencies by under 5 % (hand runs with vring from a source).

## Enable flop on stage 1

We tried to replace the enable latch and hold with a flop per band that takes the select
flop's state on the falling edge of stage 1, with both of its latches transparent while the
ring is stopped so that start reaches the gate with no ring clock. That design is not in the
cell. It starts the ring at every code
tried, but it does not stop it: at tt, code 0 (vg = 0), a change from 3 to 5 stages kept
the 3-stage ring running after sel went to 000. At 1.37 GHz the edges at stage 1 take about
250 ps, and the enable clock buffered from stage 1 lags it by about half a period, so the
master never takes the cleared state. See the failure note on the enable clock phase.

## Not yet done

- The tuning curve: K near 800 MHz is 3 to 4 times the plan's, and the bands are too close. A
  header that limits the current down to code 0, with a fixed path for the slow end, and less
  load on stage 1 are the next steps. The candidates above are measured but not in the cell.
- The first stage-1 pulse after a restart at code 255 is 28.9 % of the new period at tt and
  35.1 % at ff_cold (ring bench), because vring charges while stopped. Hand runs also show a
  146 ps runt at n1 on the stop from the 3-stage band at code 0 at tt, which does not cross the
  mid-swing level that the bench measures at.
- The droop response of the DCO alone was not run. The closed-loop droop bench shows a supply
  step coupling into vg through the header (see the failure note on short cycles after the
  droop's release).
- Jitter from the ring's short devices has not been estimated.
- The outbuf duty cycle at tt was 55.8 % at code 0, 48.5 % near 900 MHz and 43.2 % at code 255
  in the 3-stage band (hand runs), so the 45 to 55 % budget holds only near 800 MHz.
