Two 50 ohm ports, one into 25 ohm and one into 100 ohm
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
r1 p1 0 25
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
r2 p2 0 100

.control
set wr_singlescale
set wr_vecnames
sp lin 5 1e9 9e9
wrdata reflection.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
