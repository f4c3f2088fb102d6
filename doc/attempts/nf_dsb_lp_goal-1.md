# nf_dsb_lp_goal, attempt 1: bleeds with fewer fingers

The bleeds' channel noise goes with their gm, and at a fixed current a narrower bleed runs at a
lower gm/ID. We cut each bleed from sixteen 10u fingers to ten, eight and six (L = 0.5u) and ran
the model bench in LP with the core and the bias extracted and the other cells from their
schematics, on worktrees of commit 4f17785 (`signoff sim signoff/sylmix.toml model --corner
typical --at range_hl=0 --samples 0`, and the same at slow_hot), with the loop, conv and ranges
benches beside them at the corners named below.

| Fingers a side | DSB NF, typical | DSB NF, slow_hot | LP gain, slow_hot | HL gain, slow_hot | Least loop gain (slow_cold, fast_hot) | headroom_fast_hot_low_supply |
|---|---|---|---|---|---|---|
| 16 (before) | 12.02 dB | 13.71 dB | 11.66 dB | 8.64 dB | 24.3 dB | 11.0 mV |
| 10 | 11.83 dB | 13.49 dB | 11.53 dB | 8.34 dB | 22.5 dB | 11.0 mV |
| 8 | 11.75 dB | 13.39 dB | 11.45 dB | 8.18 dB | 21.5 dB | 11.0 mV |
| 6 | 11.63 dB | not run | 11.33 dB | 7.99 dB | 20.1 dB | not run |

A narrower bleed gives less gm for the loop as well, and at slow_hot in HL its VDS falls short of
VDSsat, where its output resistance starts to load the IF. Six fingers leave the loop gain 0.1 dB
over the row's 20 dB. Eight fingers were taken (0.27 dB off at typical), with HL compression at
slow_hot at -0.10 dB and IIP3 at -7.25 dBm, as before. The goal stays 0.75 dB away.
