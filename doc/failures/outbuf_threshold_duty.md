# Output duty cycle follows vring

## What failed

The first output buffer restored the tap with an inverter made of a standard NMOS (1 um) and
two stacked high-Vt PMOS (1.5 um each). In hand runs at tt the clk_out duty cycle was 58 %
in the 3-stage band at vg = 0 (vring 1.66 V), 43 % at vg = 0.8 V and 25 % at vg = 1.0 V
(vring 1.06 V). The tap itself was at 45 to 50 %.

## Cause

The switching point of that stage is fixed near 0.6 to 0.7 V while the tap swing moves with
vring. At low vring the stacked PMOS also turned on as soon as the tap began to fall, and the
weak NMOS pulled its output down late.

## Fix

The first stage is a low-Vt NMOS of 2 um against one high-Vt PMOS of 1.5 um, and the tap
driver in the dco was doubled to 1.4/2.8 um so that the tap edges stay short at low vring.
The hand run at tt then gave 55.8 % at vg = 0, 48.5 % at vg = 0.85 V and 43.2 % at
vg = 1.145 V (code 255). A threshold that follows vring was tried twice and dropped (see the
notes on the AC-coupled and sampled-level buffers).
