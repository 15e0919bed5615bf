The first drawn reference failed DRC at R1's dummies and the ntap ring
=====================================================================

Seen
----
The first layout of cgm_ref matched its schematic in LVS but failed the kit's
DRC deck in 54 places (``signoff run --only drc,lvs`` on a scratch
configuration holding cgm_ref alone, extracted layout, 2026-12-25). R1 and its
two dummy strips, drawn 0.6 um apart, broke the spacing of the resistor's
implant and blocking layers (pSD.b, EXTB.b, EXTB.c and Sal.b, 26 places). The
ntap ring broke Cnt.b at its corners (28 places).

The first ``signoff run signoff/cgm_ref.toml`` on the passing layout
(2026-12-25) then failed its startup_current row with "out_match has no layout
yet; met on the schematic". The startup testbench simulates the output match
as well, and the configuration still listed the match without a layout, as
the core's configuration did at the time.

Cause
-----
The rppd PCell carries pSD, SalBlock and EXTBlock 0.18 to 0.2 um past the poly
on each side, so SalBlock's 0.42 um space needs about 0.82 um between two
strips. The ntap PCell sets its contacts 0.08 um from its long edges but
0.21 um from its ends. Where the end of a side piece met the long edge of the
top or bottom piece, their contacts stood 0.16 um apart, against 0.18 um.

Fix
---
The dummy strips sit 0.9 um from R1, and the ring's sides run at full height
with the top and bottom pieces between them, so every corner meets an end.
With out_match's layout in the configuration, ``signoff run
signoff/cgm_ref.toml`` ends SIGNOFF PASS (2026-12-25), with DRC and LVS clean
on all three blocks and the startup_current row at 4.74 mA at ss_cold on the
extracted reference.
