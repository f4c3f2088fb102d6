* sylmix_cg: common-gate transconductor and its current sink

.subckt sylmix_cg vss rfn com vb_cg vb_sink
* M1: gm/ID near 18 S/A at 0.65 mA, so 1/(gm+gmb) sets Rin near 70 ohm; L minimum for fT
xm1 com vb_cg rfn vss sg13_lv_nmos w=200u l=0.13u ng=16
* M2: gm/ID near 10 S/A keeps its gm, and so its noise, well under M1's. L=1u for
* its output resistance and its lower threshold, which keeps the vb_sink leg's headroom
xm2 rfn vb_sink vss vss sg13_lv_nmos w=128u l=1u ng=16
.ends sylmix_cg
