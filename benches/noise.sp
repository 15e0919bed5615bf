Hemla noise figure
.include $ROOT/cells/lna.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/package.sp
.param vdd=1.2

* Supply and package
Vsupply supply 0 {vdd}
Xpackage supply 0 vdd vss package

* Pads and amplifier, with Ls on its own bond to the board
Xpadin rfin vdd vss pad
Xpadout rfout vdd vss pad
Xdut rfin rfout vdd vss 0 lna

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
