Hemla start-up of the bias reference
.include $ROOT/cells/lna.sp
.include $ROOT/models/pad.sp
.param vdd=1.2

* Ramp: supply from 0 to vdd in 10 us through the bond wire
Vramp ramp_supply 0 pwl(0 0 10u {vdd})
Lramp ramp_supply ramp_bond 1n
Rramp ramp_bond ramp_vdd 0.5
Xramp_padin ramp_in ramp_vdd 0 pad
Xramp_padout ramp_out ramp_vdd 0 pad
Xramp ramp_in ramp_out ramp_vdd 0 lna
Rramp_source ramp_in 0 50
Rramp_load ramp_out 0 50

* Release: supply at vdd, reference held in its zero-current state until t = 0
Vheld held_supply 0 {vdd}
Lheld held_supply held_bond 1n
Rheld held_bond held_vdd 0.5
Xheld_padin held_in held_vdd 0 pad
Xheld_padout held_out held_vdd 0 pad
Xheld held_in held_out held_vdd 0 lna
Rheld_source held_in 0 50
Rheld_load held_out 0 50
.ic v(xheld.xref.nbias)=0 v(xheld.xref.pbias)={vdd}

.control
save i(vramp) i(vheld) ramp_supply
tran 5n 30u
set wr_singlescale
set wr_vecnames
wrdata startup_current.txt i(vramp)

* Supply current 20 us after each start
meas tran ramp_current_a find i(vramp) at=30u
meas tran held_current_a find i(vheld) at=20u
let idd_ma = -1000 * ramp_current_a
print idd_ma
let idd_ma = -1000 * held_current_a
print idd_ma

* Settling of the ramp run: last time the current leaves a 5 % band around its final value
let error = abs(i(vramp) / ramp_current_a - 1)
meas tran settle when error=0.05 cross=last
let settle_us = settle * 1e6
print settle_us

* Supply power over the ramp run's last 2 us
let power = -1000 * v(ramp_supply) * i(vramp)
meas tran power_mw avg power from=28u to=30u
.endc
