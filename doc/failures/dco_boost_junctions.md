# Junction areas of the boost

## What failed

The boost (pfet_01v8_hvt, 144 / 0.15 um) was one instance whose junction areas had been worked
out for eighteen 8 um fingers with shared drains, but with the perimeter of the drains taken
without their gate edges. Its pd of 5.22 um was shorter than its width. The kit's models count
the gate edge in pd and ps (permod = 1), so the drain's sidewall came out negative and was not
what the drawn device has. The comment beside it also still gave the boost's share at codes
128 and 144 of an older cell, while the 3-stage band now locks from code 106 at ss_hot.

## Fix

The boost is now eighteen instances of 8 / 0.15 um (XMBY1 to XMBY18), one a finger, as the
layout draws it. Every drain strip is shared by two fingers, so each finger has half of it
(ad = 1.16 um2, pd = 8.29 um). The two outer source strips belong to the end fingers alone
(as = 2.32 um2, ps = 16.58 um), and the inner ones are shared like the drains. The totals are
the old 20.88 and 23.2 um2.

The ring bench at tt (`signoff sim signoff/aclk.toml ring --corner tt`, run cmt_ring_tt,
schematic) then gave f_max of 1425.8 MHz against 1408.6 MHz in the clean-clone CI run of
9053cab. Every other ring figure moved by under 0.05 %, and every ring row was met.
