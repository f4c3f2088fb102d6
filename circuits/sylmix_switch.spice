* sylmix_switch: weak-inversion switching pair

.subckt sylmix_switch out_p out_n lo_gp lo_gn com vss
* gm/ID near 20 S/A at balance in LP (2.0 A/m). L=0.25u lowers VGS by 80 mV
* against 0.13u, which leaves M1 more VDS for a given vb_lo. Wider devices load the common node
* and the LO gates, and cost more gain than the steering gains.
xm3 out_n lo_gp com vss sg13_lv_nmos w=160u l=0.25u ng=16
xm4 out_p lo_gn com vss sg13_lv_nmos w=160u l=0.25u ng=16
* the array's left end dummy as drawn, off, gate and outer side on vss; it adds a finger's
* junction to the common node and no current. The right one borders the replica switch
* (sylmix_replica).
xdum com vss vss vss sg13_lv_nmos w=10u l=0.25u ng=1
.ends sylmix_switch
