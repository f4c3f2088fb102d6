Sylmix range pin and headroom: both ranges side by side, LO at rest and steered
.include circuits/sylmix.spice

* Two copies of the mixer, one per range, each with its own sources and loads,
* so that a single operating point compares the ranges at the run's corner.
.param vdd=1.2
* available LO power at the top of its range, differential, from two 50 ohm sources
.param lo_dbm=-6
* Keep the braces free of spaces, because signoff's check that an --at lo_dbm reaches
* the deck reads a value only up to its first space.
.param lo_emf={sqrt(0.8*pwr(10,lo_dbm/10))/2}

xlp vdd 0 rf_lp lo_p_lp lo_n_lp iref_lp rng_lp vdd if_p_lp if_n_lp sylmix
xhl vdd 0 rf_hl lo_p_hl lo_n_hl iref_hl rng_hl vdd if_p_hl if_n_hl sylmix

vdd vdd 0 {vdd}
iref_lp vdd iref_lp 20u
iref_hl vdd iref_hl 20u
rrange_lp rng_lp 0 1k
rrange_hl vdd rng_hl 1k

rrf_lp rf_lp 0 50
rrf_hl rf_hl 0 50

* LO in antiphase, for the .ac at 2.38 GHz only
vlop_lp lop_src_lp 0 dc 0 ac {lo_emf}
vlon_lp lon_src_lp 0 dc 0 ac {lo_emf} 180
vlop_hl lop_src_hl 0 dc 0 ac {lo_emf}
vlon_hl lon_src_hl 0 dc 0 ac {lo_emf} 180
rlop_lp lop_src_lp lo_p_lp 50
rlon_lp lon_src_lp lo_n_lp 50
rlop_hl lop_src_hl lo_p_hl 50
rlon_hl lon_src_hl lo_n_hl 50

rif_lp if_p_lp if_n_lp 2k
rif_hl if_p_hl if_n_hl 2k

* Observers: the core's own blocks, held by sources at the mixer's node voltages.
* The drawn core's devices are renumbered in its extracted netlist, so its currents
* and saturation voltages are read from these copies instead. Under mismatch the observers
* draw apart from the mixer, so the figures are the observers' devices at the mixer's voltages.
.subckt observer vdd rfn com vb_cg vb_sink lo_gp lo_gn out_p out_n if_p if_n vb_buf
xcg 0 rfn com vb_cg vb_sink sylmix_cg
xsw out_p out_n lo_gp lo_gn com 0 sylmix_switch
xbuf vdd out_p out_n if_p if_n vb_buf 0 sylmix_buffer
.ends observer

xobs_lp vdd o_rfn_lp o_com_lp o_cg_lp o_sink_lp o_gp_lp o_gn_lp o_outp_lp o_outn_lp o_ifp_lp o_ifn_lp o_buf_lp observer
vo_rfn_lp o_rfn_lp 0 0
vo_com_lp o_com_lp 0 0
vo_cg_lp o_cg_lp 0 0
vo_sink_lp o_sink_lp 0 0
vo_gp_lp o_gp_lp 0 0
vo_gn_lp o_gn_lp 0 0
vo_outp_lp o_outp_lp 0 0
vo_outn_lp o_outn_lp 0 0
vo_ifp_lp o_ifp_lp 0 0
vo_ifn_lp o_ifn_lp 0 0
vo_buf_lp o_buf_lp 0 0
vo_lo_lp o_lo_lp 0 0

xobs_hl vdd o_rfn_hl o_com_hl o_cg_hl o_sink_hl o_gp_hl o_gn_hl o_outp_hl o_outn_hl o_ifp_hl o_ifn_hl o_buf_hl observer
vo_rfn_hl o_rfn_hl 0 0
vo_com_hl o_com_hl 0 0
vo_cg_hl o_cg_hl 0 0
vo_sink_hl o_sink_hl 0 0
vo_gp_hl o_gp_hl 0 0
vo_gn_hl o_gn_hl 0 0
vo_outp_hl o_outp_hl 0 0
vo_outn_hl o_outn_hl 0 0
vo_ifp_hl o_ifp_hl 0 0
vo_ifn_hl o_ifn_hl 0 0
vo_buf_hl o_buf_hl 0 0
vo_lo_hl o_lo_hl 0 0

