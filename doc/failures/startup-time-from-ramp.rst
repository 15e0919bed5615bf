The start-up time could not fail
================================

Seen
----
With settle_us taken from the 10 us supply ramp, a copy with the start-up
device dead read 9.53 us at ss_cold (``signoff sim signoff/hemla.toml startup
--corner ss_cold --samples 0`` on a copy with
``tests/faults/startup_dead.patch``, schematic, 2026-12-24), against 9.24 us
intact (``signoff sim signoff/hemla.toml startup --corner ss_cold,tt -j 2``,
extracted core, 2026-12-24). Both were far inside the startup_time row's
20 us, so the row passed a reference that cannot start.

The first fix measured the release on a second copy of the amplifier in the
same deck, against the first copy's ramp current. Each copy draws its own
mismatch, so in 31 of 100 mismatch samples the release settled more than 5 %
away from the other copy's current and read as never settled
(``signoff sim signoff/hemla.toml startup --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2``, extracted core, 2026-12-24, not
kept).

Cause
-----
On the slow ramp, junction and displacement currents of about 1 nA start the
beta multiplier by themselves, and the supply current then follows the ramp.
The ramp's settling time is set by the ramp, not by the start-up.

Fix
---
settle_us is now the time at which the supply current of the release from the
zero-current state (vdd present, nbias and pbias held by ``.ic`` and released
at t = 0) enters, and stays within, 5 % of the ramp run's final current.
One amplifier runs both transients, the release after ``alterparam`` and
``reset``, so a mismatch sample is held to its own running current.
``python3 -m hemla.startup`` computes the figure from the waveforms that the
startup testbench writes. A release that is still outside the band at the
end of the run reads 1000 us.

The intact reference settles in 0.21 to 0.32 us at the five corners and in
every mismatch sample (``doc/runs/startup_corners.txt``). The dead copy reads
1000 us at ss_cold and fails both startup_current and startup_time
(``doc/runs/startup_fault_ss_cold.txt``). The ramp run still gives idd_ma and
power_mw.
