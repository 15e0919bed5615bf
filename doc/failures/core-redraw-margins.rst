The redrawn core first lost margin in its density, its wiring and its drain voltage
===================================================================================

Seen
----
Once the coupling of `core-strap-coupling.rst` was mended, four more shortfalls
showed on the redrawn core, each in a working copy on 2026-12-25:

* The kit's density deck (``run_drc.py --density_only``) read Metal5 at
  62.26 % of the cell, over the 60 % of M5.k.
* With resistance extracted, shorting the wiring of vcas and the bypass took
  0.088 dB of NF off at tt, and shorting vss gave back 0.15 dB of S21
  (the reruns that ``hemla/wiring.py`` now makes).
* At ff, 1.08 V and 105 C the drawn amplifier read S21 10.72 dB
  (``signoff sim signoff/hemla.toml sp --corner ff_hot --at vdd=1.08``),
  against 11.29 dB for the core as first drawn.

Cause
-----
The MIM bottom plates fill most of the cell, and the links between units were
37.7 um wide. M2's 80 short fingers stretch its gate bars to 41 um of Metal1
0.3 um wide, whose resistance adds to Rdamp's noise. The vss port sat on the
substrate ring, so the supply's RF current returned through the ring's 0.78 um
Metal1 before it reached the port. M2's narrow fingers and the replica trimmed
for more current raise Vgs2, which takes M1's drain below its Vdsat at the
hot, low-supply crossing (0.75 Vdsat on the schematic,
``python3 -m hemla.crossings ff_1v08_hot``).

Fix
---
The decap array's pitch went from 66 to 68 um and its Metal5 links to 6 um
(57.85 %, ``doc/runs/density.txt``). M2's lower gate bar is widened into a
2 um Metal1 bus with a Metal2 riser to the vcas line, and the vss port is
labelled where the undamped decap returns (``doc/runs/resistance.txt`` holds
the cost that remains). Mdiode went from 1.2 to 0.8 um, which raises vcas and
gives S21 11.11 dB at that crossing; the replica's cascode then sits at
0.74 Vdsat at ff with wcs passives, 1.32 V and -40 C, where every row holds
(pending: headroom-m1, crossing-mbc).
