* wiring resistors as Magic writes them with parasitics = "rc"
.subckt lna_core rfin gate source vss
X0 mid gate source__a1 vss sg13_lv_nmos w=5u l=0.13u
Rw0 gate gate__t1 2.5
Rw1 gate__t1 gate__t2 1.25
Rw2 source__a1 source 0.75
Rw3 vss__n4 vss 12
C0 gate vss 1f
.ends lna_core
