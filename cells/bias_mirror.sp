* Hemla bias mirror
.subckt bias_mirror ibias gate vcas vss

* Cascoded replica, diode taken from the top
XMb tail ibias vss vss sg13_lv_nmos w=15.2u l=0.13u ng=4 $ about 1/20 of M1, trimmed for 8.84 mW at tt, which the 11 dB S21 row on the redrawn core needs; four fingers run half the current each way, as M1's do
XMbc ibias vcas tail vss sg13_lv_nmos w=15u l=0.13u ng=4 $ M2's cascode for the replica on vcas, so Mb sits near M1's drain voltage

* Feed and decap
XRfeed ibias gate vss rppd w=0.5u l=43u b=0 $ 86 squares: 22 kohm typical, 20 kohm at the low resistor corner, feed noise term near 0.02
XCbias ibias vss cap_cmim w=25.8u l=25.8u $ 1 pF shorts the replica's noise ahead of the feed
.ends bias_mirror
