Hemla S21 drift over temperature
.include $ROOT/cells/lna.sp
.include $ROOT/models/pad.sp
.param vdd=1.2

* Supply through the bond wire
Vsupply supply 0 {vdd}
Lbond supply bond 1n
Rbond bond vdd 0.5

* Pads and amplifier
Xpadin rfin vdd 0 pad
Xpadout rfout vdd 0 pad
Xdut rfin rfout vdd 0 lna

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
