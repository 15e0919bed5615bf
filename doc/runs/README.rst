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
       release from the zero-current state stays at 4.3 uA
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
   * - ``coils.txt``
     - ``python3 -m hemla.coils``
     - Lg and Ls for Zin = 50 ohm at 5.25 GHz on the extracted core, then S11,
       S21 and S22 on both views at every corner, for that point and for the
       coils in ``cells/lna.sp``
   * - ``sizing_final.txt``
     - ``make sizing`` (tt)
     - The width and current sweep, the whole amplifier's noise parameters at
       rfin on the schematic and the extracted core, and the coils on the
       extracted core
   * - ``sweep_temp_tt_extracted.txt``
     - ``make sweep-temp`` (tt)
     - NF, S21 and S11 in 5 C steps from -40 to 105 C on the extracted core
   * - ``signoff_hemla.txt``, ``signoff_lna_core.txt``
     - ``signoff run signoff/hemla.toml`` and ``signoff/lna_core.toml``
     - The sign-off runs behind the README's results, with each row's worst
       corner and the faults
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
     - ``make twotone`` (``python3 -m hemla.twotone``)
     - Two-tone IIP3 on the extracted core at tt, ss_hot and ss_cold, five
       powers each, with the settling check and the model's IIP3 beside it
   * - ``twotone_diagnosis.txt``
     - ``python3 -m hemla.twotone --corners tt`` on copies with the deck changed
     - Which nonlinearity the model leaves out: the pads, the drain's swing and
       the gate network each taken away in turn
