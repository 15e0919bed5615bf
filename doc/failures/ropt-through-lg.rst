Ropt through Lg does not reach 50 ohm in width or current
=========================================================

Seen
----
``make sizing`` (corner tt, schematic devices, 2026-12-24) sweeps M1 from 200 to
500 um at a core current of 6.0 mA. Ropt seen through the lossy Lg falls with
width, from 106 ohm at 200 um to 74 ohm at 400 um, but it never reaches 50 ohm
while an input match still exists. From 450 um on, Re(Zin) stays below 50 ohm
for every Ls, because M1's source junction capacitance resonates with Ls near
1 nH and caps the real part that Ls can make.

The core current was then added as a second axis, up to what the power row
allows at its 20 mismatch samples, and each sweep was run with M1 and M2 in the
default view and at ``pre_layout=0`` with 20 fF of gate wiring. Three attempts
are recorded, all at tt on 2026-12-24:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Currents
     - Lowest Ropt with a match, default view
     - Lowest Ropt with a match, ``pre_layout=0``
   * - Width at 6.0 mA
     - 6.0 mA
     - 73.7 ohm (400 um)
     - not run
   * - Width and current, as the power row allowed with the first reference
       (worst sample 8.50 mW, ceiling 7.06 mA)
     - 6.0, 6.5, 7.0 mA
     - 73.7 ohm (400 um, 6.0 mA)
     - 85.0 ohm (450 um, 6.0 mA)
   * - Width and current after the reference's spread was narrowed (worst
       sample 7.67 mW, ceiling 7.82 mA)
     - 6.0, 7.0, 7.8 mA
     - 73.7 ohm (400 um, 6.0 mA)
     - 85.0 ohm (450 um, 6.0 mA)

At the built 300 um, Ropt is 81.5, 82.8 and 83.7 ohm at 6.0, 7.0 and 7.8 mA in
the default view, and 107.3, 109.8 and 111.4 ohm at ``pre_layout=0``.

Cause
-----
On SG13G2 at 6 mA the device that has Ropt = 50 ohm (about 1000 um, extrapolated)
has so much source capacitance that Ls can no longer raise Re(Zin) to 50 ohm.
The budget's expectation of Cgs near 500 fF at Ropt = 50 ohm assumed a lower
fT than the kit's lv device has at this current density.

Current does not help. Ropt of the device is close to 1/(w Cgs) times a factor
set by its noise coefficients, so at one width it hardly depends on gm, and the
sweeps show it rising by 1 to 2 ohm a mA. More current also lowers the
largest Re(Zin) at each width (300 um: 65.1 ohm at 6.0 mA, 61.4 ohm at
7.8 mA), so the widest device with a match gets narrower. At ``pre_layout=0``
Cgs is about a fifth lower, Ropt is 16 to 33 ohm higher at each width, and the
match reaches 450 um.

Fix
---
The width is the widest that keeps 20 % headroom on Re(Zin) (300 um, Re(Zin)
up to 65 ohm), where NF at 50 ohm is only 0.11 dB above NFmin. The same run
shows that a 248 fF gate-source capacitor puts Ropt at 50 ohm, but NF at 50 ohm
then rises from 1.42 dB to 1.86 dB. S21 of the whole amplifier falls by about
2.7 dB with it, from a scratch sp run at tt on 2026-12-24 (schematic, an ideal
0.3 mA bias in place of cgm_ref, not kept in ``doc/runs/``). At ``pre_layout=0``
the same move needs 289 fF at 350 um. Cex is not fitted, the core current
stays where it is, and the sizing target stays open in the pending list with
the three attempts above.
