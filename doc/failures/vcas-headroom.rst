Cascode gate at vdd starves the replica's top diode
===================================================

Seen
----
With M2's gate on vdd, M1 sits at vdd - Vgs2 (about 0.6 V at 1.2 V), while the
replica's diode, taken from the top of the Mbc/Mb stack, can only be one Vgs
(0.59 V) above ground. Mbc then has no drain-source voltage and the mirror
collapses. Hand analysis at tt, before any simulation of the bias.

Cause
-----
A top-of-stack diode needs vcas below Vgs1 + Vgs2 - Vdsat2. A vcas tied to vdd,
or a fraction of vdd, breaks that bound at the fast corner and high supply.

Fix
---
vcas comes from an rppd feed into two stacked diodes in ``lna_core``: a wide
device in weak inversion at the bottom, which sets M1's drain voltage, and a
small one at M2's current density on top. vcas then follows Vgs over process and
temperature. ``python3 -m hemla.oppoint --corner ss_hot`` (schematic, with the
package and the 140 um output mirror, 2026-12-24, ``doc/runs/oppoint_ss_hot.txt``)
shows M1 at 0.29 V against a Vdsat of 0.21 V and Mbc at 0.37 V against 0.21 V.

The stack moves vcas as a fixed offset, so it cannot serve both ends. At ff,
1.08 V and 105 C, M1 sits at 1.03 Vdsat and Mb at 0.90, and at ff with wcs
passives, 1.32 V and -40 C, Mbc sits at 0.97. A narrower Mweak raises vcas and
moves M1 to 1.23 Vdsat at the hot crossing, but drops Mbc to 0.73 at the cold
one (``doc/runs/vcas_weak_trial.txt``), so Mweak stays at 20 um.
