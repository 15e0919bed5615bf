* Hemla output match
.subckt out_match drain rfout vss

* Series arm of the L-match into 50 ohm
XCs drain rfout cap_cmim w=14u l=14u

* Shunt arm, tunes the Ld tank to the band
XCp drain vss cap_cmim w=4.5u l=4.5u

* Wiring estimate
XCwout rfout vss cparasitic c=10f
.ends out_match
