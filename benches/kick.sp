Hemla drain kick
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
Rsource rfin 0 50
Rload rfout 0 50

* 100 ps, 0.5 mA pulse into the drain tank, about 0.1 V on its 0.5 pF
Ikick 0 xdut.drain pulse(0 0.5m 0.1n 10p 10p 100p 1)

.control
save xdut.drain
tran 1p 10n 0 2p

* Ring-down: swing between 4 and 5 ns against the first nanosecond's
meas tran first_pp_v pp v(xdut.drain) from=0 to=1n
meas tran late_pp_v pp v(xdut.drain) from=4n to=5n
let kick_ratio = late_pp_v / first_pp_v
print kick_ratio
.endc
