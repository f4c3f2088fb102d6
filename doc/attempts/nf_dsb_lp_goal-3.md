# nf_dsb_lp_goal, attempt 3: the LO bias resistors four times larger

The LO bias resistors add noise at the switch gates while both switches conduct. On top of the
eight-finger bleeds of attempt 1 we raised xr_lop and xr_lon from 10 to 40 kohm (rppd 0.5u x 76u
in the schematic) on a worktree of commit 4f17785, and ran the model bench in LP at typical with
the core and the bias extracted (`signoff sim signoff/sylmix.toml model --corner typical --at
range_hl=0 --samples 0`).

| | 10 kohm | 40 kohm |
|---|---|---|
| DSB NF, typical | 11.75 dB | 11.71 dB |
| LP gain from the transient, typical | 11.69 dB | 11.70 dB |

The LO network at the gates makes only 4 % of the output noise, so the figure moved by 0.03 dB,
and the resistors stayed at 10 kohm.

## Where the rest of the gap lies

In the model's split of the run before these attempts (12.02 dB at typical), the RF side
(M1, M2 and their network, at the first, third and fifth LO harmonics) makes 44.3 % of the output
noise, the bleeds 21.7 %, the loads 10.5 %, the switches 7.9 %, the source 6.3 %, the followers
5.2 % and the LO bias network 4.0 %. With the bleeds' noise left out altogether the estimate is
10.94 dB, so no change to the bleeds alone can bring it to 11 dB or below with margin. The rest
must come from the RF side.
