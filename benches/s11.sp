Sylmix RF input match: three tones with the LO running, and .ac at the operating point
.include circuits/sylmix.spice

.param vdd=1.2 range_hl=0
.param prf_dbm=-40
.param rf_emf={2*sqrt(2*50*1e-3*pwr(10, prf_dbm/10))}
.param lo_emf=0.1585

xdut vdd 0 rf lo_p lo_n iref range_hl vdd if_p if_n sylmix

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
vrange range_src 0 {range_hl*vdd}
rrange range_src range_hl 1k

* three -40 dBm tones in series behind one 50 ohm resistor; ac 1 for the .ac check
vrf1 rf_src t1 dc 0 ac 1 sin(0 {rf_emf} 2.40g)
vrf2 t1 t2 sin(0 {rf_emf} 2.44g)
vrf3 t2 0 sin(0 {rf_emf} 2.48g)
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
* small-signal match at the operating point, LO at rest (switches balanced)
ac lin 9 2.40g 2.48g
let gamma_ac = 2*v(rf)/v(rf_src) - 1
let s11_ac_db = vecmax(db(gamma_ac))
print s11_ac_db
destroy all
set wr_singlescale
set wr_vecnames
save v(rf) v(rf_src)
tran 5p 75n 0 10p
linearize
wrdata s11.dat v(rf) v(rf_src)
.endc
.end
