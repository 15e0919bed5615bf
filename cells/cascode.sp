* Hemla cascode pair
.subckt cascode gate source drain vcas vss

XM1 mid gate source vss sg13_lv_nmos w=300u l=0.13u ng=60 $ within 0.03 dB of the lowest NF at 50 ohm (250 um) at the power ceiling, 20 % headroom on Re(Zin), 5 um fingers
XM2 drain vcas mid vss sg13_lv_nmos w=160u l=0.13u ng=80 $ about half of M1: less drain and mid capacitance keeps the cascode stable on the package; 2 um fingers keep each strip within Metal1's current limit with no strap beside the drain
.ends cascode