* Steered observers, one per range and polarity, at the peak of the LO.
* The loads hold their balanced voltage at 2.38 GHz, so the drains stay at the mixer's
* values. The RF and common nodes are free, and the on switch carries all of M1's current.
.subckt steered rfn com vb_cg vb_sink lo_gp lo_gn out_p out_n
xcg 0 rfn com vb_cg vb_sink sylmix_cg
xsw out_p out_n lo_gp lo_gn com 0 sylmix_switch
.ends steered

* gates at vb_lo plus and minus the swing
vs_up_lp s_hi_lp o_lo_lp 0
vs_dn_lp o_lo_lp s_lo_lp 0
vs_up_hl s_hi_hl o_lo_hl 0
vs_dn_hl o_lo_hl s_lo_hl 0

xstp_lp st_rfn_p_lp st_com_p_lp o_cg_lp o_sink_lp s_hi_lp s_lo_lp o_outp_lp o_outn_lp steered
xstn_lp st_rfn_n_lp st_com_n_lp o_cg_lp o_sink_lp s_lo_lp s_hi_lp o_outp_lp o_outn_lp steered
xstp_hl st_rfn_p_hl st_com_p_hl o_cg_hl o_sink_hl s_hi_hl s_lo_hl o_outp_hl o_outn_hl steered
xstn_hl st_rfn_n_hl st_com_n_hl o_cg_hl o_sink_hl s_lo_hl s_hi_hl o_outp_hl o_outn_hl steered

.option method=gear reltol=1e-4
.control
set num_threads=1
op

* mixer nodes
let load_cm_lp_v = (v(xlp.out_p)+v(xlp.out_n))/2
let load_cm_hl_v = (v(xhl.out_p)+v(xhl.out_n))/2
let if_cm_lp_v = (v(if_p_lp)+v(if_n_lp))/2
let if_cm_hl_v = (v(if_p_hl)+v(if_n_hl))/2
let if_cm_diff_mv = 1e3*(if_cm_hl_v - if_cm_lp_v)
let rfn_lp_v = v(xlp.rfn)
let rfn_hl_v = v(xhl.rfn)
let com_lp_v = v(xlp.xcore.com)
let com_hl_v = v(xhl.xcore.com)
print load_cm_lp_v load_cm_hl_v if_cm_lp_v if_cm_hl_v if_cm_diff_mv rfn_lp_v rfn_hl_v com_lp_v com_hl_v

* observers to the same voltages
let node_rfn_lp = v(xlp.rfn)
alter vo_rfn_lp dc = $&node_rfn_lp
let node_com_lp = v(xlp.xcore.com)
alter vo_com_lp dc = $&node_com_lp
let node_cg_lp = v(xlp.vb_cg)
alter vo_cg_lp dc = $&node_cg_lp
let node_sink_lp = v(xlp.vb_sink)
alter vo_sink_lp dc = $&node_sink_lp
let node_gp_lp = v(xlp.lo_gp)
alter vo_gp_lp dc = $&node_gp_lp
let node_gn_lp = v(xlp.lo_gn)
alter vo_gn_lp dc = $&node_gn_lp
let node_outp_lp = v(xlp.out_p)
alter vo_outp_lp dc = $&node_outp_lp
let node_outn_lp = v(xlp.out_n)
alter vo_outn_lp dc = $&node_outn_lp
let node_ifp_lp = v(if_p_lp)
alter vo_ifp_lp dc = $&node_ifp_lp
let node_ifn_lp = v(if_n_lp)
alter vo_ifn_lp dc = $&node_ifn_lp
let node_buf_lp = v(xlp.vb_ref)
alter vo_buf_lp dc = $&node_buf_lp
let node_lo_lp = v(xlp.vb_lo)
alter vo_lo_lp dc = $&node_lo_lp
let node_rfn_hl = v(xhl.rfn)
alter vo_rfn_hl dc = $&node_rfn_hl
let node_com_hl = v(xhl.xcore.com)
alter vo_com_hl dc = $&node_com_hl
let node_cg_hl = v(xhl.vb_cg)
alter vo_cg_hl dc = $&node_cg_hl
let node_sink_hl = v(xhl.vb_sink)
alter vo_sink_hl dc = $&node_sink_hl
let node_gp_hl = v(xhl.lo_gp)
alter vo_gp_hl dc = $&node_gp_hl
let node_gn_hl = v(xhl.lo_gn)
alter vo_gn_hl dc = $&node_gn_hl
let node_outp_hl = v(xhl.out_p)
alter vo_outp_hl dc = $&node_outp_hl
let node_outn_hl = v(xhl.out_n)
alter vo_outn_hl dc = $&node_outn_hl
let node_ifp_hl = v(if_p_hl)
alter vo_ifp_hl dc = $&node_ifp_hl
let node_ifn_hl = v(if_n_hl)
alter vo_ifn_hl dc = $&node_ifn_hl
let node_buf_hl = v(xhl.vb_ref)
alter vo_buf_hl dc = $&node_buf_hl
let node_lo_hl = v(xhl.vb_lo)
alter vo_lo_hl dc = $&node_lo_hl

