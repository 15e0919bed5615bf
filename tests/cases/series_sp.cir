25 ohm in series between two 50 ohm ports, swept as the sp bench sweeps
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
r1 p1 p2 25
v2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 136 5.15G 5.825G 0
wrdata sp_band.txt s_1_1 s_2_1 s_1_2 s_2_2
sp dec 240 0.1G 40.4G 0
wrdata sp_wide.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
