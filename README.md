# Sylmix

Sylmix is a 2.4 GHz single-balanced down-conversion mixer IP for IHP SG13G2 at
1.2 V. A common-gate transconductor in moderate inversion takes the RF at its
source, and its 1/gm is the 50 ohm match. A switching pair in weak inversion,
driven by a -9 dBm LO, commutates the RF current into rsil loads, and NMOS source
followers drive the 60 MHz IF. A range pin selects the low-power range (LP) or
the high-linearity range (HL), which doubles the transconductor current and puts
a second rsil across each load so that the output common mode holds. There is no
inductor and no tail source.

```
            vdd ──┬─────────────────────┬────────────────────┐
            RL ‖ RL2 (HL)         RL ‖ RL2 (HL)              │
                  │ out_n               │ out_p          followers, NMOS sinks
  lo_p ─C─┬─ M3 ──┘          M4 ────────┘                ──> if_p, if_n
  lo_n ─C─│───────────────────┘ (gate)
          rppd to vb_lo    │ common node
                         M1   gate at vb_cg (bypassed)
    rf ───C_rf───────────┤ RF node
                         M2   gate at vb_sink
                         vss
  iref, range_hl ──> bias: vb_cg, vb_lo, vb_sink (x1 LP, x2 HL), range switch drive
```

## Results

From `signoff run signoff/sylmix.toml -j 8` on 2026-12-24 (the run of "Results
across corners" in doc/design.rst): the extracted sylmix_core with the bias and
coupling schematics, every corner, 30 mismatch samples at slow_cold and
slow_hot, -40 dBm RF. Typical is tt, 1.2 V, 27 C.

| Row | Typical LP | Typical HL | Worst | Where | Limit | Netlist |
|---|---|---|---|---|---|---|
| gain_lp, conversion gain (dB) | 11.34 | - | 10.20 | slow_hot | at least 8 | extracted core |
| function, conversion gain (dB) | 11.34 | 7.26 | 5.18 | fast_cold, HL | at least 0 | extracted core |
| s11, worst of 2.40, 2.44, 2.48 GHz (dB) | -10.77 | -13.89 | -9.85 | slow_hot, LP | at most -8 | extracted core |
| compression_hl, gain change at -26 dBm (dB) | - | -0.05 | -0.23 | slow_hot | within 1 | extracted core |
| power_lp, power_hl (mW) | 1.363 | 2.203 | - | typical only | at most 1.5 (LP), 4 (HL) | extracted core |
| mismatch_gain_lp (dB) | - | - | 8.08 | slow_hot, sample 3 | at least 7 | extracted core |
| mismatch_offset_lp (mV) | - | - | 2.80 | slow_cold, sample 8 | within 40 | extracted core |
| range_current_ratio, M1 current HL over LP (project) | 1.971 | (both) | 1.959 | fast_hot | 1.8 to 2.2 | extracted core |
| range_if_cm, IF common mode HL less LP (mV, project) | -10.3 | (both) | -13.6 | slow_hot | within 50 | extracted core |
| headroom, least VDS less VDSsat (mV, project) | 50.3 | (both) | 32.8 | fast_hot | at least 0 | extracted core |
| headroom_fast_hot_low_supply (mV, project) | - | - | 14.4 | fast_hot at 1.08 V | at least 0 | extracted core |

The drawn core passes DRC, LVS and extraction (`signoff run
signoff/sylmix_core.toml`: 4887 um2, 344 fF of wiring). The crossings of the
operating ranges, the bias step response and the layout margins are in
doc/design.rst. The model, the datasheet and the follower-sink fault are not
built yet, and signoff/pending lists them with the model's rows.

![sylmix_core as drawn](doc/layout.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply |
| rf | input | 0 V DC, AC coupled inside | 50 ohm source, 2.40 to 2.48 GHz |
| lo_p, lo_n | input | 0 V DC, AC coupled inside | differential LO, 2.38 GHz, -9 dBm |
| iref | input | about 0.4 V | 20 uA from vdd into a diode-connected NMOS |
| range_hl | input | CMOS, vdd or vss | 0 = LP, 1 = HL, static |
| if_p, if_n | output | about 0.5 V common mode | 60 MHz into 2 kohm and 0.5 pF differential |

## Commands

    make          # the layout, the typical benches, then a results table from them
    make test     # CI: unit tests, the layout, `signoff run` on each configuration in signoff/, and the pending list

`make test` installs the Python packages in requirements.txt and builds the gm/ID
tables from the kit and the core's GDS before it tests. `.ci/run` calls it.
Outside CI: `make layout` writes build/gds/sylmix_core.gds, `make views` draws
doc/layout.png from it, `make margins` prints its LU.b and wide-metal figures,
`make crossings` runs every bench at the four crossings and writes
doc/crossings.rst, and `make bias_step` runs the range-pin step.
`make datasheet` runs the datasheet's sweeps of both ranges at the typical corner on
the extracted core (gain against RF power from -50 to -10 dBm and against LO power
from -15 to -3 dBm, S11 from 2.30 to 2.60 GHz), draws doc/gain_vs_rf_power.png,
doc/gain_vs_lo_power.png and doc/s11_vs_frequency.png, and prints the figures with
each range's P1dB; a failed run fails it. `make two_tone` runs two tones at 2.44 and
2.46 GHz, -30 and -25 dBm each, through both ranges at typical and prints IIP3 and IM3.
Both write build/datasheet/results.csv. `make model_check` runs the model at typical,
slow_cold and slow_hot, the 30-sample mismatch run and the hand noise estimate, and
compares them with those sweeps (doc/model.rst); run it after the other two.

## Required tools

- signoff, the project's sign-off command. Only a last line of `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means that everything that failed is on
  signoff/pending.
- ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk).
- KLayout, Magic and Netgen, which signoff runs for DRC, extraction and LVS.
- Python 3.11 with the packages in requirements.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top cell sylmix |
| model/ | the model of gain, IIP3, P1dB, offset spread and noise (sylmix_model.py) |
| benches/ | ngspice decks conv, compress, s11, ranges and bias_step, and measure.py, which turns their waveforms into figures; model.py, the model bench's block runs; the datasheet's decks s11_sweep and two_tone, and datasheet_measure.py |
| signoff/ | sylmix.toml, the locked sylmix.limits.toml, sylmix_core.toml (the drawn core) and pending |
| tools/ | core layout script, layout margins and picture, gm/ID sweep, operating point table, results and crossings tables, finger-unfolded timing, datasheet sweeps (datasheet.toml, datasheet.py), plots and row tables, the model check, hand noise estimate |
| tests/ | unit tests (cases/) and planted faults (faults/) |
| doc/ | datasheet, design notes, model notes, review table, crossings table, gm/ID plot, layout picture, datasheet plots, operating point tables |
