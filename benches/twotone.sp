Hemla two tones through the whole amplifier
.include $ROOT/cells/lna.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/package.sp
.param vdd=1.2

* Tones, power per tone, settling time and analysis window
* The window holds whole cycles of both tones and of 2 f1 - f2 and 2 f2 - f1 (209, 211, 207 and 213 in 40 ns).
.param f1=5.225G f2=5.275G pin=-30 settle=100n window=40n
.param emf={sqrt(8 * 50 * 1m * pwr(10, pin / 10))}
.csparam stop={settle + window}
* Keep points from a little ahead of the window, since the first point kept can fall after tstart
.csparam start={settle - 0.1n}

* Supply and package
Vsupply supply 0 {vdd}
Xpackage supply 0 vdd vss lsret package

* Pads and amplifier; lsret reaches the board through its own bond in the package
Xpadin rfin vdd vss pad
Xpadout rfout vdd vss pad
Xdut rfin rfout vdd vss lsret lna

* Two tones, each pin dBm available from 50 ohm
Vtone1 tone1 0 dc 0 sin(0 {emf} {f1})
Vtone2 src tone1 dc 0 sin(0 {emf} {f2})
Rsource src rfin 50
Rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
save src rfout
* Cap the step at 2 ps, about 95 points a cycle. hemla.twotone reruns every point with reltol=1e-5 and takes the
* change of each product as the run's numerical floor.
tran 1p $&stop $&start 2p
wrdata twotone.txt v(src) v(rfout)
.endc
