Hemla noise figure
.include $ROOT/cells/lna.sp
.include $ROOT/models/pad.sp
.param vdd=1.2

* Supply through the bond wire
Vsupply supply 0 {vdd}
Lbond supply bond 1n
Rbond bond vdd 0.5

* Pads and amplifier
Xpadin rfin vdd 0 pad
Xpadout rfout vdd 0 pad
Xdut rfin rfout vdd 0 lna

* Source resistor at 290 K whatever the die temperature, and a noiseless load.
* ngspice 45 takes a resistor's temp as an offset from TNOM (27 C) for its noise, so -10.15 gives 290 K where 16.85 would give 317 K
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 temp=-10.15
Rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) Vsource lin 3 5.15G 5.35G
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
