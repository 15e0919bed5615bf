Hemla drain kick
.include $ROOT/cells/lna.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/package.sp
.param vdd=1.2 reactive=0

* Supply and package
Vsupply supply 0 {vdd}
Xpackage supply 0 vdd vss lsret package

* Pads and amplifier; lsret reaches the board through its own bond in the package
Xpadin rfin vdd vss pad
Xpadout rfout vdd vss pad
Xdut rfin rfout vdd vss lsret lna

* Ports in 50 ohm for the first run and in lossless inductors for the second
* The inductors are the source and load that give the Ccas-on-lsret fault its largest |Gamma_out| and |Gamma_in| at
* its least K (0.173 at 9.26 GHz, ss_cold, one downbond on each return), from python3 -m hemla.kick on that sp run.
* The 1e12 and 1e-3 ohm resistors switch each port between the two.
Rsource rfin 0 {reactive ? 1T : 50}
Rload rfout 0 {reactive ? 1T : 50}
Lsource rfin source_switch 5.25n
Rsource_switch source_switch 0 {reactive ? 1m : 1T}
Lload rfout load_switch 1.96n
Rload_switch load_switch 0 {reactive ? 1m : 1T}

* 100 ps, 0.5 mA pulse into the drain tank, about 0.1 V on its 0.5 pF
Ikick 0 xdut.drain pulse(0 0.5m 0.1n 10p 10p 100p 1)

.control
save xdut.drain

* Ring down in 50 ohm: swing between 4 and 5 ns against the first nanosecond's
tran 1p 10n 0 2p
meas tran first_pp_v pp v(xdut.drain) from=0 to=1n
meas tran late_pp_v pp v(xdut.drain) from=4n to=5n
let kick_ratio = late_pp_v / first_pp_v
print kick_ratio

* Ring down between the lossless ports
* Only the die damps the amplifier's own modes here, so a stable design reads near 1e-3 rather than 1e-7. It fails the
* row only if a mode decays with a time constant above about 1.3 ns (0.74 ns in the intact design).
* The measures take new names, so that a failed one cannot reuse the first run's value.
alterparam reactive=1
reset
tran 1p 10n 0 2p
meas tran first_pp_reactive pp v(xdut.drain) from=0 to=1n
meas tran late_pp_reactive pp v(xdut.drain) from=4n to=5n
let kick_ratio = late_pp_reactive / first_pp_reactive
print kick_ratio
.endc
