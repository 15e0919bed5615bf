The kit's RF MOS mode adds a fixed 40 ohm gate resistance
=========================================================

Seen
----
With ``rfmode=1`` an sg13_lv_nmos of 480 um reports a gate resistance of 40.3 ohm
at 96 fingers and 40.8 ohm at 40 fingers (scratch ngspice operating point of one
device, tt, 2026-12-24, not kept). In the first scratch sizing runs of the same
day this put NF at 50 ohm between 4.5 and 5.9 dB.

Cause
-----
The RF parameter set carries ``rgo = 40`` ohm per instance, which does not scale
with the number of fingers. It describes the kit's own RF test structure, not a
60-finger double-contacted layout, whose poly resistance is well under 1 ohm.

Fix
---
M1, M2 and the replicas use the standard model (``rfmode=0``), which has no gate
resistance. The drawn core's gate resistance is not extracted either (the
extraction is capacitance only), so it stays an estimate for the model.
