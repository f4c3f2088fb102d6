* sylmix: 2.4 GHz single-balanced mixer, top level

.include sylmix_core.spice
.include sylmix_bias.spice
.include sylmix_coupling.spice
.include sylmix_cmfb.spice
.include sylmix_bleed.spice

.subckt sylmix vdd vss rf lo_p lo_n iref range_hl en if_p if_n
xcore vdd vss rfn lo_gp lo_gn vb_cg vb_lo vb_sink rrf vb_ref range_b out_p out_n if_p if_n sylmix_core
xbias vdd vss iref en range_hl range_b vb_ref vb_cg vb_lo vb_sink rrf sylmix_bias
xcpl vss rf rfn lo_p lo_n lo_gp lo_gn vb_lo vb_cg vb_sink out_p out_n sylmix_coupling
xcmfb vdd vss out_p out_n vb_ref en vb_bleed sylmix_cmfb
xbleed vdd out_p out_n vb_bleed vss sylmix_bleed

* leads between the cells, estimated until the macro is drawn; the rf lead runs about 50 um
* from the pad to C_rf's bottom plates, whose own load is in the drawn coupling
xw_rf rf vss cparasitic c=10f
xw_bleed_p out_p vss cparasitic c=15f
xw_bleed_n out_n vss cparasitic c=15f
xw_bleed vb_bleed vss cparasitic c=10f
.ends sylmix
