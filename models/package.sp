* Hemla package
* Bonds three ports of the die to the board: vdd on a bond wire, the die's vss on four downbonds to the
* exposed paddle, and lsret, the return of Ls, on two downbonds of its own. rfin and rfout have no bond here:
* the testbenches drive and load them in 50 ohm at their pads.
.param lground=0.2n rground=0.1 lret=0.2n rret=0.1

.subckt package supply board vdd vss lsret
* vdd bond wire
Lvdd supply vdd_wire 1n
Rvdd vdd_wire vdd 0.5

* Downbonds of the die's vss, four in parallel
Lvss vss vss_wire {lground}
Rvss vss_wire board {rground}

* Downbonds of lsret, two in parallel
Lret lsret lsret_wire {lret}
Rret lsret_wire board {rret}
.ends package
