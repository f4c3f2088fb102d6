* sylmix_buffer: NMOS source followers with NMOS sinks

.subckt sylmix_buffer vdd out_p out_n if_p if_n vb_buf vss
* followers: L at most 0.5u so the gate-to-bulk load on out_p, out_n stays small.
* 120u wide for gm/ID near 19: gain 0.7 into 1 kohm, and a lower VGS leaves the sink more VDS
xmf_p vdd out_p if_p vss sg13_lv_nmos w=120u l=0.5u ng=12
xmf_n vdd out_n if_n vss sg13_lv_nmos w=120u l=0.5u ng=12
* sinks: 7.5 x the iref diode's W/L; 0.18 mA each at typical, since their drains sit
* higher than the diode's
xms_p if_p vb_buf vss vss sg13_lv_nmos w=30u l=1u ng=4
xms_n if_n vb_buf vss vss sg13_lv_nmos w=30u l=1u ng=4
.ends sylmix_buffer
