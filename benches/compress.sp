Sylmix compression: the conv run at -40 dBm and at -26 dBm RF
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
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)
tran 5p 75n 0 10p
linearize
wrdata compress_m40.dat v(if_p) v(if_n)
destroy all
alterparam prf_dbm=-26
reset
save v(if_p) v(if_n) v(rf_src)
tran 5p 75n 0 10p
linearize
let rf_emf_m26_mv = 1e3*vecmax(v(rf_src))
print rf_emf_m26_mv
wrdata compress_m26.dat v(if_p) v(if_n)
.endc
.end
