# Gate kick of the bias ran as a relaxation oscillator

## What failed

The bias bench at ff_cold gave start_ns of about 2450 ns. The mirrored current
never settled. ibias was pulled down, released, drifted up and was pulled down
again every 250 ns. At tt the same netlist started in 240 ns with a large
undershoot.

## Cause

The kick transistor XMN12 was released when a 16-unit sense mirror on ibias
carried more than a long (1 by 6 um) NMOS on na. The long NMOS did not scale with
XMN1 as its length ratio suggested, so at ff_cold the release point sat almost at
the final current. Every small drift near the final value turned the kick back on.
A first try with a weak always-on pull-down on nk also failed, because at 0.42 by
10 um it sank several microamps and held the kick half on.

## Fix

The sense mirror is now 32 DAC units and the reference sink XMNS is an exact copy
of XMN1, so the kick lets go at half of the final current at every corner and the
settled sense current is twice the sink. nk is held low by XMN16 only while the
core start-up is active. With the final sizes the bias bench gives start_ns of
201 ns at tt, 237 ns at ss_hot and 183 ns at ff_cold (signoff sim, one corner a
run), and in a hand run at ff_cold the mirrored current stayed flat to the end of
the 2.5 us transient.
