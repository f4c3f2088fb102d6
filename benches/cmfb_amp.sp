Sylmix output common-mode amplifier alone: the output common mode at which it balances, over vdd
.include circuits/sylmix_cmfb.spice

.param vdd=1.2

xdut vdd 0 out_p out_n vb_ref vdd vb_bleed sylmix_cmfb

vdd vdd 0 {vdd}

* vb_ref from a diode fed 20 uA, as in the bias
iref vdd vb_ref 20u
xmref vb_ref vb_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1

* both outputs at the fraction of vdd that the sweep sets
vfrac frac 0 0.8
ecm out_p 0 frac 0 {vdd}
vtie out_n out_p 0

* vb_bleed held at the gate of one bleed finger carrying 10 uA; vhold reads what the amplifier gives
xmbleed gate gate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
ibleed gate 0 10u
ehold hold 0 gate 0 1
vhold hold vb_bleed 0

.option method=gear reltol=1e-4
.control
set num_threads=1
dc vfrac 0.6 1.0 0.0002
meas dc cm_frac when i(vhold)=0
meas dc vb_bleed_v find v(vb_bleed) at=0.8
echo cm_frac = $&cm_frac
echo vb_bleed_v = $&vb_bleed_v
.endc
.end
