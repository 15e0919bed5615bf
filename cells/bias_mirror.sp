* Hemla bias mirror
.subckt bias_mirror ibias gate vcas vss

* Cascoded replica, diode taken from the top
XMb tail ibias vss vss sg13_lv_nmos w=15u l=0.13u ng=3 $ M1 at 1/20 of its width, same 5 um fingers
XMbc ibias vcas tail vss sg13_lv_nmos w=15u l=0.13u ng=3 $ M2 at 1/20 on vcas, so Mb sits at M1's drain voltage

* Feed and decap
XRfeed ibias gate vss rppd w=0.5u l=43u b=0 $ 86 squares: 22 kohm typical, 20 kohm at the low resistor corner, feed noise term near 0.02
XCbias ibias vss cap_cmim w=25.8u l=25.8u $ 1 pF shorts the replica's noise ahead of the feed
.ends bias_mirror
