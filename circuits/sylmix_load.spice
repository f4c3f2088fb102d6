* sylmix_load: rsil loads, second pair switched in for the high-linearity range

.subckt sylmix_load vdd out_p out_n range_b vss
* RL: 0.92 kohm, 1 um wide for matching. Alone it would drop 0.30 V at 0.325 mA; the bleeds
* (sylmix_bleed) take the part of the current that would drop more than vdd/5
xrl_p vdd out_p vss rsil w=1u l=131u
xrl_n vdd out_n vss rsil w=1u l=131u
* switch: about 105 ohm on at typical, 11 % of RL2, at a minimum length for the least capacitance
xsw_p hl_p range_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2
xsw_n hl_n range_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2
* RL2: the same length as RL, so with the switch HL's load is 0.53 RL and its drop 5 % above LP's
xrl2_p hl_p out_p vss rsil w=1u l=131u
xrl2_n hl_n out_n vss rsil w=1u l=131u
.ends sylmix_load
