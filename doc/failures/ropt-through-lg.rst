Ropt through Lg does not reach 50 ohm in width or current
=========================================================

Seen
----
``make sizing`` (corner tt, schematic devices, 2026-12-24) sweeps M1 from 200 to
500 um at a core current of 6.0 mA. Ropt seen through the lossy Lg falls with
width, from 106 ohm at 200 um to 74 ohm at 400 um, but it never reaches 50 ohm
while an input match still exists. The largest Re(Zin) that Ls can make falls
faster than Ropt does, and the first sweeps found no input match from 450 um on.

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

Seen from rfin, the whole amplifier on the package has its optimum source
impedance well above 50 ohm on both views of lna_core. The input pad and its
ESD diodes, which every testbench has, lower Ropt by 4 to 6 ohm and turn Xopt
inductive. From ``make sizing`` (tt, 2026-12-24, Lg 2.5 nH and Ls 0.5 nH as
``cells/lna.sp`` set them that day, recorded in ``doc/runs/sizing_package_tt.txt``):

.. list-table::
   :header-rows: 1

   * - lna_core
     - Input pad
     - Zopt (ohm)
     - NFmin (dB)
     - NF at 50 ohm (dB)
   * - schematic
     - left out
     - 81.2 - j1.1
     - 1.55
     - 1.68
   * - schematic
     - in place
     - 74.8 + j20.8
     - 1.55
     - 1.70
   * - extracted
     - left out
     - 75.9 - j3.7
     - 1.70
     - 1.80
   * - extracted
     - in place
     - 71.8 + j16.3
     - 1.70
     - 1.82

With the cells as built now (Lg 2.3 nH and the reference's output mirror at
140 um), Zopt at rfin with the input pad is 71.5 + j24.9 ohm on the schematic and
68.0 + j20.7 ohm on the extracted core, and NF at 50 ohm is 1.59 and 1.68 dB
(``python3 -m hemla.sizing --amplifier-only``, tt, 2026-12-24,
``doc/runs/sizing_amplifier_tt.txt``).

Cause
-----
M1's gate-drain capacitance caps the real part that Ls can make. In the
default device view the kit's schematic MOS carries the overlap and fringe
capacitance of its layout, so Cgd is 35 % of Cgg at every width (189 fF of
539 fF at 450 um and 6.0 mA). Cgd carries gate current to M1's drain without
passing through Cgs, so Ls does not degenerate it. It sits across the branch
whose real part Ls makes, and beyond about 1.1 nH more Ls lowers Re(Zin)
instead of raising it.

This was shown by taking each candidate out alone in the sizing script's own
stage deck at 450 um and 6.0 mA, with Lg at 1 pH so that only the gate side is
seen (``python3 -m hemla.sizing --zin-study 450 --currents 6.0``, corner tt,
default view, 2026-12-24, recorded in ``doc/runs/sizing_zin_study_tt.txt``).
Capacitances and conductances are cancelled with negative capacitors and with
controlled sources driven only at AC, sized from M1's own admittances at its
bias.

.. list-table::
   :header-rows: 1

   * - Change at 450 um and 6.0 mA
     - Largest Re(Zin) (ohm)
     - At Ls (nH)
   * - none
     - 47.1
     - 1.12
   * - M1's Cgd (189 fF) cancelled
     - 191.9
     - 2.00
   * - M1's gmb cancelled
     - 58.5
     - 1.46
   * - drain loaded by Ld (2 nH) and Cs (280 fF) into 50 ohm
     - 59.7
     - 1.23
   * - M1's gds cancelled
     - 52.1
     - 1.20
   * - M1's Cgb (17 fF) cancelled
     - 51.8
     - 1.18
   * - Ls ideal, current held at every Ls
     - 50.4
     - 0.99
   * - M1's source capacitance to bulk (112 fF) cancelled
     - 48.1
     - 1.38
   * - M1's source junction removed
     - 47.9
     - 1.31
   * - Ls without its 5 fF/nH
     - 47.2
     - 1.13
   * - M2's source junction removed
     - 46.6
     - 1.13
   * - Ls's loss shorted at DC, current held at every Ls
     - 45.9
     - 0.98
   * - 20 fF of gate wiring added
     - 42.4
     - 1.05
   * - M2 replaced by a DC source holding M1's drain
     - 31.5
     - 0.73

