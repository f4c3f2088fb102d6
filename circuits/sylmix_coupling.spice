* sylmix_coupling: MIM coupling and bypass capacitors, LO bias resistors

.subckt sylmix_coupling vss rf rfn lo_p lo_n lo_gp lo_gn vb_lo vb_cg vb_sink out_p out_n
* C_rf: 10 pF, 6.6 ohm at 2.44 GHz; bottom plate on the pad side
xc_rf rfn rf cap_cmim w=81.6u l=81.6u
xw_rf rf vss cparasitic c=50f

* LO coupling: 4 pF, bottom plates on the pads. At 2 pF the HL gain with fast transistors
* and a -12 dBm LO sat 0.7 dB lower, because 33 ohm in series with the gates cost swing.
xc_lop lo_gp lo_p cap_cmim w=51.6u l=51.6u
xc_lon lo_gn lo_n cap_cmim w=51.6u l=51.6u
* LO bias: 10 kohm rppd, corner 4 MHz with 4 pF
xr_lop vb_lo lo_gp vss rppd w=0.5u l=19u
xr_lon vb_lo lo_gn vss rppd w=0.5u l=19u

* bypass: vb_cg must stay an AC ground for M1
xc_cg vb_cg vss cap_cmim w=51.6u l=51.6u
xc_sink vb_sink vss cap_cmim w=36.5u l=36.5u
xc_lo vb_lo vss cap_cmim w=36.5u l=36.5u

* IF filter: 0.1 pF across the loads, LO ripple down at the followers
xc_if out_p out_n cap_cmim w=8.2u l=8.2u
.ends sylmix_coupling
