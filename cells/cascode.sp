* Hemla cascode pair
.subckt cascode gate source drain vcas vss

* Input device: width from make sizing at 6.0 mA, 60 fingers of 5 um
XM1 mid gate source vss sg13_lv_nmos w=300u l=0.13u ng=60

* Cascode at the same width, so the pair shares one diffusion stack
XM2 drain vcas mid vss sg13_lv_nmos w=300u l=0.13u ng=60

* Wiring estimate of the shared node
XCwmid mid vss cparasitic c=15f
.ends cascode
