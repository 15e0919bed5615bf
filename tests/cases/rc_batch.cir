RC low-pass measured without a control block
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.ac dec 10 1e6 1e10
.save v(out)
.meas ac low_gain find v(out) at=1e6
.meas ac above_gain when v(out)=2
.end
