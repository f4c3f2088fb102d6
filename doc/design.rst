Sylmix design notes
===================

Sylmix is a single-balanced, resistor-loaded mixer with no tail source and no
inductor. The RF enters the source of a common-gate NMOS (M1), whose
1/(gm+gmb) is the 50 ohm match. An NMOS sink (M2) gives that source its DC path.
M1's drain current is commutated by an NMOS pair (M3, M4) in weak inversion,
driven by a -9 dBm LO through 2 pF coupling capacitors, into rsil loads. NMOS
source followers drive the 2 kohm, 0.5 pF IF load. A range pin doubles M1's
current (high-linearity range, HL) and switches a second rsil across each load,
so the load drop and the output common mode stay where they are in the
low-power range (LP).

Every device was sized from the project's own gm/ID and fT tables
(tools/gmid_sweep.py, plotted in gmid.png), swept at |VDS| = 0.6 V and 27 C with
10 um wide devices.

.. image:: gmid.png
   :width: 100%

Sizing
------

We worked down the stack from the match, then up from the headroom at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L, fingers)
     - Reason
   * - M1 (common gate)
     - 200/0.13 um, 16
     - gm/ID near 18 S/A at 0.68 mA, so 1/(gm+gmb) is about 70 ohm in LP and
       the RF node stays small. L is minimum for fT (44 GHz at gm/ID 20).
   * - M2 (sink)
     - 128/1 um, 16
     - gm/ID near 10 S/A keeps its noise current well under M1's. L = 1 um
       gives output resistance and a low threshold, which keeps the vb_sink
       leg's headroom at 1.08 V.
   * - M3, M4 (switches)
     - 160/0.25 um, 16 each
     - gm/ID near 20 S/A at balance in LP (2.0 A/m). Larger pairs load the
       common node and the LO gates (see "Design failures").
   * - RL (load)
     - rsil 1/131 um, about 0.92 kohm
     - 0.30 V drop at 0.33 mA per side. 1 um wide for matching.
   * - RL2 and its PMOS switch
     - rsil 1/131 um behind 20/0.13 um PMOS
     - Halves the load in HL, so the drop stays near 0.30 V at twice the current.
   * - Followers
     - 40/0.5 um, 4
     - L at most 0.5 um keeps their gate-to-bulk load on the load node small.
   * - Follower sinks
     - 30/1 um, 4
     - 7.5 times the iref diode, about 0.18 mA each.
   * - Bias
     - see sylmix_bias
     - Replica devices use the core's finger widths, so that their thresholds
       match. PMOS mirror fingers are all 27 um wide, since the lv_pmos model's
       current density moves by about 15 % per micron of finger width there.
       Ratios are set by finger count.

The bias generator has two legs below the PMOS mirror. The first (11 uA) runs
from vb_lo through a 5 kohm rppd to vb_cg, then through one switch finger and one
M1 finger into a 28 kohm rppd. The RF node then sits at that fixed I*R less a small
VGS step, near 0.25 V at every corner, and M1 keeps about 0.16 V across it. The
second leg (42 uA in LP, doubled in HL by a copy switched in at its drain) is the
vb_sink replica, one M1 finger on one M2 finger, with M2's gate on the M1 drain.
Its M2 then sits within a few mV of the RF node's voltage (review R7), and the
core's M2 carries 16 times its current. The range pin adds only the second
vb_sink copy, so vb_cg and vb_lo do not move between ranges.

Operating point
---------------