Only Cgd moves the peak by more than 12 ohm. The other candidates come out as
follows:

- The source junction is not the cause, as the previous version of this note
  said. With ``as`` and ``ps`` set just above the kit's 1e-50 test, so that the
  kit takes the areas as given, and the drain's area and perimeter given as the
  kit computes them, M1 prints a source junction of 13.7 fF in place of
  101.4 fF (the rest is the junction along the gate edge), and the peak moves
  from 47.1 to 47.9 ohm. Note that the design review measured 47.1 ohm for
  this case. On the sizing script's earlier grid of 10 Ls values this run gives
  47.8 ohm, so the two differ by 0.7 ohm, but both leave the junction worth
  less than 1 ohm.
- The Miller effect through M2 does not cap it. Holding M1's drain at AC
  ground drops the peak to 31.5 ohm, so the swing of the cascode's mid node
  helps. M2's own junction is worth 0.5 ohm.
- The drain loading raises the peak by 12.6 ohm, so the stage deck, with its
  drain at AC ground, is the conservative case.
- Ls's loss costs 4.5 ohm at a held current and its 5 fF/nH costs 0.1 ohm. The
  loss also drops M1's current as Ls grows, because the coil model's resistor
  carries DC, which raises the stage deck's figure by 1.2 ohm.
- Every capacitance from the gate to ground works like Cgd. Cgb costs 4.7 ohm
  and 20 fF of gate wiring another 4.7 ohm.

The same run follows the width at 6.0 mA. Cgd grows with width (0.42 fF/um),
and gm/(w Cgs), the textbook Re(Zin) for each ohm of w Ls, falls from 10.0 at
200 um to 6.2 at 500 um, because the current density falls. Together they take
the peak from 89.6 ohm at 200 um to 43.3 ohm at 500 um. With Cgd cancelled the
peak stays above 170 ohm at every width.

.. list-table::
   :header-rows: 1

   * - W (um)
     - Cgd (fF)
     - gm/(w Cgs)
     - Peak (ohm)
     - Peak without Cgd (ohm)
     - Peak with Lg tuned (ohm)
   * - 200
     - 88.7
     - 10.04
     - 89.6
     - 398.7
     - 85.4
   * - 300
     - 128.7
     - 8.19
     - 65.2
     - 276.9
     - 68.6
   * - 400
     - 169.1
     - 7.02
     - 51.8
     - 213.4
     - 56.8
   * - 450
     - 189.3
     - 6.58
     - 47.1
     - 191.9
     - 52.3
   * - 500
     - 209.5
     - 6.20
     - 43.3
     - 174.5
     - 48.5

At ``pre_layout=0`` the overlap is shorter and Cgd is 131.6 fF at 450 um
(0.29 fF/um), which is why that view keeps a match up to 450 um (peak 53.5 ohm,
``python3 -m hemla.sizing --zin-study 450 --currents 6.0 --view pre_layout=0``,
tt, 2026-12-24, ``doc/runs/sizing_zin_study_tt_prelayout0.txt``).

The earlier sweeps judged a match on the peak with Lg at 1 pH, and so left out
Lg's own loss. With Lg tuning out the reactance, as it does in the amplifier,
the peak at 450 um and 6.0 mA is 52.3 ohm, so a match exists there.
``make sizing`` now takes the peak that way, and at 6.0 mA its last match
is at 450 um.

