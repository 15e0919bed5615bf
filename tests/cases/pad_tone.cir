Resistive 6 dB T pad driven by a 5.25 GHz tone
.param ratio={pwr(10, 6/20)}
.param rseries={50*(ratio - 1)/(ratio + 1)}
.param rshunt={100*ratio/(ratio*ratio - 1)}

vsrc src 0 dc 0 sin(0 10m 5.25e9)
rsrc src in 50
rin in mid {rseries}
rshunt mid 0 {rshunt}
rout mid out {rseries}
rload out 0 50

.control
set wr_singlescale
set wr_vecnames
tran 5p 10n 0 7p
wrdata tone.txt v(src) v(out)
.endc
.end
