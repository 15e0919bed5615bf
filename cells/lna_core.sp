* Hemla LNA core
.subckt lna_core rfin lg_in gate source drain ibias vdd vss

* Cascode pair and its bias
Xpair gate source drain vcas vss cascode
Xmirror ibias gate vcas vss bias_mirror

* Input coupling, 2 pF (15 ohm at 5.25 GHz, absorbed by Lg). Bottom plate on the pad side, where its substrate load sits beside the pad's own
XCin lg_in rfin cap_cmim w=36.5u l=36.5u

* Cascode gate bias: an rppd feed from vdd into two stacked diodes. The lower diode runs in weak inversion and sets M1's drain voltage, the upper one is at M2's current density, so vcas tracks Vgs and the replica's top diode stays clear of its cascode
XRcas vdd vcas vss rppd w=0.5u l=20u b=0
XMdiode vcas vcas low vss sg13_lv_nmos w=2u l=0.13u ng=1
XMweak low low vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* Cascode gate decap, 4 pF (7.6 ohm at 5.25 GHz)
XCcas vcas vss cap_cmim w=51.6u l=51.6u

* Supply decap. The undamped 10 pF holds Ld's supply end at RF; the damped 30 pF branch, with its rppd near sqrt(1 nH / 40 pF), takes the Q out of the bond-wire resonance
XCdec vdd vss cap_cmim w=81.6u l=81.6u
XCsnub vdd snub cap_cmim w=141.4u l=141.4u
XRsnub snub vss vss rppd w=20u l=0.5u b=0

* Wiring estimates
XCwgate gate vss cparasitic c=10f
XCwsource source vss cparasitic c=10f
XCwdrain drain vss cparasitic c=20f
XCwlg lg_in vss cparasitic c=10f
XCwrf rfin vss cparasitic c=40f
XCwcas vcas vss cparasitic c=5f
.ends lna_core
