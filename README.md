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

## Results at typical

Schematic netlists with estimated wire loads, tt, 1.2 V, 27 C, -40 dBm RF, made by
`make` (one `signoff sim` run per bench at the typical corner; the Run column
names it).

| Figure | LP | HL | Unit | Limit | Run |
|---|---|---|---|---|---|
| Conversion gain, -40 dBm RF | 10.53 | 5.45 | dB | at least 8 (LP) | sim conv, typical |
| Supply power with bias and buffer | 1.36 | 2.19 | mW | at most 1.5 (LP), 4 (HL) | sim conv, typical |
| S11, worst of 2.40, 2.44, 2.48 GHz | -10.33 | -12.54 | dB | at most -8 | sim s11, typical |
| Gain change at -26 dBm RF | - | -0.03 | dB | within 1 (HL) | sim compress, typical |
| M1 current, HL over LP | 1.96 | (both) |  | 1.8 to 2.2 (project row) | sim ranges, typical |
| IF common mode, HL less LP | -9.41 | (both) | mV | within 50 (project row) | sim ranges, typical |

Every transistor row also holds at the four other corners and in the 30
mismatch samples at 1.08 V slow (doc/design.rst, "Results across corners"). The
model, the core layout and the planned faults are not built yet, and
signoff/pending lists them with every unmet row.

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

    make          # the typical benches, then the results table above
    make test     # CI: unit tests, then `signoff run signoff/sylmix.toml` and the pending list

`make test` installs the Python packages in requirements.txt and builds the gm/ID
tables from the kit before it tests. `.ci/run` calls it.

## Required tools

- signoff, the project's sign-off command. Only a last line of `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means that everything that failed is on
  signoff/pending.
- ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk).
- Python 3.11 with the packages in requirements.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top cell sylmix |
| benches/ | ngspice decks conv, compress, s11, ranges, and measure.py, which turns their waveforms into figures |
| signoff/ | sylmix.toml, the locked sylmix.limits.toml, and pending |
| tools/ | gm/ID sweep, operating point table, results table, finger-unfolded timing |
| tests/ | unit tests (cases/) and planted faults (faults/) |
| doc/ | design notes, review table, gm/ID plot, operating point tables |
