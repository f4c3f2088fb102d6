Sylmix range pin: operating points of both ranges side by side
.include circuits/sylmix.spice

* Two copies of the mixer, one per range, each with its own sources and loads,
* so that a single operating point compares the ranges at the run's corner.
.param vdd=1.2

xlp vdd 0 rf_lp lo_p_lp lo_n_lp iref_lp rng_lp if_p_lp if_n_lp sylmix
xhl vdd 0 rf_hl lo_p_hl lo_n_hl iref_hl rng_hl if_p_hl if_n_hl sylmix

vdd vdd 0 {vdd}
iref_lp vdd iref_lp 20u
iref_hl vdd iref_hl 20u
rrange_lp rng_lp 0 1k
rrange_hl vdd rng_hl 1k

rrf_lp rf_lp 0 50
rrf_hl rf_hl 0 50
rlop_lp lo_p_lp 0 50
rlon_lp lo_n_lp 0 50
rlop_hl lo_p_hl 0 50
rlon_hl lo_n_hl 0 50
rif_lp if_p_lp if_n_lp 2k
rif_hl if_p_hl if_n_hl 2k

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let m1_lp_ua = @n.xlp.xcore.xcg.xm1.nsg13_lv_nmos[ids]*1e6
let m1_hl_ua = @n.xhl.xcore.xcg.xm1.nsg13_lv_nmos[ids]*1e6
let m1_ratio = m1_hl_ua/m1_lp_ua
let load_cm_lp_v = (v(xlp.out_p)+v(xlp.out_n))/2
let load_cm_hl_v = (v(xhl.out_p)+v(xhl.out_n))/2
let if_cm_lp_v = (v(if_p_lp)+v(if_n_lp))/2
let if_cm_hl_v = (v(if_p_hl)+v(if_n_hl))/2
let if_cm_diff_mv = 1e3*(if_cm_hl_v - if_cm_lp_v)
let rfn_lp_v = v(xlp.rfn)
let rfn_hl_v = v(xhl.rfn)
print m1_lp_ua m1_hl_ua m1_ratio load_cm_lp_v load_cm_hl_v if_cm_lp_v if_cm_hl_v if_cm_diff_mv rfn_lp_v rfn_hl_v
.endc
.end
