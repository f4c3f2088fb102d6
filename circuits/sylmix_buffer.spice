* sylmix_buffer: NMOS source followers with NMOS sinks

.subckt sylmix_buffer vdd out_p out_n if_p if_n vb_buf vss
* followers: L at most 0.5u so the gate-to-bulk load on out_p, out_n stays small
xmf_p vdd out_p if_p vss sg13_lv_nmos w=40u l=0.5u ng=4
xmf_n vdd out_n if_n vss sg13_lv_nmos w=40u l=0.5u ng=4
* sinks: 7.5 x the iref diode, 0.15 mA each
xms_p if_p vb_buf vss vss sg13_lv_nmos w=30u l=1u ng=4
xms_n if_n vb_buf vss vss sg13_lv_nmos w=30u l=1u ng=4
.ends sylmix_buffer
