Sylmix bias alone: leg currents against iref with the outputs held at the core's levels
.include circuits/sylmix_bias.spice

.param vdd=1.2 range_hl=0

xdut vdd 0 iref en range_hl range_b vb_ref vb_cg vb_lo vb_sink rrf sylmix_bias

vdd vdd 0 {vdd}
iref vdd iref 20u
ven en 0 {vdd}
vrange range_hl 0 {range_hl*vdd}

* outputs at their typical levels in the core, each source reading its leg's current
vsink vb_sink 0 0.5
vcg vb_cg 0 0.77
* The vb_lo leg leaves through the replica switch and M1 into rrf, so the current that
* vcg takes is fed into rrf again.
frf 0 rrf vcg 1

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
op
let sink_ua = i(vsink)*1e6
let lo_ua = i(vcg)*1e6
let sink_to_lo = i(vsink)/i(vcg)
let sink_ratio = i(vsink)/20u
let lo_ratio = i(vcg)/20u
let lo_drop_mv = (v(vb_lo) - v(vb_cg))*1e3
let rrf_v = v(rrf)
let rrf_mv_per_ua = v(rrf)*1e3/lo_ua
let vb_ref_v = v(vb_ref)
let supply_ua = -i(vdd)*1e6
echo sink_to_lo = $&sink_to_lo
echo sink_ratio = $&sink_ratio
echo lo_ratio = $&lo_ratio
echo sink_ua = $&sink_ua
echo lo_ua = $&lo_ua
echo lo_drop_mv = $&lo_drop_mv
echo rrf_v = $&rrf_v
echo rrf_mv_per_ua = $&rrf_mv_per_ua
echo vb_ref_v = $&vb_ref_v
echo supply_ua = $&supply_ua
.endc
.end
