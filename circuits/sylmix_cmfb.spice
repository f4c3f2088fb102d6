* sylmix_cmfb: output common-mode amplifier for the load bleeds

.subckt sylmix_cmfb vdd vss out_p out_n vb_ref en vb_bleed
* sense and reference dividers
* rhigh units of 18u (about 55 kohm) throughout, so the ratio holds over process and temperature.
* The sense node is 3/4 of the output common mode and the reference 3/5 of vdd, so the
* loop holds the loads at vdd/5 below vdd (0.22 V at 1.08 V). The sense string loads each
* output with 110 kohm, 0.1 dB of gain.
xrs_p1 out_p sp vss rhigh w=0.5u l=18u
xrs_p2 sp cm vss rhigh w=0.5u l=18u
xrs_n1 out_n sn vss rhigh w=0.5u l=18u
xrs_n2 sn cm vss rhigh w=0.5u l=18u
xrs_g1 cm sg1 vss rhigh w=0.5u l=18u
xrs_g2 sg1 sg2 vss rhigh w=0.5u l=18u
xrs_g3 sg2 foot_s vss rhigh w=0.5u l=18u
xrr_t1 vdd rt1 vss rhigh w=0.5u l=18u
xrr_t2 rt1 ref vss rhigh w=0.5u l=18u
xrr_b1 ref rb1 vss rhigh w=0.5u l=18u
xrr_b2 rb1 rb2 vss rhigh w=0.5u l=18u
xrr_b3 rb2 foot_r vss rhigh w=0.5u l=18u

* power-down footers
* With the core off the loads pull out_p and out_n to vdd, and the strings would draw 9 uA.
* 160 to 220 ohm on, which moves the loop's target by 0.2 mV or less at the corners.
xfoot_s foot_s en vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xfoot_r foot_r en vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* amplifier
* NMOS pair because its inputs sit at 0.65 to 0.79 V. The sense input drives the diode side,
* so a rising common mode raises vb_bleed and turns the bleeds down.
* tail: half the iref diode's width, 10 uA
xmt tail vb_ref vss vss sg13_lv_nmos w=2u l=1u ng=1
* pair: weak inversion at 5 uA; L=1u for offset and a lower VGS, which keeps the tail out of triode when cold.
* Two fingers of 2u each, so that the pair is drawn common-centroid (ABBA) on one diffusion.
xma da cm tail vss sg13_lv_nmos w=4u l=1u ng=2
xmb vb_bleed ref tail vss sg13_lv_nmos w=4u l=1u ng=2
xmc da da vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmd vb_bleed da vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* compensation
* dominant pole at vb_bleed, referred to vdd like the bleeds' sources; 0.49 pF puts the unity
* gain at 5 to 9 MHz with 80 degrees of margin or more
xc_comp vb_bleed vdd cap_cmim w=18u l=18u

* off state: bleeds held off, so they start from off when en rises; minimum size, as it
* only charges the compensation capacitor
xpu_bleed vb_bleed en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sylmix_cmfb
