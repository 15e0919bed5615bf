Design review
=============

Before design work, concrete cases were worked through the plan by hand
(headroom, range, stability and start-up at the worst corner, and the budgets).
A second reading of the plan added R2.1, a review of the first circuit added
R3.1 to R3.5, a review of the signed-off amplifier added R4.1 to R4.12, and a
review of the plan for the package, the drawn blocks and the modes added R5.1
to R5.4, a review of the amplifier on its package added R6.1 to R6.6, and a
review of the next steps' plan added R7.1 to R7.6. The table keeps each case that held, its severity, the fix, what
covers it now, and its state. Figures are from the runs named in the last
column, on 2026-12-24, or on 2026-12-25 where the row names the redrawn core.
Rows that name the extracted core simulate the netlist extracted from
``build/gds/lna_core.gds``, and the others the schematic. Since the redraw,
cgm_ref and out_match are drawn and extracted too.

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
     - The model_nf_agreement row at every corner: 0.007 dB worst (ff_hot) on
       the extracted core with the package (``doc/runs/signoff_hemla.txt``). The cascade is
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
     - The s11 row at every corner: -12.19 dB worst (ff_hot) on the extracted
       core with the package (``doc/runs/signoff_hemla.txt``).
   * - DR4
     - ``pre_layout=0`` removes about a third of M1's Cgs, and S11 reads -7 to
       -9 dB on the extracted core.
     - high
     - Lg and Ls are re-derived on the extracted core through ``signoff sim``
       (``python3 -m hemla.coils``), now with the package. Lg 2.3 nH and Ls
       0.5 nH hold both views.
     - ``doc/runs/coils.txt``: S11 is -12.19 dB or better on the extracted core
       and -12.69 dB or better on the schematic at every corner. Closed.
   * - DR5
     - The bond wire and the vdd decap resonate with a Q near 18, and a coarse
       sweep steps over the dip in K.
     - high
     - The decap has a damped branch (30 pF behind its rppd) beside 10 pF
       undamped. K and Delta are taken on steps of at most 1 % (240 points a
       decade, checked by ``hemla.sparams.check_steps``).
     - The rollett_k, rollett_delta and mu rows at every corner, on the
       extracted core with the package: K at least 1.039 (ff_cold),
       \|Delta\| at most 0.9971, mu at least 1. The drawn pair's drain coupling
       needed a damped cascode gate first (``doc/failures/cascode-colpitts.rst``).
   * - DR6
     - A slow ramp starts the reference through junction currents, so a dead
       start-up passes.
     - high
     - The startup testbench adds a release from the zero-current state (nbias
       at 0, pbias at vdd, by ``.ic``) and prints idd_ma for both runs.
     - The [[fault]] entries ``startup_dead`` and ``startup_dead_time`` (XMS1's
       gate on vss) are caught by the startup_current row (4.3 uA at ss_cold)
       and, since R4.2, by the startup_time row (1000 us).
   * - DR7
     - Coil loss with temperature, the replica's drain voltage, rppd and
       velocity saturation add up to more than 2 dB of S21 drift.
     - high
     - Q = 10 at every temperature, a cascoded replica, and a reference whose
       unit device has M1's W/L and current density. Its length is 1.04 um,
       not M1's 0.13 um, because the short pair set most of the core current's
       spread (``doc/failures/core-current-spread.rst``).
     - The s21_drift row on the extracted core with the package: 0.24 dB
       worst (ss_hot and ss_cold, ``doc/runs/signoff_hemla.txt``). ``make
       sweep-temp`` on the extracted core at tt before the package
       (``doc/runs/sweep_temp_tt_extracted.txt``): S21 from 12.12 dB at -40 C
       to 12.55 dB between 70 and 85 C.
   * - DR8
     - Constant gm makes Vov largest when hot, so M1 can leave saturation at
       ss_hot.
     - medium
     - Headroom is read from the operating point at ss_hot, at ff with 1.08 V
       and 105 C, and at ss_cold for the reference.
     - ``doc/runs/corner_ss_hot.txt`` and ``crossing_*.txt`` with the package
       and the 140 um output mirror: M1 has 1.38 Vdsat at ss_hot and 1.03
       Vdsat at ff, 1.08 V, 105 C, short of the plan's 2, where gm is 73.0 mS
       and gds 10.5 mS, and Mb sits at 0.90 Vdsat. Every row keeps its margin
       there (S21 11.74 dB, NF 1.96 dB, S11 -12.65 dB, schematic). Open
       (pending: headroom-m1). Mbc sits at 0.97 Vdsat at ff, wcs, -40 C
       (pending: crossing-mbc).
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
       extracted core at all five corners (9.75 dB at ss_cold with the
       package, ``signoff sim`` on the patched copy, 2026-12-24).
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
       at 9.75 dB at ss_cold on the patched copy) and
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
     - ``doc/runs/twotone.txt``, with the package: single points at -25 dBm a
       tone give 3.4, 1.6 and 2.6 dBm at tt, ss_hot and ss_cold on the
       extracted core, so ss_hot is lowest, not ss_cold. The five-point fit
       stops on its slope check at tt. The model reads 6 to 8 dB high
       (pending: model-iip3-two-tone,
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
   * - R4.1
     - Every testbench returned the die's vss to an ideal node. With 0.25 nH
       and 0.125 ohm of ground, K falls to 0.85 at tt and 0.64 at ss_cold.
     - high
     - Every testbench carries ``models/package.sp``: the die's vss through
       0.2 nH and 0.1 ohm, and lsret on its own bond since R6.1.
     - The rollett_k, rollett_delta, mu and kick rows at every corner on the
       extracted core with vdd, vss and lsret on their bonds, and the rows of
       R6.1 to R7.3 below. The margin of K toward 20 GHz and above is set by the
       pads sharing the die's vss (``doc/failures/package-ground.rst``).
   * - R4.2
     - settle_us came from the supply ramp, where junction currents start the
       reference late, so a dead start-up read 9.53 us against 9.24 us intact.
     - high
     - settle_us is taken from the release from the zero-current state against
       the ramp run's final current, on the same amplifier, and a release that
       never settles reads 1000 us (``hemla/startup.py``).
     - The [[fault]] entries ``startup_dead`` and ``startup_dead_time`` fail
       both start-up rows at ss_cold: 0.0043 mA and 1000 us
       (``doc/runs/startup_fault_ss_cold.txt``). Intact, the release settles in
       0.32 us at ss_cold, the slowest corner (``doc/runs/signoff_hemla.txt``).
   * - R4.3
     - The reference's loop stability was only claimed in a comment.
     - medium
     - A loop command bench breaks the positive loop at the mirror PMOS's
       gate, found by its connections, on the whole amplifier at bias, and
       reads the return ratio from 1 kHz to 10 GHz by double injection.
     - The own row reference_loop (at most 0.6) at every corner: 0.443 worst
       (ss_hot), largest at 1 kHz (``doc/runs/loop_corners.txt``). At ff with
       wcs passives, 1.32 V and -40 C, kick sits at 79 mV and XMS1 carries
       1e-5 of the branch current, so the start-up is off
       (``doc/runs/startup_idle.txt``).
   * - R4.4
     - Sign-off extracts capacitance only, and wiring resistance costs 0.67 dB
       of NF and 1.2 dB of S21 at tt. M1's gate reaches its fingers through
       7 to 13 ohm.
     - high
     - The redraw of the core with a gate bus, straps and printed path
       resistances, and a recorded run with ``parasitics = "rc"``.
     - Redrawn core: M1's gate has a Metal2 bus on each gate bar with a Via1
       at every finger, fed from the middle, 0.90 ohm from the port to the
       fingers at the high-resistance corner, as ``make layout`` prints it.
       ``make resistance`` (``doc/runs/resistance.txt``): wiring resistance
       adds 0.141 dB of NF and takes 0.244 dB of S21 at tt, and 0.188 dB and
       0.321 dB at ss_hot, against goals of 0.15 and 0.3 dB. At ss_hot the
       NF goes to M2's gate (0.070 dB), M1's gate (0.052 dB) and the mid node
       (0.039 dB), and the S21 to the mid node (0.155 dB). Closed; the NF
       budget with wiring resistance is open (pending: nf-wiring).
   * - R4.5
     - The finger strips and the mid bar carry 1.06 and 2.07 mA/um at the
       highest core current, over the kit's 1 and 2 mA/um.
     - medium
     - Straps, a wider mid bar or a merged-diffusion cascode in the redraw.
     - Redrawn core at 11.0 mA (R6.4): M1's strips are strapped on Metal2
       over half their length each, M2 runs 80 fingers of 2 um on Metal1
       alone, and the mid bar runs on Metal3 to Metal5. Metal1 at most
       0.873 mA/um, Metal2 to Metal5 at most 1.610 mA/um, a via cut at most
       0.275 mA, each printed by ``make layout``. Straps beside every strip
       made the cascode oscillate (``doc/failures/core-strap-coupling.rst``).
       The merged-diffusion cascode was drawn and loses 0.2 dB of S21
       (``doc/runs/merged_cascode.txt``). Closed.
   * - R4.6
     - The replica Mb sees other surroundings than M1 in the drawn core.
     - medium
     - Mb between M1's fingers, or at its end with dummies on both sides, in
       the redraw.
     - Redrawn core: Mb is four fingers between two shorted dummies at M1's
       0.51 um pitch at M1's end, so each of its fingers has a gate on either
       side at the pitch that M1's inner fingers see, and an even count runs
       half its current each way, as M1's does. Mbc is on its own island.
       The kit's model cannot show the surroundings; the 300-sample mismatch
       run on the drawn blocks is in ``doc/runs/mismatch_tt_300_drawn.txt``.
       Closed.
   * - R4.7
     - The ptap ring is the core's only substrate tie, and Metal5 under the MIM
       array is over its density maximum.
     - medium
     - Ties around Cin, Rfeed and the decap, and Metal5 within M5.k, in the
       redraw.
     - Redrawn core: a ptap ring around Cin, ptap strips on both sides of
       Rfeed and in every gap of the decap array, tied to the decap's vss
       line. Metal5 reads 57.85 % in the kit's density deck
       (``make density``, ``doc/runs/density.txt``), and ``make rules``
       measures LU.b and M5.k on every drawn block. Closed.
   * - R4.8
     - The model's NF agreement checks a partition of the netlist, not a model.
     - high
     - The model from the FET's noise currents and their correlation.
     - Later: the model's rebuild. Open (pending: model-fet-equations). The
       blocks keep an ideal ground, and the packaged amplifier's S21 sits
       0.43 dB (schematic) to 0.71 dB (extracted) under the model's at tt
       (``doc/failures/model-package-ground.rst``, pending:
       model-package-ground).
   * - R4.9
     - The textbook Zin line is fed and explained wrongly.
     - medium
     - The pi form with each step printed.
     - Later: the model's rebuild. Open (pending: model-fet-equations).
   * - R4.10
     - The model's IIP3 is 7 to 9 dB high, and its diagnosis misreads an
       element.
     - high
     - A Volterra analysis and a two-tone run at all five corners.
     - Later: the model's rebuild. Open (pending: model-iip3-two-tone).
   * - R4.11
     - The sizing note blamed M1's source junction for capping Re(Zin), and
       the whole-amplifier fit left out the input pad.
     - medium
     - The note is rewritten on measurements that take each candidate out
       alone: Cgd caps the peak (47.1 ohm at 450 um and 6 mA, 191.9 ohm with
       Cgd cancelled, 47.9 ohm without the junction). The fit includes the
       pad and the package.
     - ``doc/failures/ropt-through-lg.rst`` and ``doc/runs/sizing_zin_study_tt.txt``.
       Zopt at rfin with the pad is 71.5 + j24.9 ohm (schematic) and 68.0 +
       j20.7 ohm (extracted) as built (``doc/runs/sizing_amplifier_tt.txt``).
       The Cex route costs 2.2 dB of NF and 4.9 dB of S21 at ss_cold
       (``doc/runs/sizing_cex_ss_cold.txt``). 250 um beats 300 um by 0.03 dB at
       ss_hot at the power ceiling, under the 0.05 dB that would call for a
       redraw (``doc/runs/sizing_ceiling_ss_hot.txt``). Open (pending:
       sizing-ropt).
   * - R4.12
     - A user designs with the model's IIP3 and cannot integrate the part from
       the datasheet.
     - medium
     - The datasheet and README rewritten for integration.
     - Later: with the model's rebuild. Open (pending: datasheet-integration).
       The datasheet's port table now names lsret and the package.
   * - R5.1
     - With Ls on its own bond and Ccas on the die's vss, K is 0.58 at
       ss_cold.
     - high
     - Ccas returned to lsret, which held only while lsret sat on the board.
       Superseded by R6.1: Ccas now returns to vdd. The supply decap stays on
       the die's vss.
     - On a copy with Ccas on the die's vss, K is 0.735 at tt and 0.41 at
       ss_cold with 0.4 nH (``doc/runs/ccas_on_vss.txt``, schematic). With the
       decap on lsret, K is 0.950 at tt (``doc/runs/package_variants.txt``).
       Closed by R6.1.
   * - R5.2
     - The band bank costs more than budgeted and may buy nothing against a
       fixed Ld.
     - high
     - The bank is kept only where it beats the best fixed Ld.
     - Later: the step that adds the second band. Open (pending: band).
   * - R5.3
     - The 11 dB S21 row does not close on the package with the bank.
     - high
     - The package and the Ccas return first, then Lg and Ls re-derived, then
       the band work from that budget.
     - The s21_budget row on the package with every bond: 11.42 dB worst
       (ss_cold) with Lg 2.45 nH, Ls 0.4 nH, Ld 2.25 nH and the 150 um output
       mirror (``doc/runs/corners_bonded.txt``). The bank's cost is later work
       (pending: band).
   * - R5.4
     - Holding the start-up off in power-down draws current.
     - medium
     - An en-gated NMOS in series with XMS1's source, and the vcas stack opened
       at its top.
     - Later: the step that adds the enable. Open (pending: enable).
   * - R6.1
     - Every testbench tied lsret to node 0. With lsret on its own 0.2 nH
       bond, K is 0.450 at tt and 0.279 at ss_cold near 9.3 GHz, mu 0.93
       near 8 GHz, and S11 -9.96 dB at ff_hot.
     - high
     - lsret reaches the board through its own two downbonds in
       ``models/package.sp`` (lret, rret) in every testbench and
       whole-amplifier deck. Ccas returns to vdd through 25 ohm of rppd, M2
       is 160 um, Mdiode 1.2 um, and Lg, Ls, Ld and Cs are re-derived on every
       bond (``doc/failures/lsret-bond-stability.rst``).
     - The failing baseline (``doc/runs/package_lsret_baseline.txt``). On the
       new circuit, rollett_k 1.058, mu_gain 1.041 and s11 -13.88 dB worst at
       every corner (``doc/runs/corners_bonded.txt``, extracted core). The
       ``ccas_on_lsret`` fault fails rollett_k, mu_gain and kick. The NF costs
       more than the re-derivation aimed at (pending: nf-bond-damping).
   * - R6.2
     - mu's least value sits at 0.1 GHz, where the blocking capacitors hold it
       near 1 in any design.
     - medium
     - The sp testbench prints each least value with its frequency, and mu
       from 3 to 20 GHz under its own name.
     - The own row mu_gain (at least 1.02, see R7.1): 1.041 worst (ff_cold).
   * - R6.3
     - K's least value was the sweep's last point at 20.1 GHz, still falling.
     - medium
     - The sp testbench sweeps to 40 GHz.
     - The own rows k_high and mu_high from 20 to 40 GHz (R7.3). K falls to
       1.005 at 40.2 GHz, where \|S21\| and \|S12\| are both near 0.85
       (ff_hot): the pads' shared ground couples the ports almost without
       loss, a reciprocal path that brings K toward 1 from above. mu there
       stays at 1.051 or more (``doc/runs/corners_bonded.txt``).
   * - R6.4
     - The highest core current was named at the wrong crossing.
     - medium
     - The current density budget takes the highest current found by a run.
     - On the redrawn core M1 carries 10.58 mA at ff_hot
       (``doc/runs/oppoint_ff_hot.txt``, schematic), the highest of the
       corners and crossings, and the worst of 20 samples there draws 3.5 %
       more supply current than nominal on the drawn blocks
       (``doc/runs/current_ff_hot_20.txt``). ``layout/lna_core.py`` sizes
       its straps for 11.0 mA. Closed.
   * - R6.5
     - ``make twotone`` and ``make datasheet`` stopped on the package.
     - high
     - IIP3 from a fit of the complex IM3 phasors to a A^3 + b A^5 over tones
       20 dB above a measured numerical floor, at all five corners.
     - ``make twotone`` on the redrawn core with every bond fits all five
       corners: 2.67, -0.42, 2.14, 0.77 and 4.10 dBm at tt, ss_hot, ss_cold,
       ff_hot and ff_cold, residuals at most 0.043 (``doc/runs/twotone.txt``).
       ``make datasheet`` finishes and writes the datasheet from the
       sign-off record and that run. The model still reads 2.8 to 7.6 dB high
       (pending: model-iip3-two-tone).
   * - R6.6
     - The kick testbench read about 1e-7 on stable and unstable variants
       alike, with both ports in 50 ohm.
     - medium
     - The kick runs again with the ports in lossless inductors that make the
       unstable variant's reflections largest (R7.4).
     - The kick row and the ``ccas_on_lsret_kick`` fault: intact at most
       8.9e-4 at every corner on both bond values, the fault 1.07 to 30.2
       (``doc/runs/kick_fault.txt``).
   * - R7.1
     - A mu row from 1 GHz at 1.02 fails any design, because the blocking
       capacitors hold mu near 1 up to about 2.4 GHz.
     - high
     - The own mu row at 1.02 runs from 3 to 20 GHz.
     - mu_gain at every corner: 1.041 to 1.061 on the core as first drawn, 1.033
       to 1.053 on the redrawn core (``doc/runs/signoff_hemla.txt``).
   * - R7.2
     - Band 0 may be left no room for the second band, and the 11 dB row had
       an escape to the pending list.
     - high
     - The 11 dB row stays gating. The input is re-derived toward the second
       band, with S11 recorded up to 5.825 GHz. More current is allowed up to
       9.0 mW nominal where it is needed.
     - s21_budget 11.42 dB worst (ss_cold), S11 up to 5.825 GHz at most
       -12.15 dB at every corner (``doc/runs/corners_bonded.txt``). XMP3 at
       150 um gives 8.57 mW at tt and 8.96 mW in the worst of 20 samples. 160
       um bought 0.03 dB of S21, so the current stayed there. On the redrawn
       core s21_budget reads 11.33 dB (ss_hot) at 8.90 mW, 9.29 mW in the
       worst sample, with Mb trimmed for the current that row needs, and S11
       up to 5.825 GHz at most -11.24 dB (ff_cold), short of the -12 dB aim
       (``doc/runs/signoff_hemla.txt``, ``doc/runs/corners_drawn.txt``,
       ``doc/runs/coils_redraw.txt``).
   * - R7.3
     - Stability with a downbond lifted and above 20 GHz was only recorded.
     - high
     - Own rows k_lifted and mu_lifted (0.4 nH and 0.2 ohm on the die's vss
       and lsret, through ``at``), k_high and mu_high from 20 to 40 GHz, at
       every corner.
     - k_lifted 1.030 (ff_hot) and mu_lifted 1.025 (ff_cold) worst, k_high
       1.005 and mu_high 1.051 (``doc/runs/corners_bonded.txt``). Rdamp stays
       at 25 ohm, because 20 ohm lets K with one downbond lifted fall to 0.92
       (``doc/runs/rdamp_scan.txt``). On the redrawn core, with the coils
       re-derived: k_lifted 1.028 (ff_hot), mu_lifted 1.018 (ff_cold), k_high
       1.005 and mu_high 1.049 (``doc/runs/signoff_hemla.txt``). Rdamp stays,
       since the redrawn core with Rdamp shorted reads K 0.37 to 0.53 near
       10 GHz (``doc/runs/rdamp_redrawn.txt``), as every pair drawn in the
       comparison did (``doc/runs/merged_cascode.txt``).
   * - R7.4
     - The kick's reactive terminations could be chosen to catch nothing.
     - medium
     - The terminations are computed once by ``python3 -m hemla.kick`` from
       the ``ccas_on_lsret`` fault's S-parameters at its least K (0.173 at
       9.26 GHz, ss_cold, one downbond lifted) and fixed in the deck: 5.25 nH
       at rfin and 1.96 nH at rfout.
     - ``doc/runs/kick_terminations.txt`` and ``doc/runs/kick_fault.txt``: the
       intact design and the fault on the same terminations, on both bond
       values at every corner.
   * - R7.5
     - The two-tone fit had no window where IM3's slope is 3.
     - high
     - The phasor fit of R6.5, with its floor and CPU time stated.
     - The floor is each point run again at reltol=1e-5, and a product counts
       where it stands 20 dB above the change (40 of the run's 88 CPU
       minutes). Tests feed the fit a known cubic plus quintic, with a
       factor of 2 and a wrong sign of the quintic term caught
       (``tests/test_twotone.py``).
   * - R7.6
     - The reference's faults stop being caught once it is drawn, because they
       patch only its schematic.
     - medium
     - Both faults patch ``layout/cgm_ref.py`` with the cell, with
       ``build = "make layout"``.
     - ``signoff run signoff/hemla.toml`` on the drawn reference:
       startup_dead reads 0.0025 mA at ss_cold, startup_dead_time 1000 us, and
       core_current_tenth a model NF of 5.53 dB at ss_hot
       (``doc/runs/signoff_hemla.txt``). Closed.