* LO gate swing, peak per side
ac lin 1 2.38g 2.38g
let lo_swing_lp_v = mag(v(xlp.lo_gp) - v(xlp.lo_gn))/2
let lo_swing_hl_v = mag(v(xhl.lo_gp) - v(xhl.lo_gn))/2
let lo_swing_lp_mv = 1e3*lo_swing_lp_v
let lo_swing_hl_mv = 1e3*lo_swing_hl_v
print lo_swing_lp_mv lo_swing_hl_mv

* LO port, differential: shunt resistance and capacitance at 2.38 GHz
let lo_port_lp = (v(lop_src_lp) - v(lo_p_lp))/50/(v(lo_p_lp) - v(lo_n_lp))
let lo_port_hl = (v(lop_src_hl) - v(lo_p_hl))/50/(v(lo_p_hl) - v(lo_n_hl))
let lo_pin_r_lp_ohm = 1/real(lo_port_lp)
let lo_pin_c_lp_ff = 1e15*imag(lo_port_lp)/(2*pi*2.38e9)
let lo_pin_r_hl_ohm = 1/real(lo_port_hl)
let lo_pin_c_hl_ff = 1e15*imag(lo_port_hl)/(2*pi*2.38e9)
print lo_pin_r_lp_ohm lo_pin_c_lp_ff lo_pin_r_hl_ohm lo_pin_c_hl_ff
alter vs_up_lp dc = $&lo_swing_lp_v
alter vs_dn_lp dc = $&lo_swing_lp_v
alter vs_up_hl dc = $&lo_swing_hl_v
alter vs_dn_hl dc = $&lo_swing_hl_v
op

