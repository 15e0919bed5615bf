Design review
=============

Before design work, concrete cases were worked through the plan by hand
(headroom, range, stability and start-up at the worst corner, and the budgets).
A second reading of the plan added R2.1, and a review of the first circuit added
R3.1 to R3.5. The table keeps each case that held, its severity, the fix, what
covers it now, and its state. Figures are from the runs named in the last
column, all on 2026-12-24. Rows that name the extracted core simulate the
netlist extracted from ``build/gds/lna_core.gds``, and the others the schematic.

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
     - The model_nf_agreement row at every corner: 0.0025 dB worst (ss_hot) on
       the extracted core (``doc/runs/model_corners.txt``). The cascade is
       tested on a matched pad, by Friis and on a lossless element
       (``tests/test_twoport.py``). Closed.
   * - DR2
     - Ropt = 50 ohm through the lossy Lg needs 12 to 17 mA at a Cgs of 250 fF.
     - high
     - The current is fixed first (6.0 mA) and ``make sizing`` sweeps the width
       with Lg and its loss re-derived at each width.
     - Three recorded attempts (``doc/failures/ropt-through-lg.rst``): width
       at 6.0 mA, then width and current up to 7.06 and 7.82 mA, the ceilings
       that the power row's worst sample allows. Ropt at the built 300 um is
       81.5 ohm (default view) and 107.3 ohm (``pre_layout=0``), and the whole
       amplifier seen from rfin gives 81.2 ohm on the schematic and 76.2 ohm on
       the extracted core (``doc/runs/sizing_final.txt``). Open (pending:
       sizing-ropt). The fit is tested in ``tests/test_noiseparams.py``.
   * - DR3
     - Lg and Ls from Cgs alone ignore Cgd's Miller factor. S11 reads -4.3 dB.
     - high
     - Ls and Lg are solved from the simulated input impedance of the whole
       amplifier, M1 and M2 together at bias (``make sizing``, last step).
     - The s11 row at every corner: -18.26 dB worst (ff_cold) on the extracted
       core (``doc/runs/signoff_hemla.txt``).
   * - DR4
     - ``pre_layout=0`` removes about a third of M1's Cgs, and S11 reads -7 to
       -9 dB on the extracted core.
     - high
     - Lg and Ls are re-derived on the extracted core through ``signoff sim``
       (``python3 -m hemla.coils``). Lg 2.5 nH and Ls 0.5 nH hold both views.
     - ``doc/runs/coils.txt``: S11 is -18.45 dB or better on the extracted core
       and -19.25 dB or better on the schematic at every corner. Closed.
   * - DR5
     - The bond wire and the vdd decap resonate with a Q near 18, and a coarse
       sweep steps over the dip in K.
     - high
     - The decap has a damped branch (30 pF behind its rppd) beside 10 pF
       undamped. K and Delta are taken on steps of at most 1 % (240 points a
       decade, checked by ``hemla.sparams.check_steps``).
     - The rollett_k and rollett_delta rows at every corner, on the extracted
       core: K at least 1.33 (ff_cold), \|Delta\| at most 0.9971. The drawn
       pair's drain coupling needed a damped cascode gate first
       (``doc/failures/cascode-colpitts.rst``).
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
       unit device has M1's W/L and current density. Its length is 1.04 um,
       not M1's 0.13 um, because the short pair set most of the core current's
       spread (``doc/failures/core-current-spread.rst``).
     - The s21_drift row on the extracted core: 0.51 dB worst (ss_hot). ``make sweep-temp``
       on the extracted core at tt (``doc/runs/sweep_temp_tt_extracted.txt``):
       S21 from 12.12 dB at -40 C to 12.55 dB between 70 and 85 C.
   * - DR8
     - Constant gm makes Vov largest when hot, so M1 can leave saturation at
       ss_hot.
     - medium
     - Headroom is read from the operating point at ss_hot, at ff with 1.08 V
       and 105 C, and at ss_cold for the reference.
     - ``doc/runs/corner_ss_hot.txt`` and ``crossing_*.txt``: M1 has 1.51
       Vdsat at ss_hot and 1.15 Vdsat at ff, 1.08 V, 105 C, short of the plan's
       2, where gm is 67.9 mS and gds 8.2 mS against 60.2 and 4.2 mS at tt.
       Every row keeps its margin there (S21 11.93 dB, NF 2.07 dB, S11
       -19.5 dB, schematic). Open (pending: headroom-m1). Mbc sits at 0.87
       Vdsat at ff, wcs, -40 C with the mirror ratio intact (pending:
       crossing-mbc).
   * - DR9
     - A slip in the feed moves no figure of the model, and a slip in M1 moves
       the model and the bench together.
     - medium
     - The model fault is a slip in the core current or the feed that moves
       model.iip3_dbm or both noise figures past a row.
     - The [[fault]] ``core_current_tenth`` (the reference's output mirror at
       a tenth of its width) fails the own row model_nf (model NF at most
       4.0 dB) at four corners, 5.72 dB at ss_hot, while the testbench's nf
       row fails with it and model_nf_agreement holds at 0.006 dB
       (``doc/runs/model_fault.txt``, confirmed with ``signoff sim`` on the
       patched copy). Closed.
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
       and the [[fault]] ``decap_damped_only``, which that row catches on the
       extracted core at all five corners (9.21 dB at ss_cold,
       ``doc/runs/signoff_hemla.txt``).
   * - R3.1
     - The model would take M1's noise parameters from the sizing fit, which
       already holds Lg, Ls and M2, and cascade them again: 0.5 to 0.6 dB high
       at ss_hot.
     - high
     - The model fits its own device block (the core between gate and source,
       biased by its mirror at the corner) and cascades only what lies outside.
     - ``tests/test_model.py``: Lg and Ls cascaded onto the device block's
       fit give 1.625 and 1.474 dB against 1.627 and 1.476 dB from ngspice on
       the same network (schematic, tt). The device block's source port needs
       its own noise currents (``doc/failures/model-source-port-noise.rst``).
       Closed.
   * - R3.2
     - Once the core is drawn, a fault planted in its schematic alone moves
       nothing, because every bench simulates the extracted netlist.
     - high
     - A fault inside the drawn core patches ``cells/lna_core.sp`` and
       ``layout/lna_core.py`` together and is rebuilt by ``make layout``.
     - ``decap_damped_only`` (cell and layout, LVS still matches, s21_budget
       at 9.21 dB at ss_cold in the fault run) and
       ``replica_finger_missing`` (layout only, caught by LVS in
       ``signoff/lna_core.toml``). Both are [[fault]] entries that signoff
       plants in a copy.
   * - R3.3
     - The coil search of ``make sizing`` ran its own decks on the schematic,
       so on the drawn core it would return the schematic's coils.
     - high
     - The search runs through ``signoff sim ... sp --at lgate=... --at
       lsource=...``, which simulates the extracted core (``hemla/coils.py``,
       also the last step of ``make sizing``).
     - ``doc/runs/coils.txt`` with both views at every corner, and the s11 row
       on the extracted core.
   * - R3.4
     - The two-tone check of the model's IIP3 skipped ss_cold, where the
       constant-gm bias gives the least current per gm.
     - medium
     - The recorded two-tone run covers tt, ss_hot and ss_cold.
     - ``doc/runs/twotone.txt``: 2.65, 1.13 and 2.06 dBm at tt, ss_hot and
       ss_cold on the extracted core, so ss_hot is lowest, not ss_cold. The
       model reads 6.4 to 8.7 dB high (pending: model-iip3-two-tone,
       ``doc/failures/model-iip3-optimistic.rst``).
   * - R3.5
     - Ropt was sized on the default device view, while every binding row
       runs on the extracted core at ``pre_layout=0``.
     - medium
     - The sizing runs on both device views, and the whole amplifier is fitted
       on the schematic and on the extracted core.
     - ``doc/runs/sizing_long_pair.txt`` and ``sizing_long_pair_prelayout0.txt``
       (81.5 and 107.3 ohm at 300 um), ``doc/runs/sizing_final.txt`` (81.2 ohm
       on the schematic, 76.2 ohm on the extracted core). Extraction adds
       wiring and coupling to the gate and source that ``pre_layout=0`` alone
       leaves out, so the extracted figure sits below both device views.
