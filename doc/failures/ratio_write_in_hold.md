# Ratio written in hold or stopped

## What failed

Locked at N = 12, the loop was put in hold (or stopped), RATIO was written to 11 and the mode set
back to run. The loop resumed from the old code in the wide gear, about 8 % off, and relocked
3.08 us after the run write against the 1.5 us of the relock row. From 12 to 10 it took 4.96 us
in hold and 4.72 us in stopped (logic bench, model, tables of run logic_model_before_tt).

## Cause

The sequencer acted on the RATIO write pulse only in the searches, ACQUIRE, LOCKED and FAIL.
HOLD, STOPPED, DISCARD and the other states dropped it, so no feed-forward followed and the loop
had to walk the code the whole way in the wide gear.

## Fix

A write accepted in any state sets a pending flag, and the exit from DISCARD goes through FEED
while it is set. A search, a warm start and FEED clear it. The feed-forward's extrapolation from
the integrator now takes the ratio of the last feed, search or warm start as the old one, since
several writes can come before the feed. The logic-bench cases hold_ratio_12_11, hold_ratio_12_10,
stopped_ratio_12_11 and stopped_ratio_12_10 relock in 0.26 to 0.28 us on the same tables.
