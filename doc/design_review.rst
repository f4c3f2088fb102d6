Design review
=============

The plan was reviewed by hand calculation before any design work, and a second
reading of the plan added one case. Each finding below is kept with the check
that now covers it. A finding marked for a later part is built with that part.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A sink mirror at a quarter of its ratio cannot fail iip3_hl, because the
       cubic term of M1 changes sign near UT/2Rs (about 0.26 mA). IIP3 only falls
       below -17 dBm at 20 to 30 uA.
     - high
     - The quarter-ratio sink fault is aimed at s11 (Rin near 250 ohm). The fault
       that must move a model figure is a follower sink at an eighth of its
       current. Each fault's figure is worked by hand before its row is chosen.
     - The quarter-ratio sink fault (tests/faults/quarter_sink_mirror.patch, its hand
       figure in its header) fails s11 in ``signoff run``. The follower sinks at an
       eighth (tests/faults/eighth_follower_sink.patch) fail gain_lp. They cannot
       fail iip3_hl or compression_hl, because a weak-inversion follower's
       intercept stays above about -18 dBm however small its sink (worked in the
       patch's header, confirmed by the model at -10.3 dBm). Those two fault
       entries are listed misses in signoff/pending.
   * - R2
     - The time budget assumed the schematic. On the extracted core every finger
       is a transistor, so the run grows 4 to 7 times and passes 2 hours on 2 cores.
     - high
     - The core is kept to 10 transistors of wide fingers (84 fingers in all), conv
       is 200 ns with a 50 ns window, and one conv and one s11 run are timed.
     - CPU time of one extracted conv run and the wall time of the whole CI in the
       design notes (section "Simulation time").
   * - R3
     - A long-channel follower loads the load node with its gate-to-bulk
       capacitance (about 10 pF at L = 2 um), which costs 10 dB at 60 MHz.
     - high
     - Followers at L = 0.5 um, now 120 um wide for gain. The follower sinks'
       VDS less VDSsat is judged by the headroom row at every corner.
     - conv at every corner (gain_lp, function); operating point tables at
       typical and slow_hot in the design notes.
   * - R4
     - S11 did not close with 0.35 pF at the RF node, and C_rf's series reactance
       was left out.
     - medium
     - LP current 0.65 mA, RL 0.92 kohm, the RF node budgeted at 0.45 pF, C_rf of
       10 pF in series in every estimate. The RF node measures 0.36 pF (LP) and
       0.46 pF (HL) at typical.
     - s11 at every corner, both ranges; RF node capacitance in the operating
       point tables.
   * - R5
     - With the LO reaching the gates through cap_cmim, a .ac or .dc "fully
       steered" S11 silently repeats the balanced case.
     - medium
     - s11 is a 100 ns transient with the LO running and three -40 dBm tones,
       read from the Fourier terms of v(rf) and the port current over 50 to
       100 ns. The .ac figure at the operating point (s11_ac_db) is printed beside it.
     - s11 bench (s11_db, s11_ac_db).
   * - R6
     - A .dc-derived IIP3 uses the wrong low-frequency terminations and is about
       4 dB optimistic.
     - medium
     - M1's third-order term comes from a two-tone transient of sylmix_cg with
       C_rf and M2 in place, and the model's IIP3 is compared once with a
       two-tone transient of the whole mixer.
     - The model bench's two-tone block (C_rf, M2 and the switches in place, the
       LO running, the loads held) feeds iip3_hl at every corner in ``signoff
       run``. The comparison with the whole mixer's two-tone transient at typical
       is in the model notes (``make model_check``).
   * - R7
     - A plain Iref mirror holds its diode near 0.5 V while M2 sits near 0.2 V,
       so DIBL leaves M2 at about 0.76 of its ratio.
     - medium
     - vb_sink comes from the replica stack, whose replica M2 has its drain at
       the RF node's voltage. Replica fingers equal the core's.
     - the ranges bench prints M2's current in both ranges at every corner
       (m2_lp_ua, m2_hl_ua, from its observer copies); operating point tables show
       the replica M2 at the same VDS as M2.
   * - R8
     - The plan gave rsil as 11 % of process where the kit's corners give 14 %.
     - low
     - Text corrected in the plan.
     - None needed.
   * - C1
     - A dead range pin, leaving the mixer in LP at range_hl = 1, passes every
       locked row, because the HL rows have no minimum that the LP circuit misses.
     - high
     - A ranges bench solves both ranges side by side at every corner, with two
       project rows: the HL over LP current of M1 within 1.8 to 2.2, and the IF
       common mode of HL less LP within 50 mV.
     - ranges bench, rows range_current_ratio and range_if_cm.
   * - C2
     - Headroom was spent in the wrong place: at typical in HL, M2 was in triode
       (VDS 0.217 V against VDSsat 0.241 V) and M1 had 22 mV in LP, while the
       switches held 0.475 V against 0.125 V.
     - medium
     - The bias stack rose (rppd 9.6 kohm above vb_cg, 31.5 kohm under the
       replica), which moved headroom from the switches to M1 and M2, and M2 went
       to 96/0.2 um for a lower VDSsat. The aim of 50 mV is not met everywhere:
       the design notes ("Headroom") give the split.
     - project rows headroom (every corner) and headroom_fast_hot_low_supply
       (the crossing of fast transistors with 1.08 V), both from the ranges bench.
   * - C3
     - The drawn core adds capacitance at the RF, common and load nodes where
       gain_lp and s11 are decided.
     - high
     - The core was floorplanned and carried as wire loads, then drawn
       (tools/layout_core.py). Every transistor row is judged on the extracted
       core. The extraction first showed a switch dummy counted with the whole
       common node's junction, which cost 0.9 dB; the dummies are now off
       devices on vss (design notes, "Design failures").
     - signoff/sylmix_core.toml (drc, lvs, pex, the swapped-drain fault), and
       every row of signoff/sylmix.toml on the extracted core.
   * - C4
     - Each replica stack of the bias is a local feedback loop (xrm2 on vb_sink,
       xrm1 on vb_cg).
     - low
     - A range-pin step at slow_cold and fast_hot, on the extracted core, shows
       vb_sink jump and settle with one overshoot and no ringing, and vb_cg move
       by at most 3.4 mV.
     - bias_step bench (``make bias_step``), recorded in the design notes
       ("Bias loops").
