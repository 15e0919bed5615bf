The model's IIP3 reads 7 to 9 dB above the transistors
=======================================================

Seen
----
Before the package, the model gave IIP3 of 11.3, 8.6 and 8.5 dBm at tt, ss_hot and ss_cold, while a two-tone
transient on the whole amplifier with the extracted core gave 2.65, 1.13 and 2.06 dBm. With vdd, vss and lsret on
their bonds, the transient's fit of the IM3 phasors gives 2.86, 0.03, 2.35, 0.63 and 4.01 dBm at tt, ss_hot, ss_cold, ff_hot and
ff_cold, against the model's 8.68, 2.96, 9.87, 4.51 and 11.42 dBm (``doc/runs/twotone.txt``, ``make twotone``,
2026-12-24). Both clear the row of -12 dBm. The transistors put the lowest IIP3 at ss_hot, where the plan's estimate
named ss_cold.

Cause
-----
Two-tone runs on copies of the deck (``doc/runs/twotone_diagnosis.txt``) split the gap. The drain's swing through Ld
and the L-match costs 2.7 dB, and the model holds the drain at AC ground. With the gate driven by an ideal source, the
model is within 0.6 dB of the transistors, with and without Ls. The rest (about 5 dB) appears only when the input
network drives the gate, so it comes from M1's nonlinear gate charge working into the source's impedance.

Status
------
Not fixed. A single nonlinear gate-source charge, taken from the gate's capacitance against its bias, moved the model
by -2 dB in the lumped form and by +5 dB on the measured three-port network, so the charge's partition between source,
mid node and bulk decides the answer, and the block simulations do not give it. The model's IIP3 reads high at every
corner, and the recorded two-tone run is the figure to design with. It stands in
``signoff/pending`` as ``model-iip3-two-tone``.
