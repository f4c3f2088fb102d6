Sylmix output common-mode loop: loop gain and phase margin, loop broken in a copy of the top cell
.include circuits/sylmix.spice

.param vdd=1.2 range_hl=0

* The top cell's wiring, with the amplifier's output (vb_amp) parted from the bleeds' gates
* (vb_gate). A second bleed pair on the amplifier side keeps its load, with its drains held at
* the loop's target. The inductor closes the loop at DC and the capacitor injects above 1 kHz.
xcore vdd 0 rfn lo_gp lo_gn vb_cg vb_lo vb_sink rrf vb_ref range_b out_p out_n if_p if_n sylmix_core
xbias vdd 0 iref vdd range_hl range_b vb_ref vb_cg vb_lo vb_sink rrf sylmix_bias
xcpl 0 rf rfn lo_p lo_n lo_gp lo_gn vb_lo vb_cg vb_sink out_p out_n sylmix_coupling
xcmfb vdd 0 out_p out_n vb_ref vdd vb_amp sylmix_cmfb
xbleed vdd out_p out_n vb_gate 0 sylmix_bleed
xbleed_load vdd hold hold vb_amp 0 sylmix_bleed
* leads between the cells, as in the top cell
xw_rf rf 0 cparasitic c=10f
xw_bleed_p out_p 0 cparasitic c=15f
xw_bleed_n out_n 0 cparasitic c=15f
xw_bleed vb_amp 0 cparasitic c=10f
vhold hold 0 {0.8*vdd}
lbreak vb_amp vb_gate 1e6
cbreak vb_gate inject 1
vinject inject 0 dc 0 ac 1

* bench sources and loads, as in conv
vdd vdd 0 {vdd}
iref vdd iref 20u
vrange range_src 0 {range_hl*vdd}
rrange range_src range_hl 1k
rrf rf 0 50
rlop lo_p 0 50
rlon lo_n 0 50
rif if_p if_n 2k
cif if_p if_n 0.5p

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let out_cm_v = (v(out_p)+v(out_n))/2
let vb_bleed_v = v(vb_amp)
print out_cm_v vb_bleed_v

ac dec 40 1k 10g
let loop = -v(vb_amp)/v(vb_gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_gain_db find loop_db at=10k
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let unity_mhz = unity_hz/1e6
let phase_margin_deg = 180 + unity_deg
print loop_gain_db unity_mhz phase_margin_deg
.endc
.end
