* sylmix_load: rsil loads, second pair switched in for the high-linearity range

.subckt sylmix_load vdd out_p out_n range_b vss
* RL: 0.92 kohm, 0.30 V drop at 0.325 mA; 1 um wide for matching
xrl_p vdd out_p vss rsil w=1u l=131u
xrl_n vdd out_n vss rsil w=1u l=131u
* switch: on resistance kept under 5 % of RL2
xsw_p hl_p range_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2
xsw_n hl_n range_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2
* RL2: RL less the switch, so both ranges drop 0.30 V
xrl2_p hl_p out_p vss rsil w=1u l=131u
xrl2_n hl_n out_n vss rsil w=1u l=131u
.ends sylmix_load
