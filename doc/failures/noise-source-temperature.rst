A 290 K source read 317 K
=========================

Seen
----
A resistor with the instance parameter ``temp=16.85`` made the thermal noise of
316 K in ngspice 45 at die temperatures of -40, 27 and 105 C (a scratch .noise
deck of one 1 kohm resistor, 2026-12-24, not kept). Every noise figure read
about 0.2 dB high.

Cause
-----
For its noise, ngspice 45 adds a resistor's ``temp`` to TNOM (27 C, 300.15 K)
instead of taking it as the device temperature in Celsius.

Fix
---
The noise bench and ``make sizing`` give the source resistor ``temp=-10.15``,
which is 290 K with TNOM at 27 C. The 6 dB pad test in ``tests/test_noise.py``
runs ngspice and would read 6.2 dB again if the offset came back.
