* sylmix_core: transconductor, switches, loads and buffer

.include sylmix_cg.spice
.include sylmix_switch.spice
.include sylmix_load.spice
.include sylmix_buffer.spice
.include sylmix_replica.spice

.subckt sylmix_core vdd vss rfn lo_gp lo_gn vb_cg vb_lo vb_sink rrf vb_buf range_b out_p out_n if_p if_n
xcg vss rfn com vb_cg vb_sink sylmix_cg
xsw out_p out_n lo_gp lo_gn com vss sylmix_switch
xld vdd out_p out_n range_b vss sylmix_load
xbuf vdd out_p out_n if_p if_n vb_buf vss sylmix_buffer
xrep vss com rfn vb_cg vb_lo vb_sink rrf sylmix_replica

.ends sylmix_core
