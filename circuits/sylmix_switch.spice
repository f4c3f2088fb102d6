* sylmix_switch: weak-inversion switching pair

.subckt sylmix_switch out_p out_n lo_gp lo_gn com vss
* gm/ID near 22 S/A at balance, so 0.32 V peak differential LO steers fully;
* L=0.25u lowers VGS by 85 mV against 0.13u, which the bias needs at 1.08 V cold
xm3 out_n lo_gp com vss sg13_lv_nmos w=240u l=0.25u ng=16
xm4 out_p lo_gn com vss sg13_lv_nmos w=240u l=0.25u ng=16
.ends sylmix_switch
