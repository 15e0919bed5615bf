* Hemla cascode pair
.subckt cascode gate source drain vcas vss

XM1 mid gate source vss sg13_lv_nmos w=300u l=0.13u ng=60 $ widest that leaves 20 % headroom on Re(Zin) at 6 mA (make sizing), 5 um fingers
XM2 drain vcas mid vss sg13_lv_nmos w=300u l=0.13u ng=60 $ same width, so the pair shares one diffusion stack
.ends cascode
