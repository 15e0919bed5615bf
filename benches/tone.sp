Hemla 5.25 GHz tone through the whole amplifier
.include $ROOT/cells/lna.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/package.sp
.param vdd=1.2

* Supply and package
Vsupply supply 0 {vdd}
Xpackage supply 0 vdd vss lsret package

* Pads and amplifier; lsret reaches the board through its own bond in the package
Xpadin rfin vdd vss pad
Xpadout out vdd vss pad
Xdut rfin out vdd vss lsret lna

* -40 dBm available from 50 ohm: 6.325 mV peak EMF
Vsource src 0 dc 0 sin(0 6.325m 5.25G)
Rsource src rfin 50
Rload out 0 50

.control
set wr_singlescale
set wr_vecnames
save src out
tran 2p 20n 0 4p
wrdata tone.txt v(src) v(out)
.endc
