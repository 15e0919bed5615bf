The drawn cascode oscillates as a Colpitts stage near 20 GHz
============================================================

Seen
----
The first extraction of the drawn core (``signoff sim signoff/hemla.toml sp
--corner tt,ss_hot,ss_cold,ff_hot,ff_cold``, extracted core, 2026-12-24) gave
Rollett K of 0.74 at ss_cold and 0.89 at ff_cold, both at 20.1 GHz, the top of
the sweep, and 1.008 at tt. \|S22\| passed 1 there. The schematic of the same
day, without wire loads, held K at 2.1 or more at every corner.

Cause
-----
The Metal1 strips of M2's fingers couple 37 fF from drain to mid, and M1's strips
as much from mid to source. The drain coupling closes a capacitive divider
across M2 with the mid node's capacitance to ground, while Ld loads the drain and
M2's gate sits on a 4 pF bypass. That is a common-gate Colpitts stage. In a
scratch copy of the extracted ss_cold netlist, removing the drain-to-mid
capacitor alone raised K to 2.8, and removing the mid-to-source one left it at
0.69. The kit's standard MOS model has no gate resistance, so nothing in the
simulation damps M2's gate.

Fix
---
``XRdamp``, 5 ohm of rsil (w 2.5 um, l 0.5 um), is placed in series with Ccas,
so that M2's gate sees a resistive ground at RF. In scratch runs on the
extracted ss_cold netlist, 3, 5, 10 and 40 ohm gave K of 1.40, 1.53, 1.55 and
1.14. The 5 ohm value costs 0.06 dB of NF and 0.1 dB of S21 at tt. With the
final coils and output match, K is at least 1.33 at every corner on the
extracted core (``doc/runs/signoff_hemla.txt``).

Rdamp is now about 25 ohm of rppd in series with Ccas on vdd, because the lsret
bond brought a second mode near 9.4 GHz that 5 ohm does not damp
(``doc/failures/lsret-bond-stability.rst``). rppd is used because rsil at that
value loses the damping at ff_cold through its temperature coefficient, as a
review trial found (design review, R7.3); that trial was not repeated here.
