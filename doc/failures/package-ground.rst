The package's ground makes the cascode gate's bypass a feedback path
====================================================================

Seen
----
With the package in every testbench (the die's vss through 0.2 nH and 0.1 ohm
to the board, Ls on its own bond) and Ccas still returned to the die's vss, the
amplifier is potentially unstable. On a copy of the project with ``XCcas
bypass vss`` (``doc/runs/ccas_on_vss.txt``, schematic, 2026-12-24), K is 0.735 at 10.1 GHz at tt and 0.760 at ss_cold, with mu 0.973
and 0.974. With half the downbonds (``--at lground=0.4n --at rground=0.2``), K
falls to 0.41 and mu to 0.91 at ss_cold. The kick testbench still rings down
there, because 50 ohm ports do not make it oscillate.

With Ccas on lsret and the coils and current of the ideal ground (Lg 2.5 nH,
Ls 0.5 nH, 6.0 mA), the amplifier is stable but loses its match and gain
(``signoff sim signoff/hemla.toml sp --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold``, extracted core, 2026-12-24). S11 rises from
-18.3 to -12.4 dB (ff_hot), S21 falls from 11.60 to 11.05 dB (ss_cold), and K
falls from 1.33 to 1.038 (ff_cold, at 20 GHz). Zin looking into Lg at tt is
40.0 + j15.4 ohm (``python3 -m hemla.coils``).

Cause
-----
M2's gate is AC ground only as far as its bypass returns to the same ground as
M1's source. On the die's vss, Ccas sits 6.6 ohm of downbond reactance (at
5.25 GHz) away from Ls's own return, and the drain current that returns
through the supply decap and the downbonds drives M2's gate. Near 10 GHz that
closes a loop through the pair.

The thin margin of K at the top of the sweep has another cause. The input and
output pads' capacitance and ESD diodes share the die's vss, so the downbonds
couple the two ports. \|S12\| at 20 GHz is 0.012 with an ideal ground and 0.44
with the package. On a copy of the sp testbench with both pads returned to the
board, \|S12\| at 20 GHz is 0.10 and K is at least 1.34 at tt, ss_cold and
ff_cold (``doc/runs/package_variants.txt``, extracted core). That coupling is
mostly passive, so it brings K towards 1 from above. The pads and the package
are fixed by the plan, so this is left as it is.

Fix
---
Ccas returns to lsret with Ls (``XCcas bypass lsret`` in ``cells/lna_core.sp``,
the bottom plate labelled lsret in ``layout/lna_core.py``), so M2's gate and
M1's source share one return. The supply decap stays on the die's vss. On a
copy with the two undamped units and Rsnub on lsret, K fell to 0.950 at 9.5 GHz
at tt (schematic, ``doc/runs/package_variants.txt``). The undamped decap's bottom plates now reach the substrate
ring by a Metal5 strap left of Rdamp instead of through Ccas's plate. The
strap's first position overlapped a damped unit's plate and shorted the snub
net to vss, which LVS caught.

The 5 ohm Rdamp stays. On an extracted copy, 10 ohm raised K from 1.039 to
1.065 but raised S11 at ff_hot from -12.2 to -10.7 dB and NF by 0.05 to
0.08 dB. Without Rdamp, K at tt was 1.052 against 1.090 on the schematic
(``doc/runs/package_variants.txt``).

Lg and Ls for Zin = 50 ohm on the package are 2.441 and 0.871 nH, but that Ls
drops S21 to 9.71 dB at ss_cold, under the 11 dB budget
(``doc/runs/coils_6ma.txt``). So the reference's output mirror was widened
from 120 to 140 um (0.35 mA, 6.86 mA from the supply at tt, 8.23 mW), where the
Zin = 50 ohm coils (2.475 and 0.870 nH) still give only 10.06 dB
(``doc/runs/coils.txt``), and a grid of Lg, Ls and Ld on both device views
(``signoff sim ... sp --at lgate=... --at lsource=... --at ldrain=...`` on a
copy with the wider mirror) picked Lg 2.3 nH, Ls 0.5 nH and Ld 2.0 nH. The extracted core then gives S21 of at least
11.59 dB (ss_cold), S11 of at most -12.19 dB (ff_hot), K of at least 1.039 and
mu of at least 1 at every corner (``doc/runs/package_corners.txt``). With half
the downbonds, K is at least 1.03 (``doc/runs/package_0n4.txt``).

Superseded
----------
Ccas on lsret held only while the testbenches tied lsret to the board. With
lsret on its own bond it made the amplifier potentially unstable, and Ccas now
returns to vdd through 25 ohm of rppd (``doc/failures/lsret-bond-stability.rst``).
