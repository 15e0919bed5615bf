* Hemla output match
.subckt out_match drain rfout vss

* L-match into 50 ohm with Ld as the shunt arm
* Cs is 14.3 um square (about 310 fF) on the extracted match. The drawn block trades the schematic's 10 fF wire
* estimate on rfout for its bottom plate there and its drain lead, and at 14.5 um that left S22 at -10.15 dB at
* ss_cold. At 14.3 um the worst S11, S22 and S21 over the five corners are back within 0.1 dB of the schematic's.
XCs drain rfout cap_cmim w=14.3u l=14.3u
* No shunt Cp: the drawn pair's 37 fF from drain to mid already centres the Ld tank.

* vss is the layout's substrate ring and has no device here
.ends out_match
