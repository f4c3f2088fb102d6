* sylmix_bleed: PMOS bleeds into the load nodes

.subckt sylmix_bleed vdd out_p out_n vb_bleed vss
* They carry the part of the switch current that RL needn't, up to 0.3 mA per side in HL at
* slow_cold with 0.18 V across them. Four 10u fingers at L=0.3u reach that at a VSG of 0.7 V
* and add about 50 fF to each load node.
xmb_p out_p vb_bleed vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
xmb_n out_n vb_bleed vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
* leads from the core's load nodes
xw_p out_p vss cparasitic c=15f
xw_n out_n vss cparasitic c=15f
.ends sylmix_bleed
