Two 50 ohm ports, one into an inductor and one into a capacitor
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
l1 p1 0 7.957747n
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
c2 p2 0 3.183099p

.control
set wr_singlescale
set wr_vecnames
sp lin 3 0.5e9 1.5e9
wrdata terminations.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
