* sylmix_bleed: PMOS bleeds into the load nodes

.subckt sylmix_bleed vdd out_p out_n vb_bleed vss
* They carry the part of the switch current that RL needn't, up to 0.3 mA per side in HL at
* slow_hot with vdd/5 across them. Sixteen 10u fingers at L=0.5u keep them in weak to moderate
* inversion there (VDSsat 0.20 V in HL), and L=0.5u keeps their output resistance well above RL.
* Each side is its own instance, so that the two draw their own mismatch.
xmb_p out_p vb_bleed vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
xmb_n out_n vb_bleed vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
* vss reaches only the drawn cell's substrate ties
.ends sylmix_bleed
