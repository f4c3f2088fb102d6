* sylmix_switch: weak-inversion switching pair

.subckt sylmix_switch out_p out_n lo_gp lo_gn com vss
* gm/ID near 21 S/A at balance in LP (2.0 A/m). Wider or longer devices load the
* common node and the LO gates, and cost more gain than the steering gains.
xm3 out_n lo_gp com vss sg13_lv_nmos w=160u l=0.13u ng=16
xm4 out_p lo_gn com vss sg13_lv_nmos w=160u l=0.13u ng=16
.ends sylmix_switch
