The reference's small unit device sets the spread of the core current
=====================================================================

Seen
----
The startup bench at tt with 300 mismatch samples (``signoff sim
signoff/hemla.toml startup --corner tt --samples 300``, schematic, 2026-12-24,
cells at commit 3118e3a) gave a supply power of 6.08 to 8.57 mW, with a sigma
of 6.7 % of the mean. The worst of the power row's 20 samples was 8.50 mW
against 7.33 mW nominal, which held the core current to 7.06 mA inside the
10 mW row.

Cause
-----
The spread was split on copies of the project in which one group of devices
keeps the kit's mismatch and every other MOS and rppd instance gets
``mm_ok=0`` (100 samples each, tt, schematic, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Power sigma / mean
   * - Reference pair
     - MN1, MN2, R1
     - 5.7 %
   * - PMOS mirror
     - MP1, MP2, MP3
     - 0.8 %
   * - Replica
     - Mb, Mbc
     - 2.9 %
   * - Core pair
     - M1, M2
     - 1.8 %

The kit draws a threshold offset with a sigma of 3.9 mV um over the square root
of the gate area, and a length offset of 2 nm for each instance whatever its
area. MN1 at 2.5 by 0.13 um gets 6.8 mV, and a scratch DC run of cgm_ref alone
(tt, not kept in the recorded runs) moved ibias by 0.75 % a millivolt, so MN1
alone gave about 5 %. The length draw moved ibias by 1.6 % on each device of
the pair at L 0.13 um.

Fix
---
MN1 and MN2 keep M1's W/L, their 2.5 um fingers and K = 8 at eight times the
length (MN1 20 by 1.04 um, MN2 160 by 1.04 um), and R1 is shortened to 16.4 um
for the same 0.30 mA ibias at tt. The same 300 samples (2026-12-24, cells at
commit ab59429 without the core's wire loads) then give a power sigma of 3.7 %
of the mean, 6.38 to 7.95 mW. The worst of the power row's 20 samples is
7.67 mW, which raises the core current that the row allows to 7.82 mA. Lengths
of 0.26, 0.39 and 0.52 um gave 4.1, 3.7 and 3.5 % on the first 100 samples,
where 1.04 um gives 3.2 %.

Note that the unit device no longer replicates M1's length, so the constant-gm
loop no longer follows M1's velocity saturation. Over the five corners (rows
run, 2026-12-24) the S21 drift from -40 to 105 C rises from 0.30 to 0.70 dB
against the 2 dB row, and the core current rises at the hot corners and falls
at the cold ones. M1's drain then sits at 1.51 Vdsat at ss_hot (1.70 with the
short pair) and at 1.15 Vdsat at ff, 1.08 V, 105 C (1.26), while S21 at
ss_hot rises from 11.96 to 12.56 dB and NF falls from 2.26 to 2.14 dB. Every
binding row holds at the five corners and at the crossings.

The spread is not halved. With a perfect reference, the replica, M1 and the
PMOS mirror alone still give 3.3 %. Mb's threshold (15 by 0.13 um, 2.8 mV) and
the single 2 nm length draws of Mb and of the 300 um M1 move the core current
by about 2.5, 2.0 and 2.0 % (a scratch operating-point run at tt). These
devices are drawn in the core, so they are not changed here. Two changes were tried on copies of the project
(tt, 100 samples, the same seeds on which the present design gives 3.2 %):

.. list-table::
   :header-rows: 1

   * - Change in ``bias_mirror`` and ``cascode``
     - Power sigma / mean
   * - Mb and Mbc as three repeated 5 um instances each, M1 as 60 repeated
       5 um instances, so each finger draws its own length
     - 2.5 %
   * - The same with a 1:10 replica (six instances each) and XMP3 doubled,
       0.3 mA more at tt
     - 2.1 %

The first keeps the bias and the power as they are. The second breaks the
replica's 0.4 mA budget and adds 0.36 mW at tt. It assumes that the kit's
one length draw for a many-finger instance is pessimistic, which the kit's
documentation does not settle.
