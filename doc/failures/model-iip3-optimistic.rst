The model's IIP3 reads 7 to 9 dB above the transistors
=======================================================

Seen
----
The model gives IIP3 of 11.3, 8.6 and 8.5 dBm at tt, ss_hot and ss_cold, while a two-tone transient on the whole
amplifier with the extracted core gives 2.65, 1.13 and 2.06 dBm (``doc/runs/twotone.txt``, 2026-12-24). Both clear the
row of -12 dBm. The transistors put the lowest IIP3 at ss_hot, where the plan's estimate named ss_cold.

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
mid node and bulk decides the answer, and the block simulations do not give it. The model's IIP3 reads high at the three
corners run, and the recorded two-tone run is the figure to design with. It stands in
``signoff/pending`` as ``model-iip3-two-tone``.
