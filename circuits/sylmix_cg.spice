* sylmix_cg: common-gate transconductor and its current sink

.subckt sylmix_cg vss rfn com vb_cg vb_sink
* M1: gm/ID near 18 S/A at 0.65 mA, so 1/(gm+gmb) sets Rin near 70 ohm; L minimum for fT
xm1 com vb_cg rfn vss sg13_lv_nmos w=200u l=0.13u ng=16
* M2: W/L of 480 keeps its VDSsat near 0.2 V at 1.3 mA when hot, so it stays out of
* triode in HL, fast transistors at 1.08 V included. Short L rather than more width,
* because its drain sits on the RF node.
xm2 rfn vb_sink vss vss sg13_lv_nmos w=96u l=0.2u ng=16
.ends sylmix_cg
