Sylmix wake-up: gain, vb_cg and the RF node 2 us after en rises from the off state
.include circuits/sylmix.spice

.param vdd=1.2 range_hl=0
.param prf_dbm=-40
.param rf_emf={2*sqrt(2*50*1e-3*pwr(10, prf_dbm/10))}
.param iref=20u
.param lo_dbm=-9
.param lo_emf={sqrt(0.8*pwr(10,lo_dbm/10))/2}
* window start after en rises, and the RF and LO lead before it (measure.py WAKE_WINDOW)
.param t_wake=2u
.param t_lead=50n
* largest step of the wake run, and 1 to start the RF and LO with en (the comparison run)
.param wake_step=1n
.param lo_from_start=0
.csparam t_wake={t_wake}
.csparam t_lead={t_lead}
.csparam wake_step={wake_step}
.csparam lo_from_start={lo_from_start}

* The static run holds en high and starts the signals at 0. The control block then sets
* en_low and signal_delay for the bias-alone and wake runs.
.param en_low={vdd}
.param signal_delay=0

xdut vdd 0 rf lo_p lo_n iref range_hl en if_p if_n sylmix

vdd vdd 0 {vdd}
ven en_src 0 dc {vdd} pwl(0 {en_low} 1n {vdd})
ren en_src en 1k
vrange range_src 0 {range_hl*vdd}
rrange range_src range_hl 1k

* reference from a PMOS mirror on vdd, its diode on a supply of its own; L=2u for a
* current within 1.1 % of iref at the pin's 0.34 to 0.51 V
vref_supply vref 0 {vdd}
iref_set mref 0 {iref}
xmr_d mref mref vref vref sg13_lv_pmos w=10u l=2u ng=1
xmr_o iref mref vdd vdd sg13_lv_pmos w=10u l=2u ng=1

* RF and LO through 50 ohm
vrf rf_src 0 sin(0 {rf_emf} 2.44g {signal_delay})
rrf rf_src rf 50
vlop lo_p_src 0 sin(0 {lo_emf} 2.38g {signal_delay} 0 0)
vlon lo_n_src 0 sin(0 {lo_emf} 2.38g {signal_delay} 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

rif if_p if_n 2k
cif if_p if_n 0.5p

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vb_cg_static = v(xdut.vb_cg)
let rfn_static = v(xdut.rfn)
let iref_pin_v = v(iref)
print vb_cg_static rfn_static iref_pin_v

* static gain, as conv
save v(if_p) v(if_n)
tran 5p 75n 0 10p
linearize
wrdata wake_static.dat v(if_p) v(if_n)

* vb_cg from the off state, no signals
alterparam en_low=0
alterparam signal_delay=1
reset
save v(xdut.vb_cg)
tran 1n 8u
let cg_error = v(xdut.vb_cg) - op1.vb_cg_static
linearize cg_error
wrdata wake_bias.dat cg_error

* The wake run. Before the signals start nothing needs a short step, so the step is left to
* the truncation error throughout, at trtol=1: over a 100 ns conv at slow_hot in HL that gave
* the gain within 0.001 dB of the 10 ps step, where the default trtol of 7 gave 0.055 dB more.
* A reset drops options set before it, so the option follows the reset.
let delay = (1 - lo_from_start)*(t_wake - t_lead)
let stop = t_wake + 50n
alterparam signal_delay = $&delay
reset
option trtol=1
save v(if_p) v(if_n) v(xdut.vb_cg) v(xdut.rfn)
tran 5p $&stop $&delay $&wake_step
let cg_error = v(xdut.vb_cg) - op1.vb_cg_static
let rfn_error = v(xdut.rfn) - op1.rfn_static
linearize v(if_p) v(if_n) cg_error rfn_error
wrdata wake.dat v(if_p) v(if_n) cg_error rfn_error
.endc
.end
