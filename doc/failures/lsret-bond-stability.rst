The amplifier is potentially unstable once lsret has its own bond
================================================================

Seen
----
The testbenches tied the lna's lsret port straight to node 0, so Ls and the
cascode gate's bypass Ccas returned through no inductance. With lsret on its own
two downbonds (0.2 nH, 0.1 ohm) and the circuit otherwise unchanged, K falls to
0.450 at tt and 0.279 at ss_cold near 9.3 GHz, mu to 0.927 to 0.943 near 8 GHz at
every corner, and S11 at ff_hot to -9.96 dB, over the specification's limit
(``doc/runs/package_lsret_baseline.txt``, extracted core, 2026-12-24).

Cause
-----
Ccas and the lsret bond are in series between M2's gate and the board, and they
resonate near 5.6 GHz. Above that frequency M2's gate is inductive, and a
common-gate stage with an inductive gate shows a negative resistance at its
drain, here near 9 GHz. The drain current returns through Ld, the supply decap
and the die's vss, so every bond between M2's gate and M1's source closes the
loop.

Fix
---
Ccas's bottom plate returns to vdd, where Ld returns the drain current, so lsret
carries Ls alone. ``XRdamp`` becomes about 25 ohm of rppd (w 8 um, l 0.5 um)
between vcas and Ccas, M2 narrows from 300 to 160 um (32 fingers), and Mdiode
from 2 to 1.2 um so that vcas follows M2's higher Vgs. The coils and Cs were then
re-derived on the extracted core with every bond in place, over a grid at all
five corners with and without one downbond lifted on each return
(``doc/runs/coils_bonded.txt``): Lg 2.45 nH, Ls 0.4 nH (0.6 nH of degeneration
with the bond), Ld 2.25 nH and Cs 14.5 um square (315 fF). The layout script
follows, and DRC and LVS are clean.

On that grid the chosen set gives S21 at least 11.42 dB, S11 at most -13.88 dB
in the band and -12.15 dB up to 5.825 GHz, S22 at most -10.87 dB, K at least
1.058, mu from 3 to 20 GHz at least 1.041, and K and mu from 20 to 40 GHz at least
1.005 and 1.051. With one downbond lifted on each return, K is at least 1.030 and
mu from 3 to 20 GHz at least 1.025.

What failed on the way
----------------------
All on the extracted core with every bond in place, 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Trial
     - Result
     - Run
   * - Lg 2.3 nH, Ls 0.4 nH, Ld 2.15 nH, Cs 13.5 um square, as first tried
       with the vdd return
     - Stable on every bond and lifted (K at least 1.032), but S21 10.93 dB at
       ff_hot, under the 11 dB row, because the narrower M2 leaves the tank
       centred above the band
     - ``signoff sim`` at five corners before Cs and Mdiode changed, not
       recorded. With Cs at 14.5 um the same Ld gives at least 11.10 dB
       (``doc/runs/coils_bonded.txt``)
   * - Ld 2.25 to 2.35 nH with Lg 2.3 nH
     - S21 up to 11.76 dB, but with one downbond lifted K falls to 0.74 to 0.96
       near 9.5 GHz
     - ``doc/runs/coils_bonded.txt``
   * - Rdamp of 5 to 20 ohm in place of 25 ohm
     - NF at tt falls from 1.88 to 1.65 dB at 5 ohm, but with one downbond
       lifted K falls to 0.92 at 20 ohm and 0.18 at 5 ohm near 9.4 GHz, and
       under 15 ohm K and mu fall under 1 on every bond too
     - ``doc/runs/rdamp_scan.txt``
   * - Rdamp of 30 to 50 ohm
     - No more margin with one downbond lifted (K 1.034 to 1.003), while NF at
       tt rises to 2.16 dB, S11 to -10.17 dB and mu from 3 to 20 GHz falls to
       1.004 at 50 ohm, because the bypass no longer holds M2's gate near 3 to
       8 GHz
     - ``doc/runs/rdamp_scan.txt``
   * - M2 at 240 um (48 fingers)
     - K with one downbond lifted 0.89 at ff_hot, and S22 -6.1 dB at ss_cold
     - ``signoff sim`` on a scratch copy, not recorded
   * - XMP3 at 160 um (8.9 mW at tt)
     - S21 at ss_hot rises by 0.03 dB only, so the current stays at 150 um
     - ``signoff sim`` grid, not recorded

What it costs
-------------
Rdamp's thermal noise sits in M2's gate, and an RC network cannot damp 9.4 GHz
without being as lossy at 5.25 GHz, because the real part of an RC impedance
never rises with frequency. At tt the noise figure is 1.88 dB against 1.74 dB
for the old circuit on the same package and 1.68 dB with lsret on the board, and
at ss_hot 2.44 dB against 2.20 and 2.13 dB (``doc/runs/corners_bonded.txt`` and
``doc/runs/package_lsret_baseline_noise.txt``). That is more than the 0.1 dB that
the re-derivation aimed at, and it stays listed in ``signoff/pending``
(``nf-bond-damping``). The narrower M2 raises Vgs2, so M1's headroom at the hot
corners is lower than before even with Mdiode narrowed (``headroom-m1``).