The tables below are written by ``tools/op_table.py typical`` and
``tools/op_table.py slow_hot`` (an .op of the whole mixer with the conv
bench's sources at rest, both ranges), run outside CI. The load-node and
RF-node capacitances come from .ac runs that inject a test current into those
nets at 60 MHz and 2.44 GHz.

.. include:: op_typical.rst

.. include:: op_slow_hot.rst

Load node and follower (review R3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The load node's budget is 0.6 pF. It measures 281 fF at typical and
294 fF at slow_hot, both in LP, so its pole sits well above 1 GHz with
0.92 kohm and costs nothing at 60 MHz. The follower sink (xms_p) keeps
0.50 V across it against a VDSsat of 0.19 V at typical, and
0.31 V against 0.23 V at slow_hot, where the body effect lifts the
follower's threshold.

RF node (review R4)
~~~~~~~~~~~~~~~~~~~

The RF node was budgeted at 0.45 pF. At typical it measures 357 fF in LP
and 458 fF in HL (M1's gate-source and source junction, M2's drain, the
estimated 30 fF of wiring, and the far side of C_rf). C_rf itself is 10 pF
(6.5 ohm at 2.44 GHz) and is in series in every S11 run. LP holds its budget at
every corner we read (375 fF at slow_hot). HL exceeds it (520 fF at slow_hot)
because M2's drain junction grows as it is pushed toward triode at 1.3 mA, but
HL's lower input resistance leaves S11 at -11.9 dB there, so we keep M2's size,
which LP's match and noise need.

Gain budget
-----------

At typical in LP, a one-off run of the conv deck that also saved M1's and the
switches' currents (outside CI, with the first switch pair) split the conversion
as follows. M1 carries 0.77 of the ideal RF current emf/(Rs+Rin),
and 0.74 of that reached the switches with the first, larger switch pair, the
rest going into the common node's capacitance. The switches turned 0.73 of the
ideal 2/pi into IF current, and the follower passes 0.60 of the load voltage.
The smaller pair and 2 pF LO coupling raised the gain from 9.1 dB to 10.6 dB.

Simulation time (review R2)
---------------------------

One conv run at typical takes 4.8 s of CPU on the schematic, and one s11 run
2.5 s (ngspice 45, one thread, the decks of ``make typical`` rerun by hand).
sylmix_core holds 10 transistors with 84 fingers in all. The extracted core will
hold one device per finger, so ``tools/finger_timing.py`` reruns those decks with
each finger of the core as its own instance: conv then takes 18.9 s and s11
10.3 s. A whole ``signoff run`` took 8.8 CPU-minutes on the schematic (1.6
minutes with -j 6). With every run but the 60 mismatch samples on the extracted
core, we expect about 15 CPU-minutes, and about 25 if the mismatch runs are
extracted too, which is under 5 minutes with -j 6.

Note that the unfolded netlist gave an S11 about 1 dB worse (-9.4 dB against
-10.3 dB at typical in LP), because each finger then has its own unshared
junctions. The drawn core must share source and drain diffusions.

Results across corners
----------------------

The first full ``signoff run signoff/sylmix.toml`` on the schematic (every
corner, 30 mismatch samples at slow_cold and slow_hot) gave the worst case of
each row below. Every transistor row is met. The model's rows are not measured
yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
   * - gain_lp
     - 9.44 dB
     - fast_cold
     - at least 8 dB
   * - function (HL)
     - 2.88 dB
     - fast_cold
     - at least 0 dB
   * - s11
     - -9.42 dB
     - slow_hot, LP
     - at most -8 dB
   * - compression_hl
     - -0.16 dB
     - slow_hot
     - within 1 dB
   * - mismatch_gain_lp
     - 10.05 dB
     - slow_hot, sample 25
     - at least 7 dB
   * - mismatch_offset_lp
     - 3.3 mV
     - slow_hot, sample 29
     - within 40 mV
   * - range_current_ratio
     - 1.946
     - fast_hot
     - 1.8 to 2.2
   * - range_if_cm
     - -11.5 mV
     - slow_cold
     - within 50 mV

HL gain is lowest at the fast corners, where rsil is 14 % low and the HL load
is halved as well. We have not yet split that loss into its parts. It has
margin against its row, which only asks for conversion, and it is the first
thing the corner work will look at.

Design failures
---------------

Replica finger width
  The first replica used 2 um fingers against 12.5 um in M1, and narrow-width
  threshold shift made M1 carry 928 uA against 640 uA intended. The replica
  devices now use the core's finger widths.

Common node loading
  A 240/0.25 um switch pair (gm/ID 22 S/A) put so much capacitance on the
  common node and the LO gates that only 0.74 of M1's RF current reached the
  switches, and the gates saw 0.23 V of the 0.32 V differential LO. LP gain was
  9.1 dB. A 160 um pair and 2 pF coupling capacitors gave 10.6 dB.

vb_lo headroom at 1.08 V
  The replica switch sits on the replica M2's VGS, so vb_lo reached 1.04 V at
  slow_cold in HL and the PMOS leg feeding it starved. The range pin then gave
  only 1.46 times the LP current. The project row range_current_ratio caught
  it. Moving the switches to L = 0.25 um and M2 to L = 1 um lowered vb_lo by
  about 45 mV and raised the ratio to 1.79, still short of 1.8. The same bias set
  the RF node as the difference of two unlike VGS values, so it rose from 0.15 V
  cold to 0.41 V hot while the common node stayed put, and M1 had 30 mV across
  it at fast_hot in HL. The bias now sets the RF node from an I*R drop and
  doubles only the vb_sink leg, so vb_lo no longer moves with range. The ratio is
  1.95 to 1.97 at every corner, and M1 keeps at least 0.15 V.

Mirror finger width
  While the new bias was trimmed, narrowing the PMOS mirror fingers from 27 um to
  25 um raised M1 to 925 uA, because the lv_pmos model's current density moves by
  about 15 % per micron of finger width there. A half-width copy of the iref
  diode also ran about 14 % low at slow_cold. Every mirror finger now keeps one
  width, and ratios are set by finger count.
