* Constant-gm current reference
.subckt cgm_ref ibias vdd vss

* beta multiplier
XMN1 nbias nbias vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMN2 pbias nbias nsrc vss sg13_lv_nmos w=20u l=0.13u ng=8
XR1 nsrc vss vss rppd w=2u l=19.5u b=0
XMP1 nbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XMP2 pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* output
XMP3 ibias pbias vdd vdd sg13_lv_pmos w=120u l=1u ng=24

* start-up
XMS1 pbias kick vss vss sg13_lv_nmos w=1u l=0.5u
XMS2 kick nbias vss vss sg13_lv_nmos w=1u l=0.5u
XMS3 kick nbias vdd vdd sg13_lv_pmos w=0.5u l=10u

* wire loads
XCw1 nbias vss cparasitic c=5f
XCw2 pbias vss cparasitic c=5f
XCw3 nsrc vss cparasitic c=5f
XCw4 kick vss cparasitic c=5f
XCw5 ibias vss cparasitic c=5f
.ends cgm_ref
