Sylmix power-down: supply and reference pin current with en low
.include circuits/sylmix.spice

.param vdd=1.2 range_hl=0
.param iref=20u

xdut vdd 0 rf lo_p lo_n iref range_hl en if_p if_n sylmix

vdd vdd 0 {vdd}
ven en_src 0 0
ren en_src en 1k
vrange range_src 0 {range_hl*vdd}
rrange range_src range_hl 1k

* reference from a PMOS mirror on vdd, its diode on a supply of its own; L=2u for a
* current within 1.1 % of iref at the pin's 0.34 to 0.51 V
* With en low its output leaves saturation and the pin rises to vdd, as on a chip.
vref_supply vref 0 {vdd}
iref_set mref 0 {iref}
xmr_d mref mref vref vref sg13_lv_pmos w=10u l=2u ng=1
xmr_o iref_out mref vdd vdd sg13_lv_pmos w=10u l=2u ng=1
vpin iref_out iref 0

* one rhigh unit on a supply of its own reads a unit's resistance at the run's corner, so that
* the strings' currents come from their taps, which the extracted amplifier keeps by name
vunit_supply unit_top 0 {vdd}
xrunit unit_top unit 0 rhigh w=0.5u l=18u
vunit unit 0 0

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
* the mirror's output is on vdd, so the supply current holds the pin current too
let off_current_ua = -i(vdd)*1e6
let iref_pin_ua = i(vpin)*1e6
let unit_ohm = v(unit_top)/i(vunit)
let sense_string_ua = (v(xdut.xcmfb.cm) - v(xdut.xcmfb.foot_s))/(3*unit_ohm)*1e6
let reference_string_ua = (v(xdut.xcmfb.ref) - v(xdut.xcmfb.foot_r))/(3*unit_ohm)*1e6
let if_off_v = (v(if_p)+v(if_n))/2
let load_off_v = (v(xdut.out_p)+v(xdut.out_n))/2
let iref_pin_v = v(iref)
let vb_ref_v = v(xdut.vb_ref)
let vb_cg_v = v(xdut.vb_cg)
print off_current_ua iref_pin_ua sense_string_ua reference_string_ua if_off_v load_off_v iref_pin_v vb_ref_v vb_cg_v
.endc
.end
