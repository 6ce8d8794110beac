# Loss of reference flagged too late

## What failed

The design review's test for R4 asks for lor within 8 reference periods after the reference
stops. refmon sampled the reference count on g[4] and needed 4 unchanged samples. In the
refstop cases on the behavioural ring the ring-side flag came 12.1 to 14.0 periods after the
last reference edge at N = 16, 17.2 to 17.6 at N = 12 and 24.0 to 26.2 at N = 8.

## Cause

g[4] rises every 32 ring edges, 2 periods at N = 16 and 4 at N = 8. The two sampling flops and
the 4 comparisons make 6 to 7 sample periods. g[3] is no faster, because bit 3 of a 5-bit Gray
count also rises once every 32 edges.

## Fix

refmon samples on g[0] (every 4 ring edges) and sets the flag after 12 unchanged comparisons,
60 ring edges at most. The refstop cases now give 3.55 to 3.75 periods at N = 16, 4.90 to 4.97
at N = 12 and 7.28 to 7.40 at N = 8. A ring above 48 counts a cycle could raise a false flag.
The fastest band in the tests reaches 44, and the warm start at code 0 on that band kept the
flag low. The locked cases at N = 8, 12 and 16 with g moved by 0 to 3 ring edges kept it low as
well.
