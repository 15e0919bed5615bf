The replica's cascode leaves saturation at the fast crossings
=============================================================

Seen
----
``python3 -m hemla.crossings`` (schematic, 2026-12-24, cells at commit ab59429
with the 1.04 um reference pair) puts Mbc at 0.87 Vdsat at ff with wcs
passives, 1.32 V and -40 C, and at 1.01 Vdsat at the same crossing at 105 C.
With the reference as it was committed, Mbc sits at 1.01 and 0.96 Vdsat there.
The mirror still copies ibias (18.7 to 1 against 18.4 to 1 at tt), and every
binding row holds at both crossings.

At ff, 1.08 V and 105 C, M1 sits at 1.15 Vdsat (1.26 with the committed
reference) and Mb at 1.00 Vdsat.

Cause
-----
Mbc's drain-source voltage is Vgs(Mb) + Vgs(Mbc) - vcas. The vcas stack runs in
weak inversion and follows the threshold, while the replica's Vgs also carries
its overdrive, which shrinks where the current is low (wcs rppd, cold) and
where the threshold is low (ff). The longer reference pair lowers the current at
the cold corners by up to a fifth, which takes the last 0.03 V. At the hot
crossings the same stack leaves M1 short of drain voltage instead.

Fix
---
None in this change, because the vcas stack and the replica are drawn in the
core. A vcas that follows the replica's overdrive, not only its threshold, would
lift M1 at the hot crossings and free Mbc at the cold ones. The crossing runs
stay listed in the recorded runs until the core is changed.
