Sylmix start-up from a supply ramp: the output common mode and its loop from a cold start
.include circuits/sylmix.spice

.param vdd=1.2 range_hl=0

xdut vdd 0 rf lo_p lo_n iref range_hl vdd if_p if_n sylmix

* supply and reference ramp together over 1 us, from every node at 0 V
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iref vdd iref dc 20u pwl(0 0 1u 20u)
vrange range_src 0 dc {range_hl*vdd} pwl(0 0 1u {range_hl*vdd})
rrange range_src range_hl 1k

* ports at rest through 50 ohm
rrf rf 0 50
rlop lo_p 0 50
rlon lo_n 0 50
rif if_p if_n 2k
cif if_p if_n 0.5p

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
op
let out_cm_op_v = (v(xdut.out_p)+v(xdut.out_n))/2
print out_cm_op_v

save v(xdut.out_p) v(xdut.out_n) v(xdut.vb_bleed)
tran 2n 4u uic
let out_cm = (v(xdut.out_p)+v(xdut.out_n))/2
let out_cm_error = out_cm - op1.out_cm_op_v
meas tran out_cm_end_v avg out_cm from=3.7u to=4u
let startup_error_mv = 1e3*(out_cm_end_v - op1.out_cm_op_v)
let settle_band = abs(out_cm_error) - 0.005
meas tran settle_s when settle_band=0 fall=last
let settle_ns = settle_s*1e9
print startup_error_mv settle_ns
.endc
.end
