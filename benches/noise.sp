Hemla noise figure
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
