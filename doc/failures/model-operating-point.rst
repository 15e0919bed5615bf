A model deck lost the reference's operating point
=================================================

Seen
----
The model's deck for Zin looking into Lg left Cin's pad side (rfin) open. Its
simulated Zin read 9.6 - j14.5 ohm where an ac analysis of a deck with the port
coupled at DC read 43.0 + j30.0 ohm (scratch runs, extracted core, tt,
2026-12-24).

Cause
-----
rfin had no DC path, so ngspice's gmin and source stepping failed, and it fell
back to a transient operating point. That one left the constant-gm reference in
its zero-current state: the gate sat at 1.5 mV and the supply drew 0.43 mA. The
log held only warnings, so the run passed.

Fix
---
rfin is held by a 1 Gohm resistor in that deck, and every model deck now fails
when its log reports failed source stepping or a transient operating point.
``tests/test_model.py`` plants a floating node and checks that the run fails.
