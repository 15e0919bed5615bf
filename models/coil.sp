* Lumped coil with Q = 10 at 5.25 GHz
.subckt coil plus minus vss l=1n
* Series loss. The resistor follows the die temperature for noise but carries no temperature coefficient, so Q holds at every corner.
Lbody plus mid {l}
Rloss mid minus {2*3.14159265*5.25e9*l/10}
* Winding capacitance to the substrate, 5 fF per nH at each end
Cplus plus vss {5e-15*l/1e-9}
Cminus minus vss {5e-15*l/1e-9}
.ends coil
