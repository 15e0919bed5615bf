Design review
=============

Before design work, concrete cases were worked through the plan by hand
(headroom, range, stability and start-up at the worst corner, and the budgets).
A second reading of the plan added one more case (R2.1). The table keeps each
case that held for the plan, its severity, the fix, what covers it now, and its
state. Figures are from the runs named in the last column, all
on 2026-12-24 with every block on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - DR1
     - The model leaves out the pad and ESD, the rppd feed, the cascode and the
       output tank, and takes resistors at 290 K. At ss_hot it misses the
       transistors by 0.31 to 0.44 dB, over the 0.3 dB agreement row.
     - high
     - The model cascades every noise source of the bench at the die
       temperature. The rppd feed is 20 kohm (``bias_mirror``).
     - The feed is built. The model, the model_nf_agreement row and the test of
       its cascade are pending (``signoff/pending``: model).
   * - DR2
     - Ropt = 50 ohm through the lossy Lg needs 12 to 17 mA at a Cgs of 250 fF.
     - high
     - The current is fixed first (6.0 mA) and ``make sizing`` sweeps the width
       with Lg and its loss re-derived at each width.
     - ``doc/runs/sizing.txt``: Ropt falls from 106 ohm at 200 um to 74 ohm at
       400 um, and no input match exists from 450 um on. The chosen 300 um has
       Ropt 81.5 ohm. Open (pending: sizing-ropt). The fit is tested in
       ``tests/test_noiseparams.py``.
   * - DR3
     - Lg and Ls from Cgs alone ignore Cgd's Miller factor. S11 reads -4.3 dB.
     - high
     - Ls and Lg are solved from the simulated input impedance of the whole
       amplifier, M1 and M2 together at bias (``make sizing``, last step).
     - The s11 row at every corner: -24.0 dB worst, at ss_hot. Met on the
       schematic.
   * - DR4
     - ``pre_layout=0`` removes about a third of M1's Cgs, and S11 reads -7 to
       -9 dB on the extracted core.
     - high
     - Lg and Ls are re-derived on the extracted core. A Cex was tried in
       ``make sizing`` and not fitted (see the note on Ropt).
     - ``doc/runs/views_tt.txt`` and ``views_ss_hot.txt``: S11 is -10.7 and
       -10.2 dB at pre_layout=0 with Lg at 2.5 nH. With 2.8 nH both views hold
       -13.5 dB or better (``views_*_lg2n8.txt``). Open until the core is drawn
       (pending: s11-extracted).
   * - DR5
     - The bond wire and the vdd decap resonate with a Q near 18, and a coarse
       sweep steps over the dip in K.
     - high
     - The decap has a damped branch (30 pF behind its rppd) beside 10 pF
       undamped. K and Delta are taken on steps of at most 1 % (240 points a
       decade, checked by ``hemla.sparams.check_steps``).
     - The rollett_k and rollett_delta rows at every corner: K at least 2.09
       (ff_hot), \|Delta\| at most 0.9971. Met on the schematic.
   * - DR6
     - A slow ramp starts the reference through junction currents, so a dead
       start-up passes.
     - high
     - The startup testbench adds a release from the zero-current state (nbias
       at 0, pbias at vdd, by ``.ic``) and prints idd_ma for both runs.
     - The [[fault]] ``startup_dead`` (XMS1's gate on vss) is caught by the
       startup_current row: 4.3 uA at ss_cold.
   * - DR7
     - Coil loss with temperature, the replica's drain voltage, rppd and
       velocity saturation add up to more than 2 dB of S21 drift.
     - high
     - Q = 10 at every temperature, a cascoded replica, and a reference whose
       unit device is M1 at its length and current density.
     - The s21_drift row: 0.39 dB worst (ff_hot). ``make sweep-temp``
       (``doc/runs/sweep_temp_tt.txt``): S21 from 13.46 to 13.16 dB.
   * - DR8
     - Constant gm makes Vov largest when hot, so M1 can leave saturation at
       ss_hot.
     - medium
     - Headroom is read from the operating point at ss_hot, at ff with 1.08 V
       and 105 C, and at ss_cold for the reference.
     - ``doc/runs/oppoint_*.txt``: every transistor but the start-up switches
       is above Vdsat. M1 has 1.69 Vdsat at ss_hot and 1.26 Vdsat at the
       crossing, short of the plan's 2 (pending: headroom-m1).
   * - DR9
     - A slip in the feed moves no figure of the model, and a slip in M1 moves
       the model and the bench together.
     - medium
     - The model fault is a slip in the core current or the feed that moves
       model.iip3_dbm or both noise figures past a row.
     - Pending with the model (pending: model-fault).
   * - DR10
     - signoff checks no sign on dB figures, so a negative difference passes.
     - medium
     - Every difference is printed as an absolute value.
     - ``tests/test_post.py::test_drift_prints_absolute_change`` with the hot
       sweep 2.3 dB above and below the cold one.
   * - R2.1
     - The damped decap's resistor sits in series with Ld at RF. With 20 pF
       behind 7 ohm alone, S21 at ss_hot falls from 12.3 to 10.1 dB (the fault
       run of ``signoff run``).
     - high
     - 10 pF undamped holds Ld's supply end, and the damped branch (30 pF) stays
       beside it.
     - The own row s21_budget (at least 11 dB, the plan's worst-corner budget)
       and the [[fault]] ``decap_damped_only``, which that row catches at
       ss_hot.
