Sylmix coupling alone: series capacitance of each coupling capacitor and the LO bias resistance
.include circuits/sylmix_coupling.spice

* one copy a driven port, every other port on ground
xrf 0 rf rf_out 0 0 0 0 0 0 0 0 0 sylmix_coupling
xlop 0 0 0 lop 0 lop_gate 0 lop_bias 0 0 0 0 sylmix_coupling
xlon 0 0 0 0 lon 0 lon_gate lon_bias 0 0 0 0 sylmix_coupling

vrf rf 0 dc 0 ac 1
vrf_out rf_out 0 0
vlop lop 0 dc 0 ac 1
vlop_gate lop_gate 0 0
vlon lon 0 dc 0 ac 1
vlon_gate lon_gate 0 0
* 0.1 V across each LO bias string
vlop_bias lop_bias 0 dc 0.1
vlon_bias lon_bias 0 dc 0.1

.control
set num_threads=1
op
let lo_bias_p_kohm = 0.1/i(vlop_gate)/1e3
let lo_bias_n_kohm = 0.1/i(vlon_gate)/1e3
echo lo_bias_p_kohm = $&lo_bias_p_kohm
echo lo_bias_n_kohm = $&lo_bias_n_kohm
ac lin 1 2.44e9 2.44e9
let omega = 2*pi*2.44e9
let rf_series_pf = imag(i(vrf_out))/omega*1e12
let rf_shunt_ff = (imag(-i(vrf)) - imag(i(vrf_out)))/omega*1e15
let lo_p_series_pf = imag(i(vlop_gate))/omega*1e12
let lo_n_series_pf = imag(i(vlon_gate))/omega*1e12
let lo_p_shunt_ff = (imag(-i(vlop)) - imag(i(vlop_gate)))/omega*1e15
let lo_n_shunt_ff = (imag(-i(vlon)) - imag(i(vlon_gate)))/omega*1e15
echo rf_series_pf = $&rf_series_pf
echo rf_shunt_ff = $&rf_shunt_ff
echo lo_p_series_pf = $&lo_p_series_pf
echo lo_n_series_pf = $&lo_n_series_pf
echo lo_p_shunt_ff = $&lo_p_shunt_ff
echo lo_n_shunt_ff = $&lo_n_shunt_ff
.endc
.end