* currents and VDS less VDSsat
let m1_lp_ua = @n.xobs_lp.xcg.xm1.nsg13_lv_nmos[ids]*1e6
let m1_hl_ua = @n.xobs_hl.xcg.xm1.nsg13_lv_nmos[ids]*1e6
let m1_ratio = m1_hl_ua/m1_lp_ua
print m1_lp_ua m1_hl_ua m1_ratio
let m2_lp_ua = @n.xobs_lp.xcg.xm2.nsg13_lv_nmos[ids]*1e6
let m2_hl_ua = @n.xobs_hl.xcg.xm2.nsg13_lv_nmos[ids]*1e6
print m2_lp_ua m2_hl_ua
let headroom_m1_lp_mv = 1e3*(@n.xobs_lp.xcg.xm1.nsg13_lv_nmos[vds] - @n.xobs_lp.xcg.xm1.nsg13_lv_nmos[vdss])
let headroom_m2_lp_mv = 1e3*(@n.xobs_lp.xcg.xm2.nsg13_lv_nmos[vds] - @n.xobs_lp.xcg.xm2.nsg13_lv_nmos[vdss])
let headroom_m3_lp_mv = 1e3*(@n.xobs_lp.xsw.xm3.nsg13_lv_nmos[vds] - @n.xobs_lp.xsw.xm3.nsg13_lv_nmos[vdss])
let headroom_m4_lp_mv = 1e3*(@n.xobs_lp.xsw.xm4.nsg13_lv_nmos[vds] - @n.xobs_lp.xsw.xm4.nsg13_lv_nmos[vdss])
let headroom_sink_p_lp_mv = 1e3*(@n.xobs_lp.xbuf.xms_p.nsg13_lv_nmos[vds] - @n.xobs_lp.xbuf.xms_p.nsg13_lv_nmos[vdss])
let headroom_sink_n_lp_mv = 1e3*(@n.xobs_lp.xbuf.xms_n.nsg13_lv_nmos[vds] - @n.xobs_lp.xbuf.xms_n.nsg13_lv_nmos[vdss])
let headroom_m1_hl_mv = 1e3*(@n.xobs_hl.xcg.xm1.nsg13_lv_nmos[vds] - @n.xobs_hl.xcg.xm1.nsg13_lv_nmos[vdss])
let headroom_m2_hl_mv = 1e3*(@n.xobs_hl.xcg.xm2.nsg13_lv_nmos[vds] - @n.xobs_hl.xcg.xm2.nsg13_lv_nmos[vdss])
let headroom_m3_hl_mv = 1e3*(@n.xobs_hl.xsw.xm3.nsg13_lv_nmos[vds] - @n.xobs_hl.xsw.xm3.nsg13_lv_nmos[vdss])
let headroom_m4_hl_mv = 1e3*(@n.xobs_hl.xsw.xm4.nsg13_lv_nmos[vds] - @n.xobs_hl.xsw.xm4.nsg13_lv_nmos[vdss])
let headroom_sink_p_hl_mv = 1e3*(@n.xobs_hl.xbuf.xms_p.nsg13_lv_nmos[vds] - @n.xobs_hl.xbuf.xms_p.nsg13_lv_nmos[vdss])
let headroom_sink_n_hl_mv = 1e3*(@n.xobs_hl.xbuf.xms_n.nsg13_lv_nmos[vds] - @n.xobs_hl.xbuf.xms_n.nsg13_lv_nmos[vdss])
print headroom_m1_lp_mv headroom_m2_lp_mv headroom_m3_lp_mv headroom_m4_lp_mv headroom_sink_p_lp_mv headroom_sink_n_lp_mv
print headroom_m1_hl_mv headroom_m2_hl_mv headroom_m3_hl_mv headroom_m4_hl_mv headroom_sink_p_hl_mv headroom_sink_n_hl_mv

* smallest balanced figure
let balanced_mv = vector(12)
let balanced_mv[0] = headroom_m1_lp_mv
let balanced_mv[1] = headroom_m2_lp_mv
let balanced_mv[2] = headroom_m3_lp_mv
let balanced_mv[3] = headroom_m4_lp_mv
let balanced_mv[4] = headroom_sink_p_lp_mv
let balanced_mv[5] = headroom_sink_n_lp_mv
let balanced_mv[6] = headroom_m1_hl_mv
let balanced_mv[7] = headroom_m2_hl_mv
let balanced_mv[8] = headroom_m3_hl_mv
let balanced_mv[9] = headroom_m4_hl_mv
let balanced_mv[10] = headroom_sink_p_hl_mv
let balanced_mv[11] = headroom_sink_n_hl_mv
let headroom_balanced_mv = vecmin(balanced_mv)

