Sylmix datasheet
================

Sylmix is a 2.4 GHz single-balanced down-conversion mixer for IHP SG13G2 at 1.2 V.
A common-gate NMOS (M1) in moderate inversion takes the RF at its source, and its
1/gm is the 50 ohm match. An NMOS switching pair in weak inversion, driven by a
-9 dBm LO through on-chip coupling capacitors, commutates M1's current into rsil
loads, and NMOS source followers drive the IF. There is no inductor and no tail
source. A range pin selects the low-power range (LP) or the high-linearity range
(HL). HL doubles M1's current and switches a second rsil across each load, so the
gain drops by about 3.5 dB. A common-mode loop holds the loads at 0.8 vdd with
PMOS bleeds, so the gain holds over the reference current's and the LO's ranges
and over mismatch.

The core (M1, its sink M2, the switching pair, the loads, the followers and the
bias replicas at the ends of their rows) is drawn and occupies 5165 um2. The bias
generator (PMOS mirror, iref diode, decode and replica resistors) is drawn beside
it and occupies 4309 um2. The coupling network (25,172 um2, most of it the MIM
capacitors), the common-mode amplifier (3151 um2) and the bleeds (443 um2) are
drawn too, and every figure of the table of rows is judged with every cell
extracted. The cells are not yet assembled into one macro, so the leads between
them are estimates.

.. image:: layout.png
   :width: 500

.. image:: layout_bias.png
   :width: 500

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply
   * - rf
     - input
     - 0 V DC, AC coupled inside
     - 50 ohm source, 2.40 to 2.48 GHz
   * - lo_p, lo_n
     - input
     - 0 V DC, AC coupled inside
     - differential LO, 2.38 GHz, -9 dBm (-12 to -6 dBm) from two 50 ohm sources
   * - iref
     - input
     - 0.34 to 0.51 V by corner, 0.41 V at typical
     - 20 uA (18 to 22 uA) from vdd into a diode-connected NMOS through a series
       switch; rises to the source's compliance with en low
   * - range_hl
     - input
     - CMOS, vdd or vss
     - 0 selects LP, 1 selects HL; static
   * - en
     - input
     - CMOS, vdd or vss
     - 1 turns the IP on, 0 turns it off (see "Power-down")
   * - if_p, if_n
     - output
     - 0.45 to 0.80 V common mode, by corner (row if_common_mode); 0.97 to
       1.21 V, undriven, with en low
     - 60 MHz into 2 kohm and 0.5 pF differential

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - RF
     - 2.44 GHz (2.40 to 2.48 GHz for S11), from 50 ohm
   * - LO
     - 2.38 GHz, -9 dBm differential, from two 50 ohm sources; every row holds
       from -12 to -6 dBm
   * - IF
     - 60 MHz into 2 kohm and 0.5 pF differential
   * - Reference current
     - 20 uA. Every row holds from 18 to 22 uA except power_lp, which is met at
       20 uA and fails at 22 uA, and the two rows named under this table, which
       fail at 18 uA.

