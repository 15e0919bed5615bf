RC low-pass with one measure that succeeds and one that fails
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p

.control
ac dec 10 1e6 1e10
meas ac low_gain find v(out) at=1e6
meas ac above_gain when v(out)=2
.endc
.end
