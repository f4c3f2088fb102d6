Sylmix conversion gain, offset and supply power
.include circuits/sylmix.spice

.param vdd=1.2 range_hl=0
.param prf_dbm=-40
.param rf_emf={2*sqrt(2*50*1e-3*pwr(10, prf_dbm/10))}
.param iref=20u
* available LO power, differential, from two 50 ohm sources
.param lo_dbm=-9
.param lo_emf={sqrt(0.8*pwr(10,lo_dbm/10))/2}

xdut vdd 0 rf lo_p lo_n iref range_hl vdd if_p if_n sylmix

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref {iref}
vrange range_src 0 {range_hl*vdd}
rrange range_src range_hl 1k

* RF and LO through 50 ohm
vrf rf_src 0 sin(0 {rf_emf} 2.44g)
rrf rf_src rf 50
vlop lo_p_src 0 sin(0 {lo_emf} 2.38g 0 0 0)
vlon lo_n_src 0 sin(0 {lo_emf} 2.38g 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* IF load
rif if_p if_n 2k
cif if_p if_n 0.5p

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
op
let rfn_v = v(xdut.rfn)
let com_v = v(xdut.xcore.com)
let out_p_v = v(xdut.out_p)
let out_n_v = v(xdut.out_n)
let if_p_v = v(if_p)
let if_n_v = v(if_n)
let vb_cg_v = v(xdut.vb_cg)
let vb_lo_v = v(xdut.vb_lo)
let vb_sink_v = v(xdut.vb_sink)
let if_cm_v = (v(if_p)+v(if_n))/2
* device currents are printed by the ranges bench, whose observer copies keep their
* names when the core is extracted and its devices renumbered
let op_supply_ma = -i(vdd)*1e3
print rfn_v com_v out_p_v out_n_v if_p_v if_n_v if_cm_v vb_cg_v vb_lo_v vb_sink_v op_supply_ma

save v(if_p) v(if_n) i(vdd)
tran 5p 75n 0 10p
set wr_singlescale
set wr_vecnames
linearize
wrdata conv.dat v(if_p) v(if_n) i(vdd)
.endc
.end
