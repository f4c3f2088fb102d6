* sylmix_bleed: PMOS bleeds into the load nodes

.subckt sylmix_bleed vdd out_p out_n vb_bleed vss
* They carry the part of the switch current that RL needn't, up to 0.3 mA per side in HL at
* slow_hot with vdd/5 across them. Their gm is the loop's gain and their noise alike. Eight 10u
* fingers at L=0.5u take 0.27 dB off the LP noise figure at typical against sixteen and keep the
* loop gain above 21 dB; at slow_hot in HL their VDS falls just short of VDSsat, which costs HL 0.46 dB of
* gain there. L=0.5u keeps their output resistance well above RL.
* Each side is its own instance, so that the two draw their own mismatch.
xmb_p out_p vb_bleed vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
xmb_n out_n vb_bleed vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
* vss reaches only the drawn cell's substrate ties
.ends sylmix_bleed
