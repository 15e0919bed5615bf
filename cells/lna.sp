* Hemla LNA top level
.include lna_core.sp
.include cascode.sp
.include bias_mirror.sp
.include cgm_ref.sp
.include out_match.sp
.include ../models/coil.sp

* Coil values from the coil search on the package (Lg, Ls) and the output match (Ld)
.param lgate=2.4n lsource=0.375n ldrain=2.15n

.subckt lna rfin rfout vdd vss lsret

* Blocks
Xcore rfin lg_in gate source drain ibias vdd vss lna_core
Xref ibias vdd vss cgm_ref
Xout drain rfout vss out_match

* Coils
XLg lg_in gate vss coil l={lgate}
XLs source lsret vss coil l={lsource}
XLd vdd drain vss coil l={ldrain}
.ends lna
