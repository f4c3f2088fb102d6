* sylmix_replica: replica fingers at the ends of the rows that they copy, with their dummies

.subckt sylmix_replica vss com rfn vb_cg vb_lo vb_sink rrf
* replica switch, one switch finger at the right end of the switch row; holds the replica M1
* drain at the common node's voltage and hangs below vb_cg, so it costs no headroom
xrsw vb_cg vb_lo rcom vss sg13_lv_nmos w=10u l=0.25u ng=1
* one M1 finger at the left end of the M1 row, at a quarter of the core density (gm/ID near
* 24 against 18), so the RF node sits 55 mV (LP) and 90 mV (HL) below rrf
xrm1 rcom vb_cg rrf vss sg13_lv_nmos w=12.5u l=0.13u ng=1

* vb_sink replica
* one M1 finger at the right end of the M1 row, at the core density (gm/ID 18 LP, 15 HL), so
* that rsink follows the RF node
xrm1s vb_sink vb_cg rsink vss sg13_lv_nmos w=12.5u l=0.13u ng=1
* one M2 finger, 1/16 of the core sink, as the last finger of the M2 row; its drain at the RF
* node's voltage keeps the drain-induced threshold shift out of the ratio
xrm2 rsink vb_sink vss vss sg13_lv_nmos w=6u l=0.2u ng=1

* row-end dummies
* Off fingers, gate on vss, one each side of every replica. Those between a replica and its row
* share a strip with each, and the replica nets beside the RF and common nodes sit within
* 0.1 V of them, so their leakage stays in the nanoamps.
xd_sw_com com vss rcom vss sg13_lv_nmos w=10u l=0.25u ng=1
xd_sw_end vb_cg vss vss vss sg13_lv_nmos w=10u l=0.25u ng=1
xd_m1_rfn rfn vss rrf vss sg13_lv_nmos w=12.5u l=0.13u ng=1
xd_m1_end rcom vss vss vss sg13_lv_nmos w=12.5u l=0.13u ng=1
xd_m1s_rfn rfn vss rsink vss sg13_lv_nmos w=12.5u l=0.13u ng=1
xd_m1s_end vb_sink vss vss vss sg13_lv_nmos w=12.5u l=0.13u ng=1
xd_m2_end rsink vss vss vss sg13_lv_nmos w=6u l=0.2u ng=1
.ends sylmix_replica
