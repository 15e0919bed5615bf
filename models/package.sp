* Hemla package
* The die's vss returns to the board through four downbonds to the exposed paddle. Ls and the cascode gate's
* bypass return on their own bond (lsret), which the testbenches tie to the board.
.param lground=0.2n rground=0.1

.subckt package supply board vdd vss
* vdd bond wire
Lvdd supply vdd_wire 1n
Rvdd vdd_wire vdd 0.5

* Downbonds, four in parallel
Lvss vss vss_wire {lground}
Rvss vss_wire board {rground}
.ends package
