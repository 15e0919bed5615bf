Supply currents with a known settling time
.param held=0

* Ramp: 1 V over 1 kohm after a 10 us ramp, so 1 mA at the end
Vramp ramp 0 pwl(0 0 10u {1 - held})
Rramp ramp 0 1k

* Release: a 1 V step into 1 mH and 1 kohm, which enters 5 % of 1 mA at 1 ns + 1 us x ln 20
Vheld held 0 pwl(0 0 1n {held})
Lheld held coil 1m
Rheld coil 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 5n 30u
wrdata startup_current.txt i(vramp)
alterparam held=1
reset
tran 5n 30u
wrdata startup_release.txt i(vheld)
.endc
.end
