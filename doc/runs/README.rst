Recorded runs
=============

These runs are made outside CI. Each file starts with the command that made it
and the date. All of them simulate the schematic, with wire-load estimates.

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
