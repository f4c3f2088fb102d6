Sylmix bleeds alone: each side's current against a copy of one bleed, drains at vdd less vdd/5
.include circuits/sylmix_bleed.spice

.param vdd=1.2
.param ibleed=87u

xdut vdd out_p out_n vb_bleed 0 sylmix_bleed

vdd vdd 0 {vdd}
* drains where the common-mode loop holds the loads, each source reading its side's current
vp out_p 0 {0.8*vdd}
vn out_n 0 {0.8*vdd}

* A copy of one bleed at the same drain level, whose gate a servo moves until the copy carries
* ibleed. The bleeds then see exactly the copy's bias, so their current over the copy's is their
* size over its size at every corner. The servo's error only moves the absolute current.
* The tanh keeps the gate within 0.4 V of vdd-0.45 V. An unbounded servo of this gain settled
* with the gate 15 V above vdd.
xcopy copy vb_bleed vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
vcopy copy 0 {0.8*vdd}
bservo vb_bleed 0 v = {vdd} - 0.45 + 0.4*tanh(2.5e5*(i(vcopy) - {ibleed}))
.nodeset v(vb_bleed)={vdd-0.45}

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let p_to_n = i(vp)/i(vn)
let bleed_to_copy = (i(vp) + i(vn))/(2*i(vcopy))
let p_ua = i(vp)*1e6
let n_ua = i(vn)*1e6
let copy_ua = i(vcopy)*1e6
let vsg_v = v(vdd) - v(vb_bleed)
echo p_to_n = $&p_to_n
echo bleed_to_copy = $&bleed_to_copy
echo p_ua = $&p_ua
echo n_ua = $&n_ua
echo copy_ua = $&copy_ua
echo vsg_v = $&vsg_v
.endc
.end