* steered states, M1, M2 and the on switch
let com_lp_steer_p_v = v(st_com_p_lp)
let com_lp_steer_n_v = v(st_com_n_lp)
let com_hl_steer_p_v = v(st_com_p_hl)
let com_hl_steer_n_v = v(st_com_n_hl)
print com_lp_steer_p_v com_lp_steer_n_v com_hl_steer_p_v com_hl_steer_n_v
let headroom_m1_lp_steer_p_mv = 1e3*(@n.xstp_lp.xcg.xm1.nsg13_lv_nmos[vds] - @n.xstp_lp.xcg.xm1.nsg13_lv_nmos[vdss])
let headroom_m2_lp_steer_p_mv = 1e3*(@n.xstp_lp.xcg.xm2.nsg13_lv_nmos[vds] - @n.xstp_lp.xcg.xm2.nsg13_lv_nmos[vdss])
let headroom_m3_lp_steer_p_mv = 1e3*(@n.xstp_lp.xsw.xm3.nsg13_lv_nmos[vds] - @n.xstp_lp.xsw.xm3.nsg13_lv_nmos[vdss])
let headroom_m1_lp_steer_n_mv = 1e3*(@n.xstn_lp.xcg.xm1.nsg13_lv_nmos[vds] - @n.xstn_lp.xcg.xm1.nsg13_lv_nmos[vdss])
let headroom_m2_lp_steer_n_mv = 1e3*(@n.xstn_lp.xcg.xm2.nsg13_lv_nmos[vds] - @n.xstn_lp.xcg.xm2.nsg13_lv_nmos[vdss])
let headroom_m4_lp_steer_n_mv = 1e3*(@n.xstn_lp.xsw.xm4.nsg13_lv_nmos[vds] - @n.xstn_lp.xsw.xm4.nsg13_lv_nmos[vdss])
let headroom_m1_hl_steer_p_mv = 1e3*(@n.xstp_hl.xcg.xm1.nsg13_lv_nmos[vds] - @n.xstp_hl.xcg.xm1.nsg13_lv_nmos[vdss])
let headroom_m2_hl_steer_p_mv = 1e3*(@n.xstp_hl.xcg.xm2.nsg13_lv_nmos[vds] - @n.xstp_hl.xcg.xm2.nsg13_lv_nmos[vdss])
let headroom_m3_hl_steer_p_mv = 1e3*(@n.xstp_hl.xsw.xm3.nsg13_lv_nmos[vds] - @n.xstp_hl.xsw.xm3.nsg13_lv_nmos[vdss])
let headroom_m1_hl_steer_n_mv = 1e3*(@n.xstn_hl.xcg.xm1.nsg13_lv_nmos[vds] - @n.xstn_hl.xcg.xm1.nsg13_lv_nmos[vdss])
let headroom_m2_hl_steer_n_mv = 1e3*(@n.xstn_hl.xcg.xm2.nsg13_lv_nmos[vds] - @n.xstn_hl.xcg.xm2.nsg13_lv_nmos[vdss])
let headroom_m4_hl_steer_n_mv = 1e3*(@n.xstn_hl.xsw.xm4.nsg13_lv_nmos[vds] - @n.xstn_hl.xsw.xm4.nsg13_lv_nmos[vdss])
print headroom_m1_lp_steer_p_mv headroom_m2_lp_steer_p_mv headroom_m3_lp_steer_p_mv headroom_m1_lp_steer_n_mv headroom_m2_lp_steer_n_mv headroom_m4_lp_steer_n_mv
print headroom_m1_hl_steer_p_mv headroom_m2_hl_steer_p_mv headroom_m3_hl_steer_p_mv headroom_m1_hl_steer_n_mv headroom_m2_hl_steer_n_mv headroom_m4_hl_steer_n_mv
let steered_mv = vector(12)
let steered_mv[0] = headroom_m1_lp_steer_p_mv
let steered_mv[1] = headroom_m2_lp_steer_p_mv
let steered_mv[2] = headroom_m3_lp_steer_p_mv
let steered_mv[3] = headroom_m1_lp_steer_n_mv
let steered_mv[4] = headroom_m2_lp_steer_n_mv
let steered_mv[5] = headroom_m4_lp_steer_n_mv
let steered_mv[6] = headroom_m1_hl_steer_p_mv
let steered_mv[7] = headroom_m2_hl_steer_p_mv
let steered_mv[8] = headroom_m3_hl_steer_p_mv
let steered_mv[9] = headroom_m1_hl_steer_n_mv
let steered_mv[10] = headroom_m2_hl_steer_n_mv
let steered_mv[11] = headroom_m4_hl_steer_n_mv
let headroom_steered_mv = vecmin(steered_mv)

* smallest of both
let both_mv = vector(2)
let both_mv[0] = headroom_balanced_mv
let both_mv[1] = headroom_steered_mv
let headroom_min_mv = vecmin(both_mv)
print headroom_balanced_mv headroom_steered_mv headroom_min_mv
.endc
.end
