* The cells of bench sp
* lna_core, extracted by Magic
.subckt lna_core rfin lg_in gate source drain ibias vdd vss
X0 xpair_mid vcas drain vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
* Wiring
C0 gate vss 1.2f
.ends
* cgm_ref
.subckt cgm_ref ibias vdd vss
XMN1 nbias nbias vss vss sg13_lv_nmos w=1u l=1.04u
.ends cgm_ref
* out_match
.subckt out_match drain rfout vss
XCs drain rfout cap_cmim w=10u l=10u
.ends out_match
