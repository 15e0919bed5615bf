* Hemla bias mirror
.subckt bias_mirror ibias gate vcas vss

* Replica of M1 at 1/20 of its width, 3 fingers of 5 um
XMb tail ibias vss vss sg13_lv_nmos w=15u l=0.13u ng=3

* 1/20 copy of M2 on vcas, so Mb sits at M1's drain voltage
XMbc ibias vcas tail vss sg13_lv_nmos w=15u l=0.13u ng=3

* Feed into the input gate, 77 squares of rppd for 20 kohm
XRfeed ibias gate vss rppd w=0.5u l=38.5u b=0

* Bias-node decap, 1 pF, shorts the replica's noise ahead of the feed
XCbias ibias vss cap_cmim w=25.8u l=25.8u

* Wiring estimates
XCwbias ibias vss cparasitic c=10f
XCwtail tail vss cparasitic c=3f
.ends bias_mirror
