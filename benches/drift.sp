Hemla S21 drift over temperature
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

* Sweep the band at both ends of the temperature range
option temp=-40
sp lin 21 5.15G 5.35G 0
wrdata drift_cold.txt s_2_1
option temp=105
sp lin 21 5.15G 5.35G 0
wrdata drift_hot.txt s_2_1
.endc
