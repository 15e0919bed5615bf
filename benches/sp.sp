Hemla S-parameters and stability
.include $ROOT/cells/lna.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/package.sp
.param vdd=1.2

* Supply and package
Vsupply supply 0 {vdd}
Xpackage supply 0 vdd vss lsret package

* Pads and amplifier; lsret reaches the board through its own bond in the package
Xpadin rfin vdd vss pad
Xpadout rfout vdd vss pad
Xdut rfin rfout vdd vss lsret lna

* 50 ohm ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* Sweep the band in 5 MHz steps, on up to the second band's top edge, which shares the input
sp lin 136 5.15G 5.825G 0
wrdata sp_band.txt s_1_1 s_2_1 s_1_2 s_2_2

* Sweep 0.1 to 40 GHz in steps under 1 %, fine enough for the bond-wire resonance; the stop lets the last point pass 40 GHz
sp dec 240 0.1G 40.4G 0
wrdata sp_wide.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
