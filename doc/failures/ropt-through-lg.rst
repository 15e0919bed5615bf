Ropt through Lg does not reach 50 ohm at 6 mA
==============================================

Seen
----
``make sizing`` (corner tt, schematic devices, 2026-12-24) sweeps M1 from 200 to
500 um at a core current of 6.0 mA. Ropt seen through the lossy Lg falls with
width, from 106 ohm at 200 um to 74 ohm at 400 um, but it never reaches 50 ohm
while an input match still exists. From 450 um on, Re(Zin) stays below 50 ohm
for every Ls, because M1's source junction capacitance resonates with Ls near
1 nH and caps the real part that Ls can make.

Cause
-----
On SG13G2 at 6 mA the device that has Ropt = 50 ohm (about 1000 um, extrapolated)
has so much source capacitance that Ls can no longer raise Re(Zin) to 50 ohm.
The budget's expectation of Cgs near 500 fF at Ropt = 50 ohm assumed a lower
fT than the kit's lv device has at this current density.

Fix
---
The width is the widest that keeps 20 % headroom on Re(Zin) (300 um, Re(Zin)
up to 65 ohm), where NF at 50 ohm is only 0.11 dB above NFmin. The same run
shows that a 248 fF gate-source capacitor puts Ropt at 50 ohm, but NF at 50 ohm
then rises from 1.42 dB to 1.86 dB. S21 of the whole amplifier falls by about
2.7 dB with it, from a scratch sp run at tt on 2026-12-24 (schematic, an ideal
0.3 mA bias in place of cgm_ref, not kept in ``doc/runs/``). Cex is not fitted. The sizing target stays open in the pending list.
