* Hemla output match
.subckt out_match drain rfout vss

* L-match into 50 ohm with Ld as the shunt arm
XCs drain rfout cap_cmim w=14u l=14u $ 294 fF series arm, tuned with Cp for S22 across the band
XCp drain vss cap_cmim w=4.5u l=4.5u $ 30 fF tops up the drain capacitance to centre the Ld tank

* Wiring estimate
XCwout rfout vss cparasitic c=10f
.ends out_match
