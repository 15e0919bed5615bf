Resistive T pad between 50 ohm terminations, noise from a 290 K source
.param loss_db=6
.param ratio={pwr(10, loss_db/20)}
.param rseries={50*(ratio - 1)/(ratio + 1)}
.param rshunt={100*ratio/(ratio*ratio - 1)}

* Set every noisy resistor to 290 K with temp=-10.15. In its noise, ngspice 45
* adds a resistor's instance temp in C to TNOM in kelvin, whatever the die
* temperature, so temp=16.85 gives 317 K.
vsrc src 0 dc 0 ac 1
rsrc src in 50 temp=-10.15
rin in mid {rseries} temp=-10.15
rshunt mid 0 {rshunt} temp=-10.15
rout mid out {rseries} temp=-10.15
rload out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* 6 dB pad on a hot die
option temp=105
noise v(out) vsrc lin 3 5.15e9 5.35e9
setplot noise1
wrdata noise_6db.txt inoise_spectrum

* 3 dB pad on a cold die
alterparam loss_db=3
reset
option temp=-40
noise v(out) vsrc lin 3 5.15e9 5.35e9
setplot noise3
wrdata noise_3db.txt inoise_spectrum
.endc
.end
