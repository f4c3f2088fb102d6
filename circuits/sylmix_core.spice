* sylmix_core: transconductor, switches, loads and buffer

.include sylmix_cg.spice
.include sylmix_switch.spice
.include sylmix_load.spice
.include sylmix_buffer.spice

.subckt sylmix_core vdd vss rfn lo_gp lo_gn vb_cg vb_sink vb_buf range_b out_p out_n if_p if_n
xcg vss rfn com vb_cg vb_sink sylmix_cg
xsw out_p out_n lo_gp lo_gn com vss sylmix_switch
xld vdd out_p out_n range_b vss sylmix_load
xbuf vdd out_p out_n if_p if_n vb_buf vss sylmix_buffer

* estimated wire loads, from the floorplan: strap and bus lengths at the kit's
* Metal1 and Metal2 capacitance, with the coupling between fingers
xw_rfn rfn vss cparasitic c=40f
xw_com com vss cparasitic c=40f
xw_op out_p vss cparasitic c=30f
xw_on out_n vss cparasitic c=30f
xw_gp lo_gp vss cparasitic c=25f
xw_gn lo_gn vss cparasitic c=25f
.ends sylmix_core
