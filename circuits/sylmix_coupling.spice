* sylmix_coupling: MIM coupling and bypass capacitors, LO bias resistors

.subckt sylmix_coupling vss rf rfn lo_p lo_n lo_gp lo_gn vb_lo vb_cg vb_sink out_p out_n
* C_rf: 10 pF, 6.6 ohm at 2.44 GHz, bottom plates on the pad side. One plate would exceed the
* kit's 5625 um2 limit per MIM (MIM.g), so C_rf is two plates of 57.685 um. With the model's
* area and perimeter terms they give 10.0011 pF against 10.0009 pF for the 81.6 um plate.
xc_rf1 rfn rf cap_cmim w=57.685u l=57.685u
xc_rf2 rfn rf cap_cmim w=57.685u l=57.685u

* LO coupling: 4 pF, bottom plates on the pads. At 2 pF the HL gain with fast transistors
* and a -12 dBm LO sat 0.7 dB lower, because 33 ohm in series with the gates cost swing.
xc_lop lo_gp lo_p cap_cmim w=51.6u l=51.6u
xc_lon lo_gn lo_n cap_cmim w=51.6u l=51.6u

* LO bias: 9.79 kohm each, corner 4 MHz with 4 pF
* Four 9.25u rppd units a side, interleaved in one array. The unit length allows for the
* 70 ohm of each unit's contact heads, so four units give 9.79 kohm, 0.03 % under the single
* 19u strip that they replace.
xr_lop1 vb_lo lop1 vss rppd w=1u l=9.25u
xr_lop2 lop1 lop2 vss rppd w=1u l=9.25u
xr_lop3 lop2 lop3 vss rppd w=1u l=9.25u
xr_lop4 lop3 lo_gp vss rppd w=1u l=9.25u
xr_lon1 vb_lo lon1 vss rppd w=1u l=9.25u
xr_lon2 lon1 lon2 vss rppd w=1u l=9.25u
xr_lon3 lon2 lon3 vss rppd w=1u l=9.25u
xr_lon4 lon3 lo_gn vss rppd w=1u l=9.25u

* bypass: vb_cg must stay an AC ground for M1
xc_cg vb_cg vss cap_cmim w=51.6u l=51.6u
xc_sink vb_sink vss cap_cmim w=36.5u l=36.5u
xc_lo vb_lo vss cap_cmim w=36.5u l=36.5u

* IF filter: 0.1 pF across the loads, LO ripple down at the followers
xc_if out_p out_n cap_cmim w=8.2u l=8.2u
.ends sylmix_coupling
