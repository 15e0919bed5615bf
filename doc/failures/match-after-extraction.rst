The input and output matches move once the core is extracted
============================================================

Seen
----
With the schematic's coils (Lg 2.5 nH, Ls 0.38 nH) and output match (Cs 294 fF,
Cp 30 fF), and the damped cascode gate in place, the extracted core read S22 of
-7.6 dB and S21 of 11.46 dB at ss_hot, 0.46 dB above the plan's worst-corner
budget of 11 dB (``signoff sim signoff/hemla.toml sp noise --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold``, extracted core, 2026-12-24). Zin at
5.25 GHz and tt was 41.6 + j14.4 ohm (first step of ``doc/runs/coils.txt``).

Cause
-----
The extracted MOS run at ``pre_layout=0``, which lowers Cgs, and the drawn pair
adds 37 fF from drain to mid and from mid to source. The drain capacitance
lowers the Ld tank's resonance, and the source coupling and the cascode's gate
damping lower Re(Zin).

Fix
---
``python3 -m hemla.coils`` solves Zin = 50 ohm at 5.25 GHz on the extracted core
(``doc/runs/coils.txt``): Lg 2.467 nH and Ls 0.635 nH. That point gives S11 of
-20.8 dB or better on the extracted core, but S21 falls to 10.82 dB at ss_hot,
below the plan's 11 dB budget. The coils in ``cells/lna.sp`` are therefore
Lg 2.5 nH and Ls 0.5 nH, which hold S11 at -18.45 dB or better on the extracted
core and -19.25 dB on the schematic at every corner, with S21 at 11.43 dB or
more. Re(Zin) then sits below 50 ohm at the centre of the band.

The output match was swept on the extracted netlist (scratch runs, 2026-12-24):
Cs of 13.5 um square (about 280 fF) with no shunt Cp holds S22 at -11.9 dB or
better at every corner, where Cs of 13 um left -9.2 dB at ff_cold and 14 um with
Cp left -7.6 dB at ss_hot.
