* sylmix_bias: iref mirrors, replica stack, range decode

.subckt sylmix_bias vdd vss iref range_hl range_b vb_cg vb_lo vb_sink
* range decode
xinv_n range_b range_hl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv_p range_b range_hl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* iref diode, also the gate of the buffer sinks (vb_buf); gm/ID near 10 S/A at 20 uA
xmref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1
xmn_p pd iref vss vss sg13_lv_nmos w=4u l=1u ng=1

* PMOS mirror, weak inversion so the legs run down to 0.1 V across them
xmp_d pd pd vdd vdd sg13_lv_pmos w=54u l=0.5u ng=2
xmp_rep vb_lo pd vdd vdd sg13_lv_pmos w=108u l=0.5u ng=4
xmp_cg vb_cg pd vdd vdd sg13_lv_pmos w=27u l=0.5u ng=1
* high-linearity legs, each behind a wide switch so its drop stays near 10 mV
xsw_rep sr range_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4
xmp_rep2 vb_lo pd sr vdd sg13_lv_pmos w=108u l=0.5u ng=4
xsw_cg sc range_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
xmp_cg2 vb_cg pd sc vdd sg13_lv_pmos w=27u l=0.5u ng=1

* vb_cg diode: strong inversion, sets the RF node near 0.22 V
xmcg vb_cg vb_cg vss vss sg13_lv_nmos w=1u l=4u ng=1

* replica stack: M1 and M2 at 1/16 (same 12.5 um fingers, so the same Vth), one
* switch at 1/8 (its balanced current density). The replica M2 gate ties to the
* replica M1 drain, so vb_sink is the voltage at which M2 sinks the M1 current
* with its drain at the RF node's voltage (review R4, R7)
xrsw vb_lo vb_lo vb_sink vss sg13_lv_nmos w=20u l=0.25u ng=2
xrm1 vb_sink vb_cg rrf vss sg13_lv_nmos w=12.5u l=0.13u ng=1
xrm2 rrf vb_sink vss vss sg13_lv_nmos w=8u l=1u ng=1
.ends sylmix_bias
