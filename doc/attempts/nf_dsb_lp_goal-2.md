# nf_dsb_lp_goal, attempt 2: a smaller share of the current in the bleeds

With the loads held at vdd/5 below vdd, the bleeds carry what the switches draw beyond
0.2 vdd / RL. A shorter RL takes more of the current itself and leaves less to the bleeds, whose
noise per ampere is larger than the load's. We shortened every rsil load (RL and RL2) from 131
to 115 um, 12 % less resistance, with sixteen bleed fingers, in the core's schematic and layout
alike on a worktree of commit 4f17785, and ran the model and conv benches in LP with the core
and the bias extracted (`signoff sim signoff/sylmix.toml model --corner typical --at range_hl=0
--samples 0`, and conv at typical and fast_cold).

| | RL 131 um | RL 115 um |
|---|---|---|
| DSB NF, typical | 12.02 dB | 11.81 dB |
| LP gain, typical | 11.75 dB | 10.96 dB |
| LP gain, fast_cold | 10.93 dB | 10.01 dB |

The 131 um gains are the model's own transient at typical and the CI run of commit c950784 at
fast_cold. The figure came down by 0.21 dB for 0.78 dB of gain. A receiver pays for the lost gain in the
next stage's noise, so the loads were left at 131 um.