Every row of the table below holds over the reference current and LO ranges
given here, except power_lp, which fails at 22 uA of reference current, and
headroom_fast_hot_low_supply and cmfb_loop_gain, which fail at 18 uA at fast_hot
in HL: -10.2 mV and 19.92 dB, from the CI's ranges and cmfb_loop decks rerun with
only the reference current changed (Sylmix plan review, "Review of the drawn
cells", F2 and F3). The rows gain_lp_iref, gain_hl_iref, gain_lp_lo, gain_hl_lo
and compression_hl_iref judge the ends of those ranges at every corner, and the
headroom rows read the switches steered by a -6 dBm LO.

Conversion gain is the differential IF voltage across the 2 kohm load over the
available RF voltage (half the source's EMF), both as peak amplitudes. The
transducer power gain, the power into the 2 kohm over the power available from
the 50 ohm source, is 10 log10(2000/50) = 16.0 dB lower, because the voltage
ratio is taken across 2 kohm against a 50 ohm source. LP's 11.8 dB of
conversion gain at typical is a transducer gain of -4.2 dB.

LO port
-------

At -9 dBm each switch gate swings 140 mV peak about vb_lo at typical in LP
(135 mV in HL), from an .ac of the LO path in the ranges bench (197 and 191 mV
at -6 dBm, scaled by 3 dB). Seen differentially at 2.38 GHz the LO port is
2.47 kohm in parallel with 145 fF in LP and 1.65 kohm with 164 fF in HL,
mostly the switches' gates behind the 4 pF coupling capacitors. The
capacitors' bottom plates sit on the pins and add about 26 fF to each pin
(31.7 fF of wiring on lo_p and on lo_n in the extracted coupling). The figures
come from ``signoff sim signoff/sylmix.toml ranges --corner typical`` on commit
97fa4fd, with every cell extracted.

Every figure below is simulated in ngspice 45 with the kit's models. The corners are
typical (tt, 1.2 V, 27 C), slow_cold and slow_hot (ss, 1.08 V, -40 and 85 C, passives
at their worst-case sheet resistance) and fast_cold and fast_hot (ff, 1.32 V, -40 and
85 C, passives at their best case). Transistor figures in the table of rows use the
extracted cells; older sections name
the netlists of their own runs. Model figures come from the model (see the model
notes), whose parameters are block simulations of the same netlists at the same
corner.

Rows at every corner
--------------------

The table comes from the CI run of commit 48b41ce on 2026-12-25 (``signoff run
signoff/sylmix.toml`` on a clean clone: every corner, both ranges where the row
asks, 30 mismatch samples at slow_cold and slow_hot). It is written by
tools/datasheet_tables.py from that run's values.csv. A dash marks a corner where
the row is not judged.

.. include:: datasheet_rows.rst

Conversion gain is taken at -40 dBm RF over 25 to 75 ns of the conv transient.
Where a row has 30 mismatch samples, the cell gives the sample nearest the limit.
The noise figure is an estimate from .noise, since ngspice has no periodic noise
analysis: the switches are taken at frozen LO states and averaged over the LO
period, and noise folded from the third and fifth LO harmonics is counted.

Typical curves
--------------

The curves are for the typical corner on the extracted core. Each plot's caption
names its run.

.. image:: gain_vs_rf_power.png

The model's line is the small-signal gain with the third-order terms of the front
end and the buffer cascaded, drawn to 3 dB of compression.

.. list-table::
   :header-rows: 1

   * - Figure, typical
     - LP
     - HL
     - Source
   * - Conversion gain at -50 dBm
     - 11.80 dB
     - 8.33 dB
     - extracted core, gain sweep
   * - P1dB, input
     - -17.7 dBm
     - -14.5 dBm
     - extracted core, gain sweep
   * - P1dB, input
     - -17.6 dBm
     - -14.0 dBm
     - model
   * - IIP3, two tones of -25 dBm at 2.44 and 2.46 GHz
     - -8.4 dBm
     - -5.0 dBm
     - extracted core, two-tone transient
   * - IIP3
     - -8.3 dBm
     - -5.1 dBm
     - model
   * - IF offset, one sigma
     - 1.12 mV
     - 1.07 mV
     - model
   * - DSB noise figure (estimate)
     - 12.0 dB
     - 12.5 dB
     - model
   * - S11, worst from 2.40 to 2.48 GHz, LO running
     - -10.79 dB
     - -14.07 dB
     - extracted core, S11 sweep

The gain sweep, the S11 sweep and the LO sweep were made by ``make datasheet`` on
2026-12-25 at 11:10 UTC (``signoff sim tools/datasheet.toml`` with the conv_power and
s11_sweep benches, typical corner, the run folders under build/datasheet), and the
two-tone figures by ``make two_tone`` the same day. The model's figures at typical
come from the model runs of ``make model_check`` on 2026-12-25 at 11:16 UTC.

.. image:: gain_vs_lo_power.png

From -9 to -3 dBm of LO the gain is within 0.4 dB (LP) and 0.5 dB (HL) of its
peak. Below -9 dBm the switches no longer steer fully: at -11 dBm LP has lost
0.5 dB and HL 0.8 dB against their gain at -9 dBm, and at -15 dBm, below the
LO range that the rows hold, 2.7 dB and 4.1 dB.

.. image:: s11_vs_frequency.png

The match is set by M1's gm and is flat across the band. With the LO running, the
switches' common node moves at twice the LO, which costs about 0.5 dB of return
loss in LP against the .ac figure at rest.

Power-down
----------

With en low the iref pin is cut inside the IP, every bias leg, the common-mode
loop and the follower sinks stop, and the IF outputs are left undriven at the
followers' leakage level. The off current is the supply current with the current
into the iref pin, fed from a PMOS mirror output on vdd (``make off_state`` on
commit 48b41ce, every cell extracted). It is at most 1 uA at
typical (row off_current).

.. list-table::
   :header-rows: 1

   * - Corner
     - Off current, LP
     - Off current, HL
     - IF outputs with en low
   * - typical
     - 0.045 uA
     - 0.046 uA
     - 1.09 V
   * - slow_cold
     - 0.4 nA
     - 0.6 nA
     - 0.97 V
   * - slow_hot
     - 0.127 uA
     - 0.128 uA
     - 0.98 V
   * - fast_cold
     - 0.013 uA
     - 0.017 uA
     - 1.21 V
   * - fast_hot
     - 1.59 uA
     - 1.62 uA
     - 1.21 V

The IP needs no start-up sequence: en may rise with the supply up and the LO
running, as in the runs of ``make wake_reference`` whose LO starts with en. Its
wake time is the time from en's rising edge for vb_cg, which sets the
transconductor's bias, to come within 5 mV of its static value from a long off
time. The gain settles sooner: 2 us after en rises it is within 0.5 dB of its
static value at slow_cold and slow_hot in both ranges (rows wake_gain_lp and
wake_gain_hl), and within 0.20 dB in the runs below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake time
     - Gain 2 us after en rises, less the static gain, LP / HL
   * - typical
     - 3.16 us
     - +0.10 dB / -0.01 dB
   * - slow_cold
     - 3.36 us
     - +0.10 dB / +0.03 dB
   * - slow_hot
     - 3.72 us
     - +0.19 dB / +0.09 dB
   * - fast_cold
     - 2.46 us
     - +0.05 dB / -0.01 dB
   * - fast_hot
     - 2.62 us
     - +0.07 dB / +0.06 dB

The figures come from ``signoff sim signoff/sylmix.toml wake --at range_hl=0,1`` at
each corner on commit 48b41ce, with every cell extracted. The wake time
is the same in both ranges, because the range pin does not touch the vb_cg leg.

Supply power
------------

At 1.2 V and typical, LP draws 1.394 mW and HL 2.235 mW, with the bias, the
buffer, the common-mode loop and the 20 uA into the iref pin included (the CI run
above). The power scales with the reference current, and at 22 uA LP exceeds the
specification's 1.5 mW: conv gives 1.520 mW at typical, LP, 22 uA in the CI run
of commit 795275f on 2026-12-26, the run of the row gain_lp_iref.
