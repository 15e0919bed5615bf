* Constant-gm current reference
.subckt cgm_ref ibias vdd vss

* Beta multiplier, K = 8
* The positive loop's return ratio stays below 0.5 at every frequency and corner, so it needs no compensation capacitor.
XMN1 nbias nbias vss vss sg13_lv_nmos w=20u l=1.04u ng=8 $ M1's W/L at 50 uA in 64 times the area of a 0.13 um unit, since the small unit's Vt and length mismatch set most of the core current's spread
XMN2 pbias nbias nsrc vss sg13_lv_nmos w=160u l=1.04u ng=64 $ 8 units of XMN1 at its length, so K holds over process
XR1 nsrc vss vss rppd w=2u l=16.4u b=0 $ about 2.2 kohm, trimmed for 50 uA a branch at typical with the longer pair
XMP1 nbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ long for output resistance and matching, Vsg near 0.6 V leaves headroom at 1.08 V
XMP2 pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ the branch's diode, same as XMP1

* Output
XMP3 ibias pbias vdd vdd sg13_lv_pmos w=150u l=1u ng=30 $ 7.5 times XMP2, 0.375 mA at typical: the package's bonds cost S21, which the extra current buys back

* Start-up
XMS1 pbias kick vss vss sg13_lv_nmos w=0.5u l=2u $ weak, so ibias does not overshoot when the loop takes over
XMS2 kick nbias vss vss sg13_lv_nmos w=1u l=0.5u $ holds kick low once nbias passes threshold, far stronger than XMS3
XMS3 kick nbias vdd vdd sg13_lv_pmos w=0.5u l=10u $ weak pull-up, under 1.5 uA at every corner once the reference runs
.ends cgm_ref
