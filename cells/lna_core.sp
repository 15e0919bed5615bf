* Hemla LNA core
.subckt lna_core rfin lg_in gate source drain ibias vdd vss

* Cascode pair and its bias
Xpair gate source drain vcas vss cascode
Xmirror ibias gate vcas vss bias_mirror

* Input coupling
* Keep the bottom plate on the pad side, where its substrate load adds to the pad's own.
XCin lg_in rfin cap_cmim w=36.5u l=36.5u $ 2 pF, 15 ohm at 5.25 GHz, absorbed by Lg

* Cascode gate bias
* vcas follows Vgs, so the replica's top diode stays clear of its cascode at every corner.
XRcas vdd vcas vss rppd w=0.5u l=20u b=0 $ about 10 kohm, 13 to 29 uA into the stack over the recorded corners
XMdiode vcas vcas low vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ above M2's current density, so vcas clears M1's drain at ff, 1.08 V, 105 C on the redrawn core while Mbc keeps every row at the cold crossing
XMweak low low vss vss sg13_lv_nmos w=20u l=0.13u ng=4 $ weak inversion, sets M1's drain near 0.35 V
XRdamp vcas bypass vss rppd w=8u l=0.5u b=0 $ about 25 ohm with its contacts: damps M2's gate against the drawn pair's Colpitts mode; rppd holds it over temperature where rsil does not
* Ccas returns to vdd, where Ld returns the drain current. On lsret's bond or the die's vss, the bond's inductance sits
* in M2's gate and the drain shows a negative resistance near 9 GHz.
XCcas bypass vdd cap_cmim w=51.6u l=51.6u $ 4 pF, 7.6 ohm at 5.25 GHz on M2's gate

* Supply decap
* The damped branch alone would put its resistor in series with Ld at RF, so an undamped part holds Ld's supply end.
* Drawn as 5 pF units, since the PCell stops at 8 pF: two make the 10 pF undamped part, six the 30 pF damping branch.
XCdec1 vdd vss cap_cmim w=57.7u l=57.7u
XCdec2 vdd vss cap_cmim w=57.7u l=57.7u
XCsnub1 vdd snub cap_cmim w=57.7u l=57.7u
XCsnub2 vdd snub cap_cmim w=57.7u l=57.7u
XCsnub3 vdd snub cap_cmim w=57.7u l=57.7u
XCsnub4 vdd snub cap_cmim w=57.7u l=57.7u
XCsnub5 vdd snub cap_cmim w=57.7u l=57.7u
XCsnub6 vdd snub cap_cmim w=57.7u l=57.7u
XRsnub snub vss vss rppd w=20u l=0.5u b=0 $ near sqrt(1 nH / 40 pF) with its contacts, takes the Q out of the bond-wire resonance
.ends lna_core
