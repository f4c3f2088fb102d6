Design review
=============

The plan was reviewed by hand calculation before any design work, and a second
reading of the plan added one case. The landed circuit was reviewed again (D1 to
D6), and so was the plan for the work after it (R9 to R13). The common-mode loop
was reviewed once it landed (E1 to E3), and the plan for the power-down and the
macro once more (R14 to R18). Each finding below is
kept with the check that now covers it. A finding marked for a later part is
built with that part.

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
     - The core is kept to 11 transistors of wide fingers (102 fingers in all,
       operating point tables), conv is 100 ns with a 50 ns window, and one run of
       each bench is timed.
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
       10 pF in series in every estimate. The RF node measures 294 fF (LP) and
       316 fF (HL) at typical in the operating point table.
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
       (layout/sylmix_core.py). Every transistor row is judged on the extracted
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
       by at most 3.6 mV.
     - bias_step bench (``make bias_step``), recorded in the design notes
       ("Bias loops").
   * - D1
     - At slow_hot the LP gain sat on a cliff: 30 mismatch samples averaged
       9.72 dB against 10.20 dB nominal, and 22 uA of iref gave 8.74 dB (LP) and
       2.52 dB (HL) on the schematic. A rising current moved the load drop and the
       RF node toward the switches at once, and the headroom row read the
       switches balanced only.
     - high
     - A common-mode loop with PMOS bleeds holds the loads at vdd/5 below vdd,
       so the load drop no longer grows with the current (design notes,
       "Holding the switches' VDS"). The LO coupling went to 4 pF for HL with a
       weak LO.
     - rows gain_lp_iref, gain_lp_lo, gain_hl_iref, gain_hl_lo,
       compression_hl_iref, headroom (balanced and steered), headroom_mismatch;
       loop rows cmfb_phase_margin, cmfb_loop_gain, cmfb_startup;
       ``make mismatch_tail`` (200 samples a corner), recorded in the design notes.
   * - D2
     - Only the core is drawn: the coupling's MIM capacitors, the wiring between
       the cells and the bias replicas far from the rows they copy are not in
       any extracted run.
     - high
     - The power-down pin first. Then the replica fingers moved into the core
       (sylmix_replica), at the ends of the M2, M1 and switch rows that they copy,
       with dummies, and the bias was drawn with a common-centroid PMOS mirror and
       interleaved replica resistors. The coupling, the common-mode loop and the
       macro come next.
     - The replica ratio: signoff/sylmix_core.toml (DRC, LVS, pex, core_gain_lp)
       and signoff/sylmix_bias.toml (DRC, LVS, pex, its bias row), and every row of
       signoff/sylmix.toml with the core and the bias extracted. The coupling, the
       amplifier and the bleeds are still simulated from their schematics.
   * - D3
     - No planted circuit fault moves a figure of the model out of its row.
     - medium
     - Three slips were worked by hand first. The load's range switches driven
       from the pin itself can't move either model row, because the bleeds take
       up HL's larger drop and the model follows the top cell's wiring (patch
       header); range_if_cm catches it. One LO bias resistor on vb_cg puts
       gain_error at 0.9 to 1.0 dB, on the row's edge, so it was not kept. One
       LO bias resistor on vb_sink stops the pair commutating, while the model,
       which centres the LO on the pair's balance, still converts.
     - tests/faults/lo_bias_on_vb_sink.patch fails model_gain_agreement (12 to
       21 dB in the runs of its header); tests/faults/load_switches_on_range_pin.patch
       fails range_if_cm. The follower-sink fault's two entries stay listed
       misses.
   * - D4
     - Documents quoted figures that no run made (the RF node's capacitance, the
       core's device count, M2's size, the replica rppd, vb_cg's step, the range
       switch against RL2) and called the load array common-centroid.
     - medium
     - Corrected from the operating point tables and the runs they name. The
       load array is mirror-symmetric: with five segments a load, RL_p's and
       RL_n's centroids sit 2.8 um apart (layout script and design notes).
     - the documents; operating point tables written by tools/op_table.py.
   * - D5
     - The datasheet did not define its gain, gave the IF common mode as about
       0.6 V (0.37 V at slow_hot then) and gave iref with no tolerance.
     - medium
     - The datasheet defines the conversion gain and its transducer gain, gives
       the IF common mode by corner and the iref and LO ranges over which every
       row holds, and the LO port's swing and impedance.
     - row if_common_mode (0.4 to 0.85 V, every corner, both ranges); the rows
       of D1 for the ranges.
   * - D6
     - On a python3 that refuses system-wide installs (PEP 668), ``make test``
       stopped at its deps step.
     - low
     - The Makefile makes a venv under build/ and runs every Python step, and
       signoff's post and command lines, from it. .ci/run installs python3-venv
       where it is missing.
     - ``make test`` from a clean clone (CI).
   * - R9
     - A steered headroom read from a static operating point sends all of M1's
       current through one load and fails where the circuit doesn't.
     - high
     - The ranges bench holds the switch drains at their balanced voltages, puts
       the gates at vb_lo plus and minus the swing of a -6 dBm LO (from an .ac of
       the LO path) and lets the common node find its level with copies of M1
       and M2.
     - rows headroom and headroom_mismatch (ranges.headroom_min_mv, the least of
       the balanced and steered figures).
   * - R10
     - HL had no row at the ends of the iref and LO ranges, and its stack at
       slow_hot left 168 mV where 217 mV was needed.
     - high
     - The bias option was chosen from that arithmetic (design notes). Rows in
       HL at 18 and 22 uA and at -12 and -6 dBm, and compression at 22 uA with a
       -6 dBm LO.
     - rows gain_hl_iref, gain_hl_lo, compression_hl_iref.
   * - R11
     - A wake-up row at 1 us fails with today's bias, whose 10 uA leg needs about
       0.93 us for its coupling and bypass charge alone.
     - high
     - The wake rows are at 2 us from the off state, at slow_cold and slow_hot, and
       1 us is an aim. The aim is not met: vb_cg settles with the replica loop's
       0.7 us time constant, which a charge path can't shorten (design notes,
       "Wake-up").
     - rows wake_gain_lp and wake_gain_hl (benches/wake.sp), and the wake time
       (wake.wake_time_us) in the datasheet.
   * - R12
     - The CI budget breaks once the robust bias, the macro and the quadrature
       variant land.
     - medium
     - Each part times its benches before its rows land. conv and compress run
       100 ns instead of 200 ns (the gain settles within 0.011 dB by 50 ns), and
       the configurations run side by side in ``make test``.
     - CPU-seconds of each bench and the CI wall time in the design notes
       ("Simulation time").
   * - R13
     - An off-current row with the bench's iref source included can't pass, and
       a pull-down on the IF outputs turns a follower on when the core is off.
     - medium
     - off_current is the IP's supply current with its iref pin current, from a
       PMOS mirror on vdd whose diode sits on a bench supply of its own. The IF
       outputs stay undriven at the followers' leakage level, which the datasheet
       gives by corner.
     - row off_current (benches/off.sp); ``make off_state`` for every corner.
   * - E1
     - CI had little margin: 23.1 minutes on one machine, because the model-row
       fault reran the model's ten runs one after another behind the rows.
     - high
     - The model bench's decks were timed block by block. The blocks after the
       operating point start from its node voltages, the front-end two-tone runs
       at 12.5 ps and the model's conv run stops at 60 ns, with every figure within
       0.027 of its unit and the evidence beside each constant. The ten runs under
       the fault went from 632 to 475 CPU-seconds. No fault, row, corner or sample
       was dropped.
     - CPU-seconds of one conv, model and wake run and the CI wall time in the
       design notes ("Simulation time").
   * - E2
     - The bleeds cost noise: the DSB estimate rose from 10.67 to 12.00 dB at
       typical when the loop came in.
     - medium
     - The bleeds went from sixteen to eight fingers a side, 0.27 dB off at
       typical; fewer fingers cost loop gain, and a smaller current share and
       larger LO bias resistors were tried and left out. The bleeds alone can't
       reach 11 dB: without their noise the estimate is 10.94 dB.
     - row nf_dsb_lp_goal (11 dB at typical, pending with three recorded
       attempts) and the stretch row nf_dsb_lp at every corner, in
       signoff/sylmix.toml; the trade in the design notes ("The bleeds' noise").
   * - E3
     - The datasheet gives no LO leakage at the IF outputs or the rf port.
     - low
     - For a later part.
     - Not covered yet.
   * - R14
     - With en low the loop's sense and reference strings keep conducting, 9.25 uA
       at typical, because the loads pull out_p and out_n to vdd.
     - high
     - NMOS footers at the vss ends of both strings, switched by en. At 160 to
       220 ohm they move the loop's target by 0.2 mV or less.
     - row off_current, which prints each string's current; ``make off_state``.
   * - R15
     - An ungated bias leg can't fail the off-current row, because every leg hangs
       from the cut iref diode.
     - medium
     - The planted fault is a slip that conducts with en low: the sense string's
       footer gated by vdd (5.1 uA at typical).
     - tests/faults/sense_footer_on_vdd.patch fails off_current.
   * - R16
     - C_rf drawn as one plate breaks the kit's MIM.g rule (5625 um2 a device).
     - medium
     - Two 5 pF plates of 57.685 um, xc_rf1 and xc_rf2, each its own instance.
       Their bottom plates were estimated at 62.4 fF on the pad side and
       extract at 61.6 fF.
     - drc, lvs and pex of signoff/sylmix_coupling.toml, whose row
       coupling_rf_series a missing plate fails (tests/faults/single_rf_plate.patch);
       every row of signoff/sylmix.toml on the extracted coupling.
   * - R17
     - The wake run at the LO's 10 ps step throughout costs about 460 CPU-seconds
       extracted and can't be split.
     - medium
     - The RF and LO start 50 ns before the window and the step is left to the
       truncation error (trtol=1) before and during it. ``make wake_reference``
       compares the window's gain with a run whose RF and LO start with en, at a
       10 ps step throughout.
     - the CPU-seconds of one wake run in the design notes; ``make
       wake_reference``.
   * - R18
     - The wake row passes while the bias still settles: vb_cg is 60 mV low at
       2 us at slow_hot, and in HL the RF node follows it.
     - low
     - The wake bench prints vb_cg's and the RF node's error over the window
       beside the gain, in both ranges at both slow corners, and the datasheet's
       wake time is vb_cg's settling to 5 mV.
     - wake.vb_cg_error_mv, wake.rfn_error_mv and wake.wake_time_us in the runs
       of wake_gain_lp and wake_gain_hl.
   * - F1
     - LP supply power exceeds 1.5 mW at 22 uA of reference current, typical:
       every leg copies iref, and power_lp runs at 20 uA only.
     - high
     - No circuit change yet; the datasheet and README say where power_lp fails.
     - reading.
