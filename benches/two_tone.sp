Sylmix two-tone intermodulation: RF tones at 2.44 and 2.46 GHz with the LO running
.include circuits/sylmix.spice

.param vdd=1.2 range_hl=0
* available power of each tone
.param ptone_dbm=-30
.param rf_emf={2*sqrt(2*50*1e-3*pwr(10, ptone_dbm/10))}
.param lo_emf=0.1585

xdut vdd 0 rf lo_p lo_n iref range_hl vdd if_p if_n sylmix

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
vrange range_src 0 {range_hl*vdd}
rrange range_src range_hl 1k

* two tones in series behind one 50 ohm resistor. Against the 2.38 GHz LO they give
* IF tones at 60 and 80 MHz and third-order products at 40 and 100 MHz, all on the
* 20 MHz grid, so that the 50 ns window holds whole periods of each.
vrf1 rf_src t1 sin(0 {rf_emf} 2.44g)
vrf2 t1 0 sin(0 {rf_emf} 2.46g)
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
save v(if_p) v(if_n)
tran 5p 200n 0 10p
set wr_singlescale
set wr_vecnames
linearize
wrdata two_tone.dat v(if_p) v(if_n)
.endc
.end
