Sylmix RF input match from 2.30 to 2.60 GHz: RF tones with the LO running, and .ac at the operating point
.include circuits/sylmix.spice

.param vdd=1.2 range_hl=0
.param ptone_dbm=-40
.param rf_emf={2*sqrt(2*50*1e-3*pwr(10, ptone_dbm/10))}
.param lo_emf=0.1585
* upper = 1 runs the tones above the LO, upper = 0 those below it
.param upper=1

xdut vdd 0 rf lo_p lo_n iref range_hl vdd if_p if_n sylmix

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
vrange range_src 0 {range_hl*vdd}
rrange range_src range_hl 1k

* RF tones on the 20 MHz grid, so that the 50 ns window holds whole periods of each,
* in series behind one 50 ohm resistor; ac 1 on the first for the .ac curve.
* 2.38 GHz is left out: it is the LO, whose feedthrough to the rf port (about 6 uV
* at typical) would add to that tone's reflection, and a tone there would mix down to
* DC. The common node moves at twice the LO, so a tone at f also drives the rf port
* at its image 4.76 GHz - f (3 to 7 uV at typical, against 3 to 4 mV at the tone).
* The pairs 2.30 and 2.46, 2.32 and 2.44, 2.34 and 2.42, 2.36 and 2.40 GHz are each
* other's images, so the tones below the LO and those above it run apart (the
* parameter upper), and no run holds a tone and its image. The phases (Schroeder's,
* k(k-1)/N half turns) keep the peak of the sum low, so that the tones stay small
* signals together.
vrf2300 rf_src t1 dc 0 ac 1 sin(0 {rf_emf*(1-upper)} 2.30g 0 0 0)
vrf2320 t1 t2 sin(0 {rf_emf*(1-upper)} 2.32g 0 0 270)
vrf2340 t2 t3 sin(0 {rf_emf*(1-upper)} 2.34g 0 0 90)
vrf2360 t3 t4 sin(0 {rf_emf*(1-upper)} 2.36g 0 0 180)
vrf2400 t4 t5 sin(0 {rf_emf*upper} 2.40g 0 0 0)
vrf2420 t5 t6 sin(0 {rf_emf*upper} 2.42g 0 0 327)
vrf2440 t6 t7 sin(0 {rf_emf*upper} 2.44g 0 0 262)
vrf2460 t7 t8 sin(0 {rf_emf*upper} 2.46g 0 0 164)
vrf2480 t8 t9 sin(0 {rf_emf*upper} 2.48g 0 0 33)
vrf2500 t9 t10 sin(0 {rf_emf*upper} 2.50g 0 0 229)
vrf2520 t10 t11 sin(0 {rf_emf*upper} 2.52g 0 0 33)
vrf2540 t11 t12 sin(0 {rf_emf*upper} 2.54g 0 0 164)
vrf2560 t12 t13 sin(0 {rf_emf*upper} 2.56g 0 0 262)
vrf2580 t13 t14 sin(0 {rf_emf*upper} 2.58g 0 0 327)
vrf2600 t14 0 sin(0 {rf_emf*upper} 2.60g 0 0 0)
rrf rf_src rf 50
vlop lo_p_src 0 sin(0 {lo_emf} 2.38g 0 0 0)
vlon lo_n_src 0 sin(0 {lo_emf} 2.38g 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* IF load
rif if_p if_n 2k
cif if_p if_n 0.5p

.option method=gear reltol=1e-4
.control
set num_threads=1
* small-signal match at the operating point, LO at rest (switches balanced), every 10 MHz
ac lin 31 2.30g 2.60g
let gamma_ac = 2*v(rf)/v(rf_src) - 1
set wr_singlescale
set wr_vecnames
wrdata s11_ac.dat real(gamma_ac) imag(gamma_ac)
destroy all
save v(rf) v(rf_src)
tran 5p 100n 0 10p
linearize
wrdata s11_sweep.dat v(rf) v(rf_src)
.endc
.end
