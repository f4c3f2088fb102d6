* sylmix_bias: iref mirrors, vb_lo and vb_sink legs, replica resistors, range and power-down decode

.subckt sylmix_bias vdd vss iref en range_hl range_b vb_ref vb_cg vb_lo vb_sink rrf
* power-down decode, sized as the range decode
xen_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xen_p en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* iref cut
* Series NMOS between the pin and the diode, 38 mV at 22 uA at slow_cold. With en low the
* source's compliance takes the pin to vdd and this switch carries only its leakage (0.6 nA
* at typical, 37 nA at fast_hot), which a longer channel would raise, because its Vth is lower.
xsw_ref iref en vb_ref vss sg13_lv_nmos w=10u l=0.13u ng=1
* off state: the diode's gate to vss and the PMOS mirror's gates to vdd, so every leg stops;
* minimum size, since they carry leakage only
xpd_ref vb_ref en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpu_pd pd en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* range decode
* minimum length, PMOS twice as wide for a centred trip point
xinv_n range_b range_hl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv_p range_b range_hl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* iref diode and its copy
* also the gate of the buffer sinks (vb_buf); gm/ID near 10 at 20 uA
xmref vb_ref vb_ref vss vss sg13_lv_nmos w=4u l=1u ng=1
* the same size as xmref, because a half-width copy ran about 14 % low at slow_cold
xmn_p pd vb_ref vss vss sg13_lv_nmos w=4u l=1u ng=1

* PMOS mirror
* Every finger in this mirror must stay 27u wide. The lv_pmos model changes its current
* density by about 15 % per micron of finger width here, so ratios are set by finger count.
* Fingers share drain strips in pairs. An odd count leaves one finger whose drain strip ends a
* diffusion, so the common-centroid row has two breaks, with those fingers beside them.
* diode: six fingers at 22 uA, gm/ID near 24, so each leg works down to 0.1 V across it
xmp_d pd pd vdd vdd sg13_lv_pmos w=162u l=0.5u ng=6
* vb_lo leg: three fingers, 11 uA
xmp_cg vb_lo pd vdd vdd sg13_lv_pmos w=81u l=0.5u ng=3
* vb_sink leg: eleven fingers, 42 uA, so the 1/16 replica sets M1 near 0.68 mA
xmp_sink vb_sink pd vdd vdd sg13_lv_pmos w=297u l=0.5u ng=11
* high-linearity copy of the vb_sink leg, 42 uA more
xmp_sink2 sh pd vdd vdd sg13_lv_pmos w=297u l=0.5u ng=11
* The switch sits in the drain so that both copies keep the same gate and source.
* Its drop of 60 to 100 mV only costs headroom, and this leg has more than 0.3 V spare.
xsw_sink vb_sink range_b sh vdd sg13_lv_pmos w=40u l=0.13u ng=4

* replica resistors
* 9.05u rppd units, interleaved in one array so that their ratio holds. Each unit carries its
* own contact heads (about 70 ohm), which the unit length allows for.
* xr_lo: four units, 9.7 kohm, 0.11 V at 11 uA. vb_lo above vb_cg adds to the 0.12 V that M1's
* VGS exceeds the switches' VGS, and gives M1 about 0.2 V across it, 33 mV or more over VDSsat
* at the five corners (17 mV in HL with fast transistors at 1.08 V)
xr_lo1 vb_lo lo1 vss rppd w=1u l=9.05u
xr_lo2 lo1 lo2 vss rppd w=1u l=9.05u
xr_lo3 lo2 lo3 vss rppd w=1u l=9.05u
xr_lo4 lo3 vb_cg vss rppd w=1u l=9.05u
* xr_rf: 13 units, 31.5 kohm, 0.34 V at 10.9 uA: the RF node follows this I*R and not a VGS
* difference. It sits high enough to keep M2 out of triode in HL at fast_hot, also at 1.08 V;
* the switches at slow_hot pay for each mV it rises
xr_rf1 rrf rf1 vss rppd w=1u l=9.05u
xr_rf2 rf1 rf2 vss rppd w=1u l=9.05u
xr_rf3 rf2 rf3 vss rppd w=1u l=9.05u
xr_rf4 rf3 rf4 vss rppd w=1u l=9.05u
xr_rf5 rf4 rf5 vss rppd w=1u l=9.05u
xr_rf6 rf5 rf6 vss rppd w=1u l=9.05u
xr_rf7 rf6 rf7 vss rppd w=1u l=9.05u
xr_rf8 rf7 rf8 vss rppd w=1u l=9.05u
xr_rf9 rf8 rf9 vss rppd w=1u l=9.05u
xr_rf10 rf9 rf10 vss rppd w=1u l=9.05u
xr_rf11 rf10 rf11 vss rppd w=1u l=9.05u
xr_rf12 rf11 rf12 vss rppd w=1u l=9.05u
xr_rf13 rf12 vss vss rppd w=1u l=9.05u
.ends sylmix_bias
