The drawn output match moves S22 at ss_cold
===========================================

Seen
----
With Cs drawn at the schematic's 14.5 um square and extracted, and the 10 fF
wire estimate on rfout removed, S22 at ss_cold rose from -10.87 dB to
-10.15 dB at 5.35 GHz, 0.15 dB inside the -10 dB row. S21 at ss_cold fell
from 11.42 to 11.38 dB. The runs were ``signoff sim ... sp --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold`` on a scratch configuration equal to the
amplifier's, with the committed core extracted, on 2026-12-25.

Cause
-----
Magic finds 5.4 fF from rfout to vss, most of it the MIM's bottom plate,
6.1 fF from drain to vss in the drain lead and its landing, and 2.2 fF across
Cs. The schematic had 10 fF on rfout and nothing on the drain, so the drawn
block moves capacitance from the 50 ohm side into the Ld tank.

Fix
---
Cs was swept on the extracted match at the five corners. The worst figures
over the corners are:

.. list-table::
   :header-rows: 1

   * - Cs side (um)
     - S21 (dB)
     - S11 (dB)
     - S22 (dB)
     - S11 to 5.825 GHz (dB)
   * - 14.5, schematic with 10 fF
     - 11.42
     - -13.88
     - -10.87
     - -12.15
   * - 13.8
     - 11.55
     - -12.81
     - -12.83
     - -11.42
   * - 14.0
     - 11.51
     - -13.22
     - -11.92
     - -11.70
   * - 14.3
     - 11.43
     - -13.87
     - -10.78
     - -12.13
   * - 14.5
     - 11.38
     - -14.31
     - -10.15
     - -12.42
   * - 15.0
     - 11.24
     - -15.52
     - -8.83
     - -13.14

A smaller Cs trades S11 for S22, and S11 up to 5.825 GHz, which the second
band shares, falls fastest. Cs is 14.3 um square, the size that brings every
worst figure back within 0.1 dB of the schematic's. 13.8 um gives the most
margin on both -10 dB rows (2.8 dB each) but leaves S11 to 5.825 GHz at
-11.42 dB at ff_cold.

The bottom plate is on rfout. With it on the drain, 14.3 um reads S22 of
-10.68 dB and S21 of 11.43 dB at ss_cold, 0.1 dB worse in S22.
