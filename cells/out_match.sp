* Hemla output match
.subckt out_match drain rfout vss

* L-match into 50 ohm with Ld as the shunt arm
XCs drain rfout cap_cmim w=14.5u l=14.5u $ about 280 fF series arm, tuned for S22 across the band on the extracted core
* No shunt Cp: the drawn pair's 37 fF from drain to mid already centres the Ld tank.

* Wiring estimate
XCwout rfout vss cparasitic c=10f
.ends out_match