Current does not help. Ropt of the device is close to 1/(w Cgs) times a factor
set by its noise coefficients, so at one width it hardly depends on gm, and the
sweeps show it rising by 1 to 2 ohm a mA. More current also lowers the peak at
each width (300 um: 68.6 ohm at 6.0 mA, 65.5 ohm at 7.8 mA), so the widest
device with a match gets narrower.

Fix
---
M1 and M2 are sized for the lowest NF at 50 ohm at the power ceiling, at the
worst corner for noise (ss_hot). The ceiling is the current that the power
row's worst mismatch sample (7.67 mW at tt) allows, which puts M1 at 7.67 mA at
ss_hot (5.88 mA in the amplifier's operating point, times 10 mW / 7.67 mW).
The worst sample was measured with the reference's output at 0.30 mA, and so
were these runs. Once the bias changes, give ``--power-run`` with a new
mismatch run, because ``--ceiling`` scales the present current by that sample.
From ``python3 -m hemla.sizing --corner ss_hot --ceiling --no-coils --widths
200,225,250,275,300,325,350,400,450,500`` (2026-12-24, stage deck, default view,
``doc/runs/sizing_ceiling_ss_hot.txt``):

.. list-table::
   :header-rows: 1

   * - W (um)
     - Peak Re(Zin) (ohm)
     - Ropt (ohm)
     - NFmin (dB)
     - NF at 50 ohm (dB)
   * - 200
     - 80.2
     - 99.2
     - 1.49
     - 1.75
   * - 225
     - 77.1
     - 94.2
     - 1.49
     - 1.71
   * - 250
     - 73.6
     - 89.4
     - 1.51
     - 1.69
   * - 275
     - 70.2
     - 85.4
     - 1.54
     - 1.70
   * - 300
     - 66.9
     - 82.0
     - 1.58
     - 1.72
   * - 350
     - 60.9
     - 77.1
     - 1.67
     - 1.80
   * - 400
     - 55.8
     - 75.4
     - 1.79
     - 1.94
   * - 450
     - 51.5
     - 78.9
     - 1.94
     - 2.18

The lowest NF at 50 ohm is at 250 um, 0.03 dB below the built 300 um. That is
less than the 0.05 dB that would justify a change, so 300 um stays for the
redraw. It keeps 20 % headroom on Re(Zin) in both sweeps (66.9 ohm at ss_hot
and 7.67 mA, 65.5 ohm at tt and 7.8 mA). At tt and 7.8 mA, ``make sizing`` gives the same picture (250 um, 0.04 dB below
300 um).

A gate-source capacitor Cex pulls Ropt down, and was tried on the whole
amplifier at ss_cold on the extracted core with the package. The cap_cmim was
placed in ``cells/lna.sp`` across gate and source on a copy of the project, so
that the drawn core stays extracted, and Lg and Ls were solved again for
Zin = 50 ohm at each value (``signoff sim signoff/hemla.toml sp noise --corner
ss_cold`` and ``python3 -m hemla.sizing --amplifier-only --corner ss_cold`` on
that copy, 2026-12-24, ``doc/runs/sizing_cex_ss_cold.txt``):

.. list-table::
   :header-rows: 1

   * - Cex (fF)
     - Lg (nH)
     - Ls (nH)
     - Zopt at rfin (ohm)
     - NF (dB)
     - S21, lowest in band (dB)
   * - none
     - 2.324
     - 0.792
     - 70.6 + j21.5
     - 1.70
     - 10.01
   * - 248
     - 1.790
     - 1.043
     - 60.9 - j6.8
     - 2.24
     - 7.95
   * - 905
     - 0.940
     - 1.371
     - 50.3 - j30.4
     - 3.90
     - 5.15

The 248 fF that the stage deck asks for is no longer enough once the input
pad is in the fit, and it already drops S21 below the specification's 9 dB.
Putting Ropt at rfin to 50 ohm takes 905 fF and costs 2.2 dB of NF and 4.9 dB
of S21. Cex is not fitted, the core current stays where it is, and the sizing
target stays open in the pending list with the three attempts above.
