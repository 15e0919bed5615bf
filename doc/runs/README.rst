Recorded runs
=============

These runs are made outside CI. Each file starts with the command that made it
and the date. The first line also names the state of the cells that a run used
and whether lna_core was simulated from its schematic or extracted from the
drawn core. Runs through ``signoff sim`` or ``signoff run`` use the extracted
core unless they say ``--schematic``. The others use the project's own decks
on the schematic.

.. list-table::
   :header-rows: 1

   * - File
     - Command
     - What it shows
   * - ``sizing.txt``
     - ``make sizing`` (tt)
     - Ropt, NFmin and the input match of M1 and M2 against width at 6.0 mA,
       then against Cex at 300 um, then Ls and Lg of the whole amplifier
   * - ``views_tt.txt``, ``views_ss_hot.txt``
     - ``python3 -m hemla.views --corner CORNER``
     - S11, S21, S22 and NF with M1 and M2 at the default view and at
       ``pre_layout=0`` with 20 fF of gate wiring
   * - ``views_tt_lg2n8.txt``, ``views_ss_hot_lg2n8.txt``
     - the same with ``--lgate 2.8n``
     - An Lg that holds S11 on both views
   * - ``sweep_temp_tt.txt``
     - ``make sweep-temp`` (tt)
     - NF and S21 in 5 C steps from -40 to 105 C
   * - ``oppoint_ss_hot.txt``, ``oppoint_ss_cold.txt``, ``oppoint_ff_1v08_105c.txt``
     - ``python3 -m hemla.oppoint --corner CORNER [--vdd 1.08]``
     - Id, Vgs, Vds and Vdsat of every transistor
   * - ``startup_fault_ss_cold.txt``
     - ``signoff sim ... startup --corner ss_cold`` on a copy with
       ``tests/faults/startup_dead.patch``
     - The ramp starts the faulty reference through junction currents, the
       release from the zero-current state stays at 4.3 uA and never settles
       (settle_us 1000 us), so startup_current and startup_time both fail
   * - ``startup_corners.txt``
     - ``signoff sim signoff/hemla.toml startup --corner
       tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2``
     - Start currents, power and the release's settling time at the five
       corners, with 20 mismatch samples at each
   * - ``startup_idle.txt``
     - ``python3 -m hemla.idle NAMES``, then ``python3 -m hemla.crossings
       ff_wcs_cold``
     - Kick's voltage and XMS1's current against the reference's after the
       ramp, at the crossings and corners; the start-up is off at all of them
   * - ``loop_corners.txt``
     - ``signoff sim signoff/hemla.toml loop --corner
       tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2``
     - The return ratio of the reference's positive loop at the five corners,
       and its magnitude from 1 kHz to 10 GHz
   * - ``sizing_current.txt``, ``sizing_current_prelayout0.txt``
     - ``python3 -m hemla.sizing [--view pre_layout=0]`` (tt)
     - The second sizing attempt: width and core current (6.0 to 7.0 mA,
       the ceiling set by the worst of the power row's 20 samples), both
       device views
   * - ``sizing_long_pair.txt``, ``sizing_long_pair_prelayout0.txt``
     - ``python3 -m hemla.sizing --power-run ... --currents 6.0,7.0,7.8``
       (tt)
     - The third attempt: the same up to 7.8 mA, which the narrower spread of
       the 1.04 um reference pair allows
   * - ``power_tt_20.txt``, ``mismatch_tt_300.txt``
     - ``signoff sim signoff/hemla.toml startup --corner tt --samples N``,
       then ``python3 -m hemla.sizing --power-run ... --spread``
     - Supply power and start-up current over 20 and 300 mismatch samples with
       the 0.13 um reference pair
   * - ``power_tt_20_long_pair.txt``, ``mismatch_tt_300_long_pair.txt``
     - the same with ``--schematic``
     - The same with the 1.04 um reference pair
   * - ``power_tt_20_package.txt``
     - ``signoff sim signoff/hemla.toml startup --corner tt --samples 20``,
       then ``python3 -m hemla.sizing --power-run ... --spread``
     - Supply power and current over the power row's 20 samples with the
       package and the 140 um output mirror, and the ceiling that
       ``make sizing`` takes from them
   * - ``mismatch_contributors.txt``
     - ``signoff sim ... startup --samples 100`` on copies of the project
     - The spread of each device group alone, the reference pair at four
       lengths, and two changes of the replica tried on copies
   * - ``rows_long_pair.txt``
     - ``signoff sim signoff/hemla.toml sp noise startup tone drift --corner
       tt,ss_hot,ss_cold,ff_hot,ff_cold --schematic``
     - Every row at the five corners with the 1.04 um reference pair
   * - ``crossing_ss_bcs_cold.txt``, ``crossing_ss_bcs_hot.txt``,
       ``crossing_ff_wcs_cold.txt``, ``crossing_ff_wcs_hot.txt``,
       ``crossing_ff_1v08_hot.txt``
     - ``python3 -m hemla.crossings NAME``
     - Operating point with gm and gds, sp, noise and startup at the crossings
       (ss at 1.08 V with bcs passives, ff at 1.32 V with wcs passives, each at
       -40 and 105 C, and ff at 1.08 V and 105 C), held to the rows
   * - ``crossing_tt.txt``, ``corner_ss_hot.txt``
     - ``python3 -m hemla.crossings tt`` (or ``ss_hot``)
     - The same at two locked corners, for comparison
   * - ``crossing_ff_1v08_hot_short_pair.txt``, ``corner_ss_hot_short_pair.txt``
     - the same with ``--source`` on a copy with the 0.13 um reference pair
     - M1's headroom and the rows before the reference pair was lengthened
   * - ``coils.txt``, ``coils_6ma.txt``
     - ``python3 -m hemla.coils``
     - Lg and Ls for Zin = 50 ohm at 5.25 GHz on the extracted core with the
       package, then S11, S21 and S22 on both views at every corner, for that
       point and for the coils in ``cells/lna.sp`` (``coils_6ma.txt``: before
       the reference's output mirror was widened)
   * - ``package_corners.txt``
     - ``signoff sim signoff/hemla.toml sp kick``
     - S-parameters, K, ``|Delta|``, mu and the kick ratio at every corner with the
       package, on the extracted core
   * - ``package_0n4.txt``
     - the same sp run with ``--at lground=0.4n --at rground=0.2``
     - The margin case with half the downbonds: K, mu, S21 and S11 at every
       corner
   * - ``ccas_on_vss.txt``
     - ``signoff sim ... sp kick --schematic`` on a copy with Ccas on the die's
       vss
     - The potentially unstable amplifier that Ccas on lsret cures
   * - ``package_variants.txt``
     - ``signoff sim ... sp`` on copies, one change each
     - The pads returned to the board, the decap on lsret, and Rdamp at 0 and
       10 ohm, against the circuit as built
   * - ``kick_check.txt``
     - ``signoff sim ... kick`` on copies with a negative conductance across
       the drain tank
     - The kick testbench on a damped tank and on one that oscillates
   * - ``package_lsret_baseline.txt``, ``package_lsret_baseline_noise.txt``
     - ``signoff sim signoff/hemla.toml sp`` and ``noise`` at every corner,
       the noise run in a worktree of the earlier circuit
     - The circuit with Ccas on lsret, once lsret has its own bond: K, mu,
       S-parameters and NF, the failing baseline of the bonded package
   * - ``coils_bonded.txt``
     - ``signoff sim signoff/hemla.toml sp --at ldrain=... --at lgate=... --at
       lsource=...``
     - The coil grid on every bond at every corner, each point also with one
       downbond lifted on each return, from which Lg, Ls and Ld were chosen
   * - ``rdamp_scan.txt``
     - ``python3 -m hemla.damping build/all``
     - NF, S21, S11, K and mu from 3 to 20 GHz with Rdamp from 5 to 50 ohm,
       on every bond and with one downbond lifted
   * - ``corners_bonded.txt``
     - ``signoff sim signoff/hemla.toml sp noise drift tone startup loop
       model`` at every corner
     - Every bench but the kick at the five corners with every die port on
       its bond, and 20 mismatch samples at each
   * - ``current_ff_hot_20.txt``, ``oppoint_ff_hot.txt``
     - ``signoff sim ... startup --corner ff_hot --samples 20`` and
       ``python3 -m hemla.oppoint --corner ff_hot``
     - The highest core current of any corner or sample, for the redraw's
       current density
   * - ``kick_terminations.txt``, ``kick_fault.txt``
     - ``signoff sim ... sp`` on a copy with the Ccas-on-lsret fault, then
       ``python3 -m hemla.kick``; ``signoff sim ... kick`` on the design and the
       fault
     - The lossless terminations at the fault's least K, and the kick of the
       intact design and of the fault on them, on both bond values
   * - ``vcas_weak_trial.txt``
     - ``python3 -m hemla.oppoint`` on copies with a narrower Mweak
     - M1's, Mb's and Mbc's headroom at the hot and the cold crossing against
       the width of the vcas stack's bottom device
   * - ``sizing_final.txt``
     - ``make sizing`` (tt)
     - The width and current sweep, the whole amplifier's noise parameters at
       rfin on the schematic and the extracted core, and the coils on the
       extracted core
   * - ``sweep_temp_tt_extracted.txt``
     - ``make sweep-temp`` (tt)
     - NF, S21 and S11 in 5 C steps from -40 to 105 C on the extracted core
   * - ``signoff_hemla.txt``, ``signoff_lna_core.txt``,
       ``signoff_cgm_ref.txt``, ``signoff_out_match.txt``
     - ``signoff run signoff/CONFIG.toml``
     - The sign-off runs behind the README's results, with each row's worst
       corner and the faults, and each drawn block's DRC, LVS and row
   * - ``corners_drawn.txt``
     - ``signoff run signoff/hemla.toml``
     - Every figure of the sp and noise benches at each corner in the sign-off
       run with every block drawn, beside the rows that signoff keeps
   * - ``coils_redraw.txt``
     - ``signoff sim ... sp noise --at ldrain=... --at lgate=... --at lsource=...``
     - Lg, Ls and Ld re-derived on the redrawn core with every bond in place
   * - ``resistance.txt``
     - ``make resistance``
     - NF and S21 with the core's wiring resistance extracted against the
       sign-off's capacitance only, and each net's share of the difference
   * - ``density.txt``
     - ``make density``
     - The kit's density deck on every drawn block
   * - ``current_ff_hot_20.txt``, ``oppoint_ff_hot.txt``
     - ``signoff sim ... startup --corner ff_hot --samples 20``,
       ``python3 -m hemla.oppoint --corner ff_hot``
     - The highest core current, which sizes the core's straps
   * - ``merged_cascode.txt`` and its patch
     - ``signoff sim ... sp noise`` on a copy with
       ``doc/runs/merged_cascode.patch``
     - The merged-diffusion cascode against the side-by-side pair on extraction
   * - ``rdamp_redrawn.txt``
     - ``python3 -m hemla.damping`` on the sign-off run's sp and noise folders,
       Rdamp at 25 ohm and shorted
     - Why Rdamp stays on the redrawn core
   * - ``mismatch_tt_300_drawn.txt``
     - ``signoff sim ... startup --corner tt --samples 300``
     - The supply current's spread over 300 samples with every block drawn
   * - ``model_tt.txt``
     - ``make model`` (tt)
     - The model's full report on the extracted core: the device block's noise
       parameters, each block's share of F - 1, Zin three ways, IIP3 across the
       band and the error budget over supply and temperature
   * - ``model_corners.txt``
     - ``signoff sim signoff/hemla.toml model --samples 0``
     - The model's three figures at every corner
   * - ``model_fault.txt``
     - ``signoff sim ... model noise`` on a copy with
       ``tests/faults/core_current_tenth.patch``
     - The model fault moves the model's NF and the testbench's past 4.0 dB
       together
   * - ``twotone.txt``
     - ``make twotone JOBS=4``
     - Two-tone IIP3 on the extracted core with the package at the five
       corners, five powers from -30 to -18 dBm a tone, each run again at
       reltol=1e-5 for its numerical floor. It gives the fit of
       each product's phasors with its residual, the settling check and the
       model's IIP3 beside it
   * - ``twotone_package_low_powers.txt``
     - ``make twotone`` (``python3 -m hemla.twotone``, -35 to -25 dBm)
     - The first two-tone run with the package, stopped by the slope check
       that the phasor fit has replaced, at tt
   * - ``twotone_diagnosis.txt``
     - ``python3 -m hemla.twotone --corners tt`` on copies with the deck changed
     - Which nonlinearity the model leaves out: the pads, the drain's swing and
       the gate network each taken away in turn
   * - ``sizing_zin_study_tt.txt``, ``sizing_zin_study_tt_prelayout0.txt``
     - ``python3 -m hemla.sizing --zin-study 450 --currents 6.0 [--view
       pre_layout=0]`` (tt)
     - What caps the largest Re(Zin): each candidate taken out alone at 450 um,
       then M1's capacitances and the peak against width
   * - ``sizing_ceiling_ss_hot.txt``
     - ``python3 -m hemla.sizing --corner ss_hot --ceiling --no-coils``
     - NF at 50 ohm against width at the current that the power row's worst
       sample allows, at the worst corner for noise
   * - ``sizing_package_tt.txt``
     - ``make sizing`` (tt)
     - The width and current sweep with Lg's loss in the match test, then the
       whole amplifier's Zopt at rfin on the package, both views, with and
       without the input pad, and the coils on the extracted core
   * - ``sizing_amplifier_tt.txt``
     - ``python3 -m hemla.sizing --amplifier-only`` (tt)
     - The whole amplifier's Zopt at rfin on the package with the cells as
       built, both views, with and without the input pad, and the coils for
       Zin = 50 ohm
   * - ``sizing_cex_ss_cold.txt``
     - ``signoff sim ... sp noise --corner ss_cold`` and ``python3 -m
       hemla.sizing --amplifier-only`` on copies with Cex in ``cells/lna.sp``
     - The Cex route on the extracted core with the package: Ropt at rfin,
       NF, S21 and S11 at 0, 248 and 905 fF with Lg and Ls solved again
