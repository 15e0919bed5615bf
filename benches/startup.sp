Hemla start-up of the bias reference
.include $ROOT/cells/lna.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/package.sp
.param vdd=1.2 held=0

* Supply through the package: Vramp rises from 0 to vdd in 10 us for the ramp run, Vheld holds vdd for the release.
* One amplifier runs both, so a mismatch sample settles against its own running current.
Vramp supply step pwl(0 0 10u {vdd * (1 - held)})
Vheld step 0 {vdd * held}
Xpackage supply 0 vdd vss lsret package
Xpadin rfin vdd vss pad
Xpadout rfout vdd vss pad
Xdut rfin rfout vdd vss lsret lna
Rsource rfin 0 50
Rload rfout 0 50

* Zero-current state at t = 0: everything at 0 V for the ramp, nbias at 0 and pbias at vdd for the release
.ic v(xdut.xref.nbias)=0 v(xdut.xref.pbias)={vdd * held}

.control
save i(vramp) i(vheld) supply
set wr_singlescale
set wr_vecnames

* Run the ramp
tran 5n 30u
wrdata startup_current.txt i(vramp)
meas tran ramp_current_a find i(vramp) at=30u
let idd_ma = -1000 * ramp_current_a
print idd_ma

* Measure the power over the ramp run's last 2 us
let power = -1000 * v(supply) * i(vramp)
meas tran power_mw avg power from=28u to=30u

* Release the same amplifier from the zero-current state with vdd present
alterparam held=1
reset
tran 5n 30u
wrdata startup_release.txt i(vheld)
meas tran held_current_a find i(vheld) at=20u
let idd_ma = -1000 * held_current_a
print idd_ma
.endc
