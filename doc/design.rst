Sylmix design notes
===================

Sylmix is a single-balanced, resistor-loaded mixer with no tail source and no
inductor. The RF enters the source of a common-gate NMOS (M1), whose
1/(gm+gmb) is the 50 ohm match. An NMOS sink (M2) gives that source its DC path.
M1's drain current is commutated by an NMOS pair (M3, M4) in weak inversion,
driven by a -9 dBm LO through 4 pF coupling capacitors, into rsil loads. NMOS
source followers drive the 2 kohm, 0.5 pF IF load. A range pin doubles M1's
current (high-linearity range, HL) and switches a second rsil across each load.
A common-mode loop holds the loads at vdd/5 below the supply: PMOS bleeds carry
the part of the switch current that the loads can't take within that drop, so
the switches keep their VDS when the reference current, the LO level or the
corner moves the stack.

Every device was sized from the project's own gm/ID and fT tables
(tools/gmid_sweep.py, plotted in gmid.png), swept at a drain-source voltage of
0.6 V in magnitude and 27 C with 10 um wide devices.

.. image:: gmid.png
   :width: 100%

Sizing
------

The sizing works down the stack from the match, then up from the headroom at 1.08 V.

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
     - 96/0.2 um, 16
     - W/L of 480 keeps its VDSsat near 0.2 V at 1.3 mA when hot, so it stays
       out of triode in HL (review C2), fast transistors at 1.08 V included.
       Short L rather than more width, because its drain junction sits on the
       RF node.
   * - M3, M4 (switches)
     - 160/0.25 um, 16 each
     - gm/ID near 20 S/A at balance in LP (2.0 A/m). Larger pairs load the
       common node and the LO gates (see "Design failures"). One 10 um finger
       at each end of the array is an off dummy, gate and outer side on vss.
   * - RL (load)
     - rsil 1/131 um, about 0.92 kohm
     - 0.30 V drop at 0.33 mA per side. 1 um wide for matching.
   * - RL2 and its PMOS switch
     - rsil 1/131 um behind 20/0.13 um PMOS
     - Halves the load in HL. The switch is about 105 ohm, 11 % of RL2 at
       typical, so HL's load is 0.53 RL.
   * - Bleeds
     - 160/0.5 um PMOS, 16, one per load node
     - Weak to moderate inversion, so they stay saturated with vdd/5 across
       them (VDSsat 0.17 V at slow_hot in LP), and their output resistance
       (14.6 kohm in LP and 5.5 kohm in HL at slow_hot, against a load of 1.2
       and 0.6 kohm there) costs little gain.
   * - Common-mode amplifier
     - NMOS pair 4/1 um, PMOS mirror 2/1 um, tail 2/1 um
     - A five-transistor amplifier on 10 uA from the iref diode. The NMOS pair
       takes inputs at 0.65 to 0.8 V (the sense and reference taps), and L = 1 um
       lowers its VGS so that the tail keeps VDS when cold.
   * - Sense and reference strings
     - rhigh 0.5/18 um units, about 55 kohm each
     - The sense tap is 3/4 of the loads' common mode (two units from each load,
       three to ground) and the reference 3/5 of vdd (two units over three), so
       the loop holds the loads at 0.8 vdd. One unit size throughout, so the
       ratio holds over process and temperature. The sense string loads each
       node with 110 kohm.
   * - Followers
     - 120/0.5 um, 12
     - L at most 0.5 um keeps their gate-to-bulk load on the load node small.
       gm/ID near 19 S/A gives a gain of 0.7 into 1 kohm, and the lower VGS
       leaves the sink more VDS.
   * - Follower sinks
     - 30/1 um, 4
     - 7.5 times the iref diode, about 0.18 mA each.
   * - Bias
     - see sylmix_bias and sylmix_replica
     - Replica devices use the core's finger widths, so that their thresholds
       match, and stand at the ends of the rows that they copy. PMOS mirror
       fingers are all 27 um wide, since the lv_pmos model's current density
       moves by about 15 % per micron of finger width there. Ratios are set by
       finger count (6, 3, 11 and 11), in one common-centroid row.
   * - Replica resistors
     - rppd 1/9.05 um units, four and 13
     - xr_lo (9.7 kohm) and xr_rf (31.5 kohm) are units of one size in one
       interleaved array, so their ratio holds. Each unit carries its own
       contact heads (about 70 ohm), which the unit length allows for.

The bias generator has two legs below the PMOS mirror. The first (11 uA) runs
from vb_lo through a 9.7 kohm rppd to vb_cg, then through one switch finger and one
M1 finger into a 31.5 kohm rppd. The RF node then sits at that fixed I*R less a small
VGS step, near 0.27 V in LP and 0.24 V in HL at every corner, and M1 keeps about
0.2 V across it. The
second leg (42 uA in LP, doubled in HL by a copy switched in at its drain) is the
vb_sink replica, one M1 finger on one M2 finger, with M2's gate on the M1 drain.
Its M2 then sits within a few mV of the RF node's voltage (review R7), and the
core's M2 carries 16 times its current. The range pin adds only the second
vb_sink copy, so vb_cg and vb_lo do not move between ranges.

The replica fingers (sylmix_replica) are drawn in the core, at the ends of the
rows that they copy (review D2): the replica M2 is the last finger of the M2 row,
the two replica M1 fingers stand at the two ends of the M1 row, and the replica
switch at the right end of the switch array. A gradient or a stress difference
across the core then moves a replica with the fingers that it sets. The PMOS
mirror, the iref diode and the two rppd strings stay in sylmix_bias, with the
net rrf between the two cells.

Operating point
---------------

The tables below are written by ``tools/op_table.py typical`` and
``tools/op_table.py slow_hot`` (an .op of the whole mixer with the conv
bench's sources at rest, both ranges), run outside CI. The load-node and
RF-node capacitances come from .ac runs that inject a test current at 60 MHz
(differential, into both load nodes) and 2.44 GHz (into the RF node).

.. include:: op_typical.rst

.. include:: op_slow_hot.rst

Load node and follower (review R3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The load node's budget is 0.6 pF. The operating point tables measure it as the
IF sees it, with a differential test current at 60 MHz. Each node holds 435 fF
at typical and 440 fF at slow_hot in LP on the schematic, the bleeds included,
and the 0.1 pF IF filter across the loads adds twice its value, 640 and 664 fF
in all. With 0.92 kohm that puts the pole near 270 MHz at typical, which costs
about 0.2 dB at 60 MHz. The extracted core adds 43 fF of wiring to out_p. With
the loads held at 0.8 vdd the follower sink (xms_p) keeps 0.62 V across it
against a VDSsat of 0.19 V at typical, and 0.53 V against 0.23 V at slow_hot,
where the body effect lifts the follower's threshold.

RF node (review R4)
~~~~~~~~~~~~~~~~~~~

The RF node was budgeted at 0.45 pF. On the schematic it measures 294 fF in LP and
316 fF in HL at typical, and 300 fF and 324 fF at slow_hot (M1's gate-source and
source junction, M2's drain, and the far side of C_rf). The extracted core adds
34 fF of wiring, 21 fF of it to the common node across M1. C_rf itself is 10 pF
(6.5 ohm at 2.44 GHz) and is in series in every S11 run.

Gain budget
-----------

At typical in LP, a one-off run of the conv deck that also saved M1's and the
switches' currents (outside CI, with the first switch pair and 40 um followers)
split the conversion as follows. M1 carries 0.77 of the ideal RF current
emf/(Rs+Rin), and 0.74 of that reached the switches with the first, larger switch
pair, the rest going into the common node's capacitance. The switches turned 0.73
of the ideal 2/pi into IF current, and the follower passed 0.60 of the load
voltage. The smaller pair and 2 pF LO coupling raised the gain from 9.1 dB to
10.6 dB, and 120 um followers (gain 0.7 into 1 kohm) added about 1 dB more. The
common-mode loop and 4 pF coupling came later (see "Holding the switches' VDS").

Headroom (review C2)
--------------------

The review found M2 in triode in HL at typical (VDS 0.217 V against VDSsat
0.241 V) while the switches held 0.475 V against 0.125 V. The bias stack is
set by two rppd: the one under the replica sets the RF node by I*R, and so M2's
VDS; the one between vb_lo and vb_cg sets M1's VDS over the difference of M1's
and a switch finger's VGS. Both were raised (28 to 31.5 kohm, 5 to 9.6 kohm), so
the common node rose and the switches gave their excess to M1 and M2, and M2
went from 128/1 um to 96/0.2 um, which lowers its VDSsat in HL from 0.24 V to
0.18 V at typical. The switches at slow_hot pay for every millivolt the stack
rises, so the stack stops where their headroom meets M1's there.

The ranges bench prints each device's VDS less VDSsat in both ranges from its
observer copies, balanced and steered by a -6 dBm LO (next section), and the project
row headroom judges the least of them at every corner. In the CI run of commit
5c891aa the least figures are 55 mV at typical, 69 mV at slow_cold, 49 mV at
slow_hot, 65 mV at fast_cold and 36 mV at fast_hot, all in HL (M2 at fast_hot, M1
elsewhere), and 44 mV over 30 mismatch samples at the slow corners
(headroom_mismatch). The aim of 50 mV is met at typical and at the cold corners;
M1 at slow_hot and M2 at fast_hot in HL are 1 and 14 mV short of it, as before the
loop, since the loop changes nothing below the switches.
The crossing of fast transistors with 1.08 V is the tightest case (15 mV, M2 in
HL) and is kept as the project row headroom_fast_hot_low_supply.

Holding the switches' VDS (review D1, R9, R10)
----------------------------------------------

With the loads alone, the switches at slow_hot sat on a cliff. A rising current
moves the load drop (from vdd) and the RF node (I*R under the replica) toward
the switches at once, and at 1.08 V they run out of VDS from both sides. On the
schematic at slow_hot, before the change below, LP gain fell from 10.76 dB at
20 uA of iref to 8.74 dB at 22 uA, and HL from 6.31 dB to 2.52 dB
(``signoff sim ... conv --schematic --corner slow_hot --at iref=18u,22u``).

HL at slow_hot sets the design. Its stack leaves 168 mV spare: 1.08 V less the
0.401 V load drop and the VDSsat of M2, M1 and the switches (0.192, 0.162 and
0.157 V). The steered state at -9 dBm, 10 % more current and a -6 dBm LO take
about 107, 55 and 55 mV of it, 217 mV in all. We weighed three ways out.

.. list-table::
   :header-rows: 1

   * - Option
     - What it buys at slow_hot in HL
     - Why it was or wasn't taken
   * - Common-mode loop with PMOS bleeds
     - The load drop is held at vdd/5 (0.216 V) whatever the current, 185 mV
       more for the stack. The current's 55 mV shrinks to the common node's
       share (about 24 mV for +10 %).
     - Taken. It costs an amplifier with its own stability and start-up, 14 uA
       of bias, the bleeds' noise and about 0.1 pF on each load node, and the IF
       common mode now follows vdd.
   * - Common node led by a load replica through vb_lo
     - Nothing. The switches keep their VDS, but M1 and M2 must give it up,
       and they hold only 36 and 60 mV over VDSsat there.
     - Moving headroom between the devices doesn't make room: 168 mV stays
       short of 217 mV.
   * - Load drop and RF node from quantities that don't move together
     - At most the RF node's share of the current's 55 mV (about 34 mV).
     - Nothing for the steered state or the LO, so it stays about 15 mV short.

The loop senses the loads' common mode with an rhigh string (3/4 of it reaches
the amplifier) and compares it with 3/5 of vdd from a string of the same units,
so it holds the loads at 0.8 vdd. A five-transistor amplifier drives the bleeds'
gates (vb_bleed), with a 0.49 pF MIM cap there for the dominant pole. The target
is a compromise between the bleeds and the switches. At 1.08 V the bleeds get
0.216 V, which keeps them saturated at the currents they carry in HL, and the
switches keep 1.08 V less 0.216 V less the common node (0.37 V or more at
slow_hot with 22 uA). A deeper target starves the first, a shallower one the
second (see "Design failures"). With fast transistors and cold the loads alone
drop less than vdd/5 (0.225 V in LP against 0.264 V at 1.32 V), so there the
amplifier turns the bleeds off and the loads work as before. The loop is then
idle, which is why its rows take slow_cold and fast_hot.

``benches/cmfb_loop.sp`` breaks the loop in a copy of the top cell's wiring, at
the bleeds' gates, with a second bleed pair keeping the amplifier's load, and
``benches/cmfb_start.sp`` ramps the supply and the reference from 0 V over 1 us.
On the extracted core (the ``signoff sim`` command of ``make cmfb`` with ``-j 2``,
2026-12-25):

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Loop gain at 10 kHz
     - Unity gain
     - Phase margin
     - Within 5 mV after the ramp starts
   * - typical
     - LP / HL
     - 27.0 / 25.3 dB
     - 7.4 / 5.8 MHz
     - 84.4 / 87.1 deg
     - 1.44 / 1.56 us
   * - slow_cold
     - LP / HL
     - 25.7 / 24.7 dB
     - 6.2 / 5.3 MHz
     - 84.7 / 86.7 deg
     - 1.84 / 1.94 us
   * - slow_hot
     - LP / HL
     - 29.1 / 26.6 dB
     - 8.5 / 6.3 MHz
     - 81.7 / 85.6 deg
     - 1.53 / 1.67 us
   * - fast_hot
     - LP / HL
     - 26.0 / 24.3 dB
     - 7.1 / 5.4 MHz
     - 86.3 / 88.9 deg
     - 1.19 / 1.33 us

The loop gain of 24 dB or more leaves at most 6 % of a disturbance. The phase
margin is set by the dominant pole at vb_bleed, since the next poles (the load
nodes and the sense tap) sit far above the unity-gain frequency. From a cold
start the loads' common mode settles within 5 mV of its operating point 0.2 to
0.9 us after the ramp ends, the cold corners being the slower.

The bleeds leave the switches' VDS nearly flat over the IP's reference current
and LO ranges. The headroom row reads the steered states as well (next section),
and the project rows gain_lp_iref, gain_lp_lo, gain_hl_iref, gain_hl_lo and
compression_hl_iref hold the gain at 18 and 22 uA and at -12 and -6 dBm. The
gain no longer falls when the current rises. On the extracted core at slow_hot
(``signoff sim signoff/sylmix.toml conv --corner slow_hot --at iref=18u,22u``,
2026-12-25) LP gain is 11.35, 11.69 and 11.92 dB at 18, 20 and 22 uA, and HL
8.65, 8.66 and 8.55 dB.

The steered state (review R9) is read by the ranges bench. At the peak of a
-6 dBm LO the on switch carries all of M1's current with its gate at vb_lo plus
the swing, while its drain stays at the balanced load voltage, because at
2.38 GHz the load nodes are held by their capacitance. The bench takes the gate
swing from an .ac of the LO path (199 mV per side at typical in LP). With the
earlier 2 pF coupling that .ac read 4 to 6 % below the fundamental of the conv
transient's gate (191 against 200 mV), so the steered figure is about 10 mV
optimistic. Copies of M1, M2 and the switch pair, with the drains held and the
RF and common nodes free, give the steered VDS less VDSsat. At slow_hot on the
extracted core (``signoff sim ... ranges --corner slow_hot``, 2026-12-25) the on
switch keeps 84 mV (LP) and 108 mV (HL), and M2 in HL 70 mV. With the loads
alone and 2 pF coupling the on switch read -74 and -62 mV on the schematic.

Mismatch tail
~~~~~~~~~~~~~

``make mismatch_tail`` runs LP conv over 200 mismatch samples at each slow corner,
with seed 7 (CI's rows use the default seed), on the extracted core with the bias,
coupling and loop schematics. Its two ``signoff sim`` commands, run as the target
writes them but with ``-j 6``, and tools/mismatch_tail.py on their values.csv gave on
2026-12-25:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least
     - Mean
     - Spread (one sigma)
     - Nominal run
     - IF offset, one sigma
   * - slow_cold
     - 11.62 dB
     - 12.06 dB
     - 0.20 dB
     - 12.08 dB
     - 1.16 mV
   * - slow_hot
     - 11.33 dB
     - 11.68 dB
     - 0.15 dB
     - 11.69 dB
     - 1.34 mV

Both means sit within 0.01 dB of the nominal run, against 0.48 dB below it at
slow_hot with the loads alone (30 samples), so the nominal point no longer sits on
a knee. Every sample keeps 11.3 dB or more, against the aim of 8 dB. Each corner is
one ``signoff sim`` of about 6,050 CPU-seconds, 19 and 25 minutes of wall time here
while the machine was shared with other runs. These runs were made before conv was
shortened (see "Simulation time"): the deck then ran 150 ns and read its gain over
100 to 150 ns. The 200 samples have not been rerun on the 100 ns deck. Over the 110
conv runs of the CI run of commit 1992f17, which read both windows, the gain over 50
to 100 ns was within 0.011 dB of the gain over 100 to 150 ns.

The bleeds' noise (review E2)
-----------------------------

A bleed is a PMOS current source on a load node, so its channel noise reaches the IF
as the load's own does. With sixteen 10/0.5 um fingers a side each bleed ran at a
gm/ID near 17 at typical in LP, and the pair made 21.7 % of the output noise in the
model's split. We weighed three ways to cut it, each on worktrees of commit
4f17785 with the core and the bias extracted (``signoff sim signoff/sylmix.toml
model --corner typical --at range_hl=0 --samples 0``, the same at slow_hot, and the
conv, ranges and cmfb_loop benches at the corners named).

.. list-table::
   :header-rows: 1

   * - Change
     - DSB NF, typical / slow_hot (LP)
     - What it costs
   * - none (16 fingers a side)
     - 12.02 / 13.71 dB
     -
   * - 10 fingers
     - 11.83 / 13.49 dB
     - loop gain 22.5 dB at worst; HL gain at slow_hot 8.34 dB (8.64)
   * - 8 fingers (taken)
     - 11.75 / 13.39 dB
     - loop gain 21.5 dB at worst; HL gain at slow_hot 8.18 dB, LP 11.45 dB (11.66)
   * - 6 fingers
     - 11.63 dB / not run
     - loop gain 20.1 dB at worst, against the row's 20 dB; HL gain at slow_hot 7.99 dB
   * - loads 12 % shorter, 16 fingers
     - 11.81 dB / not run
     - 0.78 dB of LP gain at typical
   * - LO bias resistors at 40 kohm, 8 fingers
     - 11.71 dB / not run
     - nothing, but nothing gained either

A narrower bleed runs at a lower gm/ID, but its gm is also the loop's gain, and at
slow_hot in HL (297 uA a side with 0.216 V across it) its VDS falls short of VDSsat,
so its output resistance begins to load the IF. Eight fingers run at a gm/ID of 13.8
at typical in LP (the operating-point table above) and keep 1.5 dB over the
loop-gain row and leave HL compression (-0.10 dB) and IIP3 (-7.25 dBm) at slow_hot
as they were. A smaller share of current in the bleeds means shorter loads, which
take more of the current themselves, and the figure moved by 0.21 dB for 0.78 dB of
gain. That is a poor trade ahead of a next stage, so the loads stay. The LO network
makes only 4 % of the noise. Holding the common mode another way (current bled into
the switches' common node, where a PMOS would have 0.6 V across it) would be a new
core and loop, for an estimated 0.5 dB.

The goal of 11 dB (project row nf_dsb_lp_goal) is out of reach for the bleeds
alone. With their noise left out the estimate is 10.94 dB, because the RF side (M1,
M2 and their network, at the first, third and fifth LO harmonics) makes 44 % of the
output noise. The three attempts are recorded in doc/attempts, and the row stands
in signoff/pending with its best figure. The model's estimate with every cell
extracted, from the CI run of commit 48b41ce:

.. list-table::
   :header-rows: 1

   * - Corner, LP
     - DSB NF (model)
   * - typical
     - 11.77 dB
   * - slow_cold
     - 10.26 dB
   * - slow_hot
     - 13.41 dB
   * - fast_cold
     - 9.33 dB
   * - fast_hot
     - 12.89 dB

The extracted coupling and amplifier add 0.02 to 0.03 dB against the 11.75 dB of
the trade table, where they were still schematics. The hot corners are worst,
because the circuit's own noise rises with temperature while the figure is referred
to a 290 K source.

The drawn core (review C3)
--------------------------

The core was floorplanned first. Its wire loads were estimated from strap and bus
lengths at the kit's Metal1 and Metal2 capacitance (rfn 40 fF, com 40 fF,
out_p and out_n 30 fF each, lo_gp and lo_gn 25 fF each) and carried in the
schematic while the corners were closed. They left with the drawn core.

Each drawn cell has its own script under layout/ (``make layout`` runs them all and
writes build/gds/). The scripts share layout/drawing.py, which holds the kit's rules
as named constants and the drawing steps (rectangles, contacts and vias, a MOS row,
an rsil or rppd strip, a tie, the substrate ring, routing channels and ports).
layout/sylmix_core.py draws sylmix_core with gdstk, as a short list of placement
steps. The stack on the left holds M2, M1 and the switch pair, bottom to top, each
row one diffusion with its strips shared between fingers, and the channels between
them carry vb_sink, rsink, rfn, rrf, vb_cg, rcom, com, vb_lo and the LO gates. M1
and M2 face each other across the rfn track rather than share one diffusion,
because their fingers differ in width (12.5 um and 6 um); each row shares its own
strips. M3 and M4 are an ABBA array of two-finger units with an off dummy at the
left end. The follower sinks and the followers, each an ABBA pair, stand in a
column on the right, with a substrate tie strip between the two columns. Above them
the rsil loads are 22 straight 26.2 um segments, five in series for each of RL and
RL2 on each side, interleaved so that each p and n pair shares a centroid, with a
dummy segment at each end. The range switches sit over the supply end of the loads
in their own NWell, and a Metal3 strap brings the supply down to the followers. A
substrate ring closes the core.

The replica fingers continue the rows that they copy. The replica M2 is the 17th
finger of the M2 row, followed by an off dummy. The replica M1 of the vb_cg leg
stands at the left end of the M1 row and the one of the vb_sink leg at its right
end, each between two off dummies, and the replica switch sits at the right end of
the switch array, also between two dummies. A dummy's gate goes to a poly strap on
the far side of the row, which is contacted over the row's end strip on vss. A
replica finger is alone on its gate net, so its gate is contacted over the finger
itself and its two strips stand 0.11 um (M1) and 0.05 um (switch) further out, so
that the leads beside it clear the contact's via. The dummies between a replica and
its row sit between nets within 0.1 V of each other (rfn and rrf or rsink, com and
rcom), so they leak nanoamps. The M1 row stands 1.0 um right of centre, so that the
replica's rsink and vb_sink leads pass the M2 row's end strip.

.. image:: layout.png
   :width: 60%

The picture is made from the GDS by ``tools/layout_png.py`` (``make views``).

``signoff run signoff/sylmix_core.toml`` (commit f86d40e) passes DRC (the kit's
KLayout decks), LVS (26 devices and 15 ports) and extraction on that GDS:
5164.5 um2, and 371 fF of wiring capacitance. By node, summed over every coupling,
the wiring is 63 fF on com, 43 fF and 41 fF on out_p and out_n, 37 fF on rfn,
19 fF and 15 fF on the LO gates, 15 fF on vb_cg, 13 fF on vb_sink, 7 fF on vb_lo
and 4 fF on rrf. Before the replicas moved in, the core was 4887 um2 with 344 fF,
and rfn had 34 fF. The configuration's one row is LP conversion gain with the
extracted core (10.93 dB worst, fast_cold, in that run), and its fault, the switch
drains exchanged in the layout script, fails LVS.

``tools/layout_margins.py`` reads the GDS for the datasheet's layout figures (it
gates nothing, since the DRC deck judges those rules). On the drawn core the
farthest N+ active outside NWell is 13.1 um from a substrate tie (LU.b allows
20 um), the smallest space beside a wide Metal1 line is 1.305 um (0.22 um
required) and beside a wide Metal2 line 0.300 um over a 44.9 um run (0.24 um
required).

Every transistor row below is judged on the extracted core. Against the
schematic without wire loads (``signoff sim signoff/sylmix.toml conv s11
--schematic --samples 0 --corner slow_hot,fast_cold,typical``), LP gain fell
0.56 dB at slow_hot (10.76 to 10.20 dB), held at typical (11.32 to 11.34 dB) and
rose 0.31 dB at fast_cold (10.15 to 10.46 dB), where HL gain rose 0.93 dB (4.25 to
5.18 dB). S11 at slow_hot in LP went from -10.24 to -9.85 dB. The kit simulates
schematic transistors with its pre-layout estimate of overlap capacitance and the
extracted fingers without it, which is why the fast corners gained.

The drawn bias (review D2)
--------------------------

layout/sylmix_bias.py draws sylmix_bias with the same module. The four mirror
devices share gate pd and source vdd, so their 31 fingers of 27/0.5 um stand in
one row. Fingers share drain strips in pairs, and an odd device needs one finger
whose drain strip ends a diffusion, so the row is three diffusions:

.. code-block:: text

   x ss hh dd hh h | s cc ss dd ss hh ss hh c | dd ss hh x

Here d is xmp_d, c xmp_cg, s xmp_sink, h xmp_sink2 and x a dummy with its gate and
both strips on vdd. The order was found by a small search so that every device's
centroid falls on one point, and the script asserts it. The second break is half a
pitch wider than the first, because with whole pitches the diode's three pairs
can't share that point (see "Design failures", "Mirror back to odd counts"). The
mirror has an ntap row above and below it, because a 27 um finger would
otherwise reach more than 20 um from its well tie (LU.a).

The 17 rppd units of xr_lo and xr_rf are straight strips in one array, with a
dummy at each end whose heads are tied to vss. The four xr_lo units sit at strips
3, 7, 11 and 15 of 0 to 18, so both strings are centred on the array and their
ratio holds under a linear gradient. The units are joined on Metal2 link tracks
above and below the array, and EXTBlock is drawn over each strip because Magic
leaves it out of rppd. The NMOS stand beside the array, with the iref diode and its
copy side by side on one source strip between dummies, and the small PMOS sit over
the main channel in the mirror's NWell. Every port leaves on Metal2 at the west
edge.

.. image:: layout_bias.png
   :width: 60%

``signoff run signoff/sylmix_bias.toml`` (commit c3418a6) passes DRC (both kit
decks), LVS (31 devices and 11 ports) and extraction: 4308.5 um2 and 290.7 fF of
wiring. The farthest N+ active is 11.1 um from a substrate tie (LU.b allows 20 um).
The configuration's one row is on the bias alone. benches/bias.sp holds vb_sink at
0.5 V and vb_cg at 0.77 V, feeds the current that vb_cg takes back into rrf, as the
replica M1 would, and prints the vb_sink leg's current over the vb_lo leg's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limits
     - Drawn, five corners
     - xmp_sink at 10 fingers
   * - bias_sink_to_lo_lp
     - 3.65 to 4.0
     - 3.79 to 3.96
     - 3.44 to 3.60

Both legs hang from one PMOS gate, so their ratio follows the finger counts
(11 to 3) at every corner. The vb_sink leg over iref would not do, because the
xmn_p copy of iref moves by 1.04 to 1.19 times with vdd, and one finger more or
less in xmp_sink hides in that spread. The configuration's fault,
tests/faults/short_sink_mirror.patch, takes one finger out of xmp_sink in the
schematic and the layout alike (its drain strip goes to vdd, so the array stays
common-centroid and LVS passes) and fails the row at all five corners.

With the core and the bias extracted, every row of signoff/sylmix.toml was judged
on both, and only the coupling, the amplifier and the bleeds were still simulated
from their schematics (they are drawn now, see the next section). Against the CI run of commit 26e6127 (extracted core,
schematic bias, 100 ns conv), the CI run of commit c950784 moved LP gain by -0.04
dB, S11 by at most +0.24 dB (-9.77 dB worst, slow_hot LP) and the wake rows by at
most +0.023 dB, and left power unchanged. The least headroom
(headroom_fast_hot_low_supply, M2 in HL at fast_hot and 1.08 V) fell from 15.1 to
11.1 mV, because the RF node sits 3.9 mV lower there with the replicas drawn in the
core (0.2124 V, against 0.2162 V from ``signoff sim signoff/sylmix.toml ranges
--schematic`` on commit 443dbcf, whose schematic gave the same 15.1 mV). The bias
alone gives the same rrf voltage extracted and on its schematic. Faults that change the bias now patch its layout script
too, with ``build = "make layout"``, because a schematic change alone no longer
reaches the simulated netlist.

The drawn coupling, amplifier and bleeds (review R16)
-----------------------------------------------------

The last three leaves are drawn with the same module, and every row of
signoff/sylmix.toml is now judged with every cell extracted. Each has its own
configuration of kind analog with DRC, LVS, extraction, a row on the cell alone and
a planted fault that fails that row at all five corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Row on the cell alone
     - Drawn, five corners
     - Fault
   * - sylmix_coupling
     - 25,172 um2
     - coupling_rf_series, rf to rfn at 2.44 GHz, 8.5 to 11.5 pF
     - 9.01 to 11.01 pF
     - one C_rf plate left out: 4.50 to 5.50 pF
   * - sylmix_cmfb
     - 3,151 um2
     - cmfb_target, the output common mode at balance over vdd, 0.802 to 0.812
     - 0.8042 to 0.8095
     - a sense unit shorted: 0.905 to 0.910
   * - sylmix_bleed
     - 443 um2
     - bleed_p_to_n and bleed_to_copy, each 0.99 to 1.01
     - 1.0000 and 1.0000
     - one xmb_n finger off: p_to_n 1.143; every finger 9.5 um: bleed_to_copy 0.951

**Coupling.** C_rf would be one 81.6 um plate (6659 um2), beyond the kit's 5625 um2
a MIM device (MIM.g), so it is two plates of 57.685 um, xc_rf1 and xc_rf2, which
with cap_cmim's area and perimeter terms give the old 10.00 pF within 0.002 %. The
kit's MIM corners move every plate by 10 %, hence the row's wide limits. The
bottom plates stay on the pad side. Before drawing we estimated their
capacitance to the substrate from Magic's Metal5 figures (7.1 aF/um2 and 27.5 aF/um
of edge):

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted, to vss
     - Extracted, all
   * - rf (C_rf's two bottom plates)
     - 62.4 fF
     - 61.6 fF
     - 71.1 fF
   * - lo_p, lo_n (LO capacitors' bottom plates)
     - 25.7 fF each
     - 26.3 fF each
     - 31.7 fF each
   * - rfn (top plates' fringe and lead)
     - not estimated
     - 12.8 fF
     - 23.6 fF

The schematic had 50 fF on rf for the bottom plate. It now carries only a 10 fF
estimate of the pad lead, in the top cell, until the macro is extracted. The LO bias
resistors are four rppd units of 1 x 9.25 um a side (9.79 kohm, the old strip within
0.03 %), interleaved in one array with end dummies between the two LO capacitors,
which are mirror images about the cell's centre line. The IF filter capacitor sits in
the corner farthest from the LO.

**Amplifier.** The twelve rhigh units of the sense and reference strings stand in
one row in an order from centroid_order, so that every string is centred, with a
dummy at each end and one in the middle. Their footers stand beside them. The input
pair is split into two 2 um fingers each and drawn ABBA on one diffusion between
dummies, and the PMOS mirror pair side by side. The row's bench (benches/cmfb_amp.sp)
sweeps the output common mode and reads where the amplifier balances with vb_bleed
held at a bleed finger's gate. The 0.4 to 1.2 % above 0.8 is the amplifier's own
offset. The off bench reads the strings' currents from their taps, which the
extracted cell keeps by name, and one rhigh unit on a supply of its own.

**Bleeds.** The eight 10 um fingers of each bleed stand in one row in ABBA order of
two-finger units, sharing their vdd source strips, with a dummy at each end and an
ntap under the row. The two drain leads are matched (12.3 and 12.2 fF extracted on
out_p and out_n). The bench holds the drains at 0.8 vdd and servos vb_bleed until a
copy of one bleed carries 87 uA, so a finger more or less on one side moves
bleed_p_to_n, and a slip on both sides moves bleed_to_copy.

The leads between the cells (rf, out_p and out_n to the bleeds, vb_bleed) are now
wire loads in the top cell, and benches/cmfb_loop.sp's copy of the top cell has
them too. The faults that change these cells patch their layout scripts as well,
with ``build = "make layout"``.

Bias loops (review C4)
----------------------

``make bias_step`` runs benches/bias_step.sp at slow_cold and fast_hot with the
extracted core: the range pin steps from LP to HL at 1 us and back at 5 us, with
the RF and LO ports at rest. vb_cg and vb_lo have no range switch, so vb_cg only
sees the disturbance.

.. list-table::
   :header-rows: 1

   * - Corner, edge
     - vb_sink step
     - Overshoot
     - Settled to 1 % of the step
     - vb_cg excursion, back within 1 mV
   * - slow_cold, LP to HL
     - +48.0 mV
     - 19.1 mV (40 %)
     - 28 ns
     - 1.9 mV, 10 ns
   * - slow_cold, HL to LP
     - -48.0 mV
     - 6.5 mV (14 %)
     - 30 ns
     - 1.1 mV, 9 ns
   * - fast_hot, LP to HL
     - +65.3 mV
     - 45.3 mV (69 %)
     - 34 ns
     - 3.6 mV, 401 ns
   * - fast_hot, HL to LP
     - -65.3 mV
     - 18.7 mV (29 %)
     - 37 ns
     - 2.3 mV, 394 ns

Neither node rings: each passes its final value once (the bench counts
crossings of the final value with 1 mV of hysteresis) and returns to it without
passing back. A dump of the fast_hot waveform before the last change of M2's
length showed vb_sink reach its peak within 4 ns of the edge, as the switched-in
mirror copy and its PMOS switch kick the node, and then fall back as a single
exponential of about 8 ns. The range pin is static in use, so the overshoot
costs nothing; the settling times are the figures for the datasheet.

.. include:: crossings.rst

In the ``make crossings`` run of 2026-12-25, with the common-mode loop in, every
row judged at the crossings holds. The least figures are LP gain 10.13 dB
(slow_cold_bcs), HL gain 6.30 dB (fast_cold_lv), S11 -10.11 dB (fast_hot_lv, LP),
headroom 15.1 mV (M2 in HL, fast_hot_lv), 9.12 dB for LP and 5.05 dB for HL with
a -12 dBm LO (fast_hot_lv), 9.67 dB for LP at 18 uA (slow_cold_bcs), and an IF
common mode of 0.459 to 0.703 V. LP power is 1.54 mW at slow_hot_hv, where the
supply is 1.32 V. The specification sets power at 1.2 V and typical only, so the
figure is for information, but it does make the target exit non-zero.

Power-down (review R13, R14, R15)
---------------------------------

The en pin turns the IP off for the idle slots of a duty-cycled receiver. It
reaches sylmix_bias, where an inverter makes en_b, and the common-mode amplifier.
With en low the following happens:

- xsw_ref, a 10/0.13 um NMOS in series between the iref pin and the iref diode,
  opens. The reference that feeds the pin rises to vdd at its compliance, and the
  pin carries only the switch's leakage.
- xpd_ref pulls the diode's gate (vb_ref) to vss, so every NMOS mirror stops: the
  copy into the PMOS mirror, the follower sinks and the amplifier's tail. xpu_pd
  pulls the PMOS mirror's gates to vdd, so the vb_cg, vb_lo and vb_sink legs stop
  and the bias nodes discharge.
- The footers xfoot_s and xfoot_r, 4/0.13 um NMOS at the vss ends of the sense and
  reference strings, open. Without them the strings would go on drawing about
  9 uA, because the loads pull out_p and out_n to vdd once the core stops.
- xpu_bleed holds vb_bleed at vdd, so the bleeds are off and the loop starts from
  there when en rises.

An ungated leg would cost nothing here, because every leg hangs from the cut
diode (R15). The strings are the only paths from the loads to vss once the
switches are off, which is also why the bleeds can't conduct.

With en high the series switch drops 38 mV at 22 uA at slow_cold, so the iref pin
sits that much above the diode: 0.34 to 0.51 V over the corners and the 18 to
22 uA range, 0.41 V at typical. The footers are 160 to 220 ohm. Against footers a
thousand times wider they move the loop's target by 0.09 to 0.21 mV (an .op at
slow_cold, typical, slow_hot and fast_hot in both ranges). Between the CI runs of
commits 5c891aa and 26e6127 (row tables of the README), the rows without mismatch
samples on transistors moved by 0.004 dB of gain or less, 0.03 mV of headroom,
0.02 mV of range_if_cm and 0.4 uV of cmfb_startup, and LP power stayed at
1.394 mW.

benches/off.sp solves the off state. It feeds iref from a PMOS mirror output on
vdd, 10/2 um, whose diode sits on a bench supply of its own, so that the pin
rises to vdd as a chip's reference would, and the supply current then holds the
pin current. Its post (measure.py off) refuses a run whose operating point fell
back to a transient one, since leakage-held nodes would not have settled there.
The wake bench uses the same mirror. The other benches keep their ideal 20 uA
source, since with en high the mirror gives 19.90 to 20.22 uA at the five corners
(an .op with the schematic bias), and the ideal source keeps the iref rows at
exactly 18 and 22 uA.
``make off_state`` on commit 1b4ce09 gave the following, and the row off_current
(at most 1 uA, typical) holds it in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Off current, LP / HL (uA)
     - iref pin (nA)
     - Each string (nA)
     - IF outputs (V)
   * - typical
     - 0.049 / 0.051
     - 0.63
     - 0.16
     - 1.09
   * - slow_cold
     - 0.0005 / 0.0006
     - 0.001
     - 0.0001
     - 0.97
   * - slow_hot
     - 0.137 / 0.137
     - 0.76
     - 0.20
     - 0.98
   * - fast_cold
     - 0.017 / 0.021
     - 0.16
     - 0.03
     - 1.21
   * - fast_hot
     - 1.69 / 1.72
     - 37
     - 10.5
     - 1.21

At fast_hot most of the 1.7 uA is subthreshold leakage of the follower sinks,
0.57 uA each with the outputs near vdd, and 0.30 uA goes down the M1 and M2 stack
(an .op of the schematic core at fast_hot with en low). The follower sinks are
long-channel devices, whose threshold is lower. The IF outputs are not driven when
the IP is off. The loads pull the followers' gates to vdd, and each output settles
where its follower's subthreshold current meets its sink's leakage. A pull-down on
the outputs would instead turn the followers hard on, about 0.5 mA with their gates
at vdd, so the next stage must accept 0.97 to 1.21 V on the IF pins, or be off
too, while the mixer is off.

tests/faults/sense_footer_on_vdd.patch puts the sense string's footer gate on vdd.
With en low that string then draws 5.11 uA at typical, and off_current reads
5.15 uA (LP) and 5.16 uA (HL) against its 1 uA.

Wake-up (review R11, R17, R18)
------------------------------

benches/wake.sp raises en through 1 kohm at t = 0 from the off state's operating
point, which is where every node sits after a long off time, with the bias nodes
discharged and the loads at vdd. The deck runs three transients:

1. the static reference, en high from the start, as conv (75 ns at a 10 ps step,
   read over 25 to 75 ns);
2. the bias alone, en rising with no RF or LO for 8 us, from which the wake time
   is the last time that vb_cg is 5 mV or more from its static value;
3. the wake run, en rising and the RF and LO started 50 ns before the window at
   2.00 to 2.05 us.

gain_change_db is the window's gain less the static gain, and the rows
wake_gain_lp and wake_gain_hl hold it within 0.5 dB at slow_cold and slow_hot. The
bench also prints vb_cg's and the RF node's mean error over the window.

``make wake_reference`` on the circuits and benches of commit 1b4ce09 (the CI form of
the bench, extracted core) gave:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Static gain
     - Window less static
     - vb_cg at the window
     - RF node at the window
     - Wake time
   * - slow_cold, LP
     - 12.07 dB
     - +0.08 dB
     - -39.3 mV
     - -32.9 mV
     - 3.33 us
   * - slow_cold, HL
     - 8.64 dB
     - +0.02 dB
     - -39.6 mV
     - -33.6 mV
     - 3.33 us
   * - slow_hot, LP
     - 11.69 dB
     - +0.16 dB
     - -54.4 mV
     - -46.1 mV
     - 3.67 us
   * - slow_hot, HL
     - 8.67 dB
     - +0.07 dB
     - -54.5 mV
     - -46.7 mV
     - 3.67 us

vb_cg comes up as one exponential from the first hundred nanoseconds on. In the
bias-alone run at slow_hot in LP it is 449 mV short at 0.5 us, 231 mV at 1 us,
57 mV at 2 us and 13 mV at 3 us, a time constant of 0.7 us. The 11 uA leg that
feeds vb_lo and vb_cg charges about 14 pF: the 2 pF vb_lo bypass, the two 4 pF
LO coupling capacitors through their bias resistors and the 4 pF vb_cg bypass.
The replica below vb_cg is degenerated by the 31.5 kohm that sets the RF node,
so it conducts about 28 uS, and by hand the loop's time constant is 0.5 us. The
wake time is therefore 3.3 us at slow_cold and 3.7 us at slow_hot, against the
aim of 1 us, which is not met. A charge path can't reach the aim. Extra current
while vb_cg is low shortens only the first part, and it has to stop before vb_cg
arrives. With 80 % of the replica's current flowing, vb_cg is still about 80 mV
low, mostly in the I*R part, and from there it takes about 1.9 us at 0.7 us to
come within 5 mV. Getting to 1 us needs a replica loop with more gain, for
instance an amplifier that holds the drop across the 31.5 kohm, which is a change
of the bias with its own stability row. The gain does not wait for vb_cg. At
2 us it is within 0.16 dB of the static gain at both slow corners in both
ranges, slightly above it.

In HL the RF node follows vb_cg down, as review R18 expected. At slow_hot it sits
46.7 mV low at the window, 0.206 V against 0.253 V static. M2's VDSsat there is
0.192 V (operating point table), so M2 keeps about 14 mV at the window against
61 mV static, and HL's gain holds.

Before the signals start, nothing in the circuit needs a short step, so the wake
run leaves the step to the truncation error throughout (a largest step of 1 ns).
At ngspice's default trtol of 7 that gained 0.055 dB on conv's 100 ns at slow_hot
in HL against the 10 ps step, and 0.09 dB on the wake window there. At trtol=1
the same conv run came within 0.001 dB, so the wake run uses trtol=1. ``make
wake_reference`` runs the bench as CI does and again with the RF and LO running
from en's edge at a 10 ps step throughout.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Window gain, RF and LO from 1.95 us, free step
     - RF and LO from en's edge, 10 ps step
     - Difference
   * - slow_cold, LP
     - 12.146 dB
     - 12.153 dB
     - -0.007 dB
   * - slow_cold, HL
     - 8.668 dB
     - 8.654 dB
     - +0.013 dB
   * - slow_hot, LP
     - 11.846 dB
     - 11.842 dB
     - +0.004 dB
   * - slow_hot, HL
     - 8.736 dB
     - 8.772 dB
     - -0.036 dB

Both kinds use trtol=1 in the wake run. The window agrees within 0.036 dB, inside
the 0.05 dB asked of a shortened run. An earlier run from en's edge at slow_hot in
HL at the 10 ps step and the default trtol gave 8.731 dB, so the two reference
runs differ from each other by 0.04 dB. One run from en's edge costs about 11
CPU-minutes on the extracted core (the four took 48 CPU-minutes with the four of
the CI form), the CI form 79 CPU-seconds (below).

Simulation time (review R2)
---------------------------

One conv run at typical takes 4.8 s of CPU on the schematic. With the extracted
core (124 devices and their wiring capacitance) it takes 44.7 s of CPU (ngspice
45, one thread, the run folder of the ``signoff run`` below rerun alone with ngspice on an
idle machine), against 18.9 s expected from the finger-unfolded schematic.
The whole ``signoff run signoff/sylmix.toml`` (every row at every corner on the
extracted core, 60 mismatch samples, two faults) took 8.5 minutes of wall time
and 64 CPU-minutes on 8 cores, and ``signoff run signoff/sylmix_core.toml`` took
55 s. The whole CI (.ci/run on a clean clone with an empty HOME, 8 cores) took
10.3 minutes of wall time (619 s; ``make test`` with the unit tests, the layout and
both configurations).

The model bench added about two CPU-minutes for each corner and range, and the
follower-sink fault three entries that rerun their rows at every corner. The CI
run of commit 9938bee on 2026-12-25 (.ci/run on a clean clone with an empty HOME,
8 cores) took 24.9 minutes of wall time (1492 s). Of that, ``signoff run
signoff/sylmix.toml`` spent 776 s on the rows and 641 s on the five faults. A
``signoff run --only faults`` alone is slower, because it must first run the rows
on a clean copy, one sample after another. One such run, sharing 8 cores with the
datasheet sweeps, stopped at signoff's 60-minute limit.

The rows for the common-mode loop, the reference current and LO ranges and the
steered headroom were timed before they landed. Each bench's run folder at typical
was rerun alone with ngspice on the extracted core. The s11, ranges and cmfb figures
were taken while six other runs shared the 8 cores, so they read somewhat high.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU-seconds, one run
     - Runs in ``signoff run signoff/sylmix.toml``
   * - conv (100 ns)
     - 16.9
     - 110 (10 nominal, 40 at the ends of the iref and LO ranges, 60 samples)
   * - compress (two 100 ns runs)
     - 30.1
     - 10
   * - s11
     - 19.8
     - 10
   * - ranges
     - 2.5
     - 66
   * - cmfb_loop, cmfb_start
     - 0.9, 3.2
     - 4 each
   * - model
     - about 58
     - 10

The conv and compress figures were taken again after the transients were shortened,
from the typical run folders of the CI run of commit 5c891aa rerun alone with
ngspice on an idle machine, and the model's from the ten model runs of ``make
model_check`` (579 CPU-seconds). The rows then add up to about 52 CPU-minutes (85
before), and the seven faults, each on one core and side by side, to about 20 (1,223
s, the sum of their own times in that run). Shortening conv and compress from 200 to
150 ns, and then to 100 ns, paid for the new rows (see "Design failures", "CI over
30 minutes"). Over the 110 conv runs of the CI run of commit 1992f17, which then ran
150 ns, the gain over 50 to 100 ns lay within 0.011 dB of the gain over 100 to 150
ns, and within 0.03 dB of the gain over 25 to 75 ns, which conv then reported as
gain_early_db. Read from the same runs' waveforms, the IF offset moved by at most
0.083 mV between the 50 to 100 ns and 100 to 150 ns windows, the supply power by
2e-5 of itself, and compress's gain change by at most 0.0106 dB. The model's
front-end two-tone now runs 75 ns with a largest step of 10 ps: over ``signoff sim
signoff/sylmix.toml model`` at typical and fast_cold in both ranges it gave IIP3
within 0.04 dB and P1dB within 0.03 dB of the 100 ns, 5 ps run.
``make test`` now runs the two configurations side by side.

On a slower machine the CI of commit 00b2503 took 23.1 minutes, because the LO bias
fault reruns the model's ten runs one after another behind the rows (review E1).
The model bench's decks were then timed one by one at the ten corner and range
points, clean and with the fault in place. Three changes took the ten runs from
666 to 471 CPU-seconds clean and from 632 to 475 under the fault, decks run one at
a time, with every figure within 0.027 of its unit of the run before (IIP3 0.026
dB, P1dB 0.021 dB, gain_tran_db 0.015 dB). The evidence is beside each constant in
benches/model.py.

- Every block after the operating point gets the operating point's node voltages
  as nodesets. Its ops had each started from zero with gmin stepping, and the
  steering block fell from 80 to 16 CPU-seconds over the ten runs, the IF noise
  block from 27 to 8.
- The front-end two-tone runs at a 12.5 ps largest step (FRONT_STEP).
- The model's own conv run stops at 60 ns and reads 10 to 60 ns (COMPARE_WINDOW).

The load block, about 19 CPU-seconds a run, keeps its 100 ns and 10 ps, because
its third-order tones still drift at 50 ns. A 45 to 95 ns window moved IIP3 by up
to 0.50 dB, and a 15 ps step by up to 0.88 dB. Under the fault the pair doesn't
commutate and the model's conv doesn't settle by 60 ns, so gain_tran_db moves by up
to 4 dB there, but gain_error_db still reads 7.85 dB or more at every point.

One run of each of the longest benches, rerun alone from its run folder on an idle
machine (ngspice 45, one thread, extracted core):

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-seconds
     - Commit
   * - conv, typical, LP (100 ns)
     - 20.3
     - ae63f4d
   * - model, slow_hot, HL (``signoff sim``, extraction included)
     - 52.6
     - ae63f4d
   * - wake, slow_hot, HL (static, bias-alone and wake runs)
     - 62.9
     - ae63f4d
   * - off, typical, LP (an .op)
     - 0.5
     - ae63f4d

The whole CI of commit 26e6127 (.ci/run on a clean clone with an empty HOME, 8
cores) took 18.9 minutes of wall time (1136 s) and 100 CPU-minutes (5,972 s of
user time). ``signoff run signoff/sylmix.toml`` spent 590 s on the 28 rows and
516 s on the eight faults, with ``signoff run signoff/sylmix_core.toml`` beside it.
The rows are CPU-bound: their runs add up to 4,572 s, 572 s on 8 cores, and conv's
110 runs make 63 % of that, so conv is the next place to cut. The wake runs, 64 to
68 s each under that load, are queued with the first of the project's rows, beside
the mismatch samples. The run of commit ae63f4d, with the power-down rows queued
last, took 1162 s. The faults run side by side. The LO bias fault reran the model's
ten runs about two at a time, 58 to 114 s each while the other faults shared the
cores, for 513 s, and the follower sinks aimed at iip3_hl took 270 s. On a machine
about 40 % slower, as the 23.1 against 16.3 minutes of commit 00b2503 suggest, this
CI would take about 27 minutes. The CI of commit 6aca726, which changed only
comments in the circuits and benches, took 19.9 minutes (1193 s, 608 s of rows and
553 s of faults), so two runs of the same circuit differ by about 5 %.

The margin under 20 minutes was small, so conv and compress were cut next. Read
from the conv.dat tables of that run's 110 conv runs, the gain over 25 to 75 ns lay
0.005 to 0.027 dB below the gain over 50 to 100 ns, the IF offset within 0.099 mV
and the supply power within 2.2e-5 of itself, and compress's gain change moved by
0.009 to 0.017 dB. Both decks now stop at 75 ns with the same 10 ps largest step,
and benches/measure.py reads gain, offset and power over 25 to 75 ns
(CONV_WINDOW). The settling check gain_early_db is read over 10 to 60 ns
(EARLY_WINDOW), which holds three periods of the 60 MHz IF, as the main window
does. The wake bench's static reference is the same 75 ns run read over the same
window, so the static gain is read as conv reads its gain.

The new decks were checked against those of commit 443dbcf on the same circuits
and extracted core, with ``signoff sim signoff/sylmix.toml conv --corner
typical,slow_hot --at range_hl=0,1 --samples 0`` and the same command for compress
at slow_hot. Up to 75 ns the old and new runs are the same, so only the window
moves the figures.

.. list-table::
   :header-rows: 1

   * - conv run
     - Gain, 100 ns deck
     - Gain, 75 ns deck
     - IF offset, 100 ns deck
     - IF offset, 75 ns deck
     - Supply power, both
   * - typical, LP
     - 11.779 dB
     - 11.761 dB
     - -0.497 mV
     - -0.570 mV
     - 1.3945 mW
   * - typical, HL
     - 8.314 dB
     - 8.299 dB
     - -0.193 mV
     - -0.255 mV
     - 2.2352 mW
   * - slow_hot, LP
     - 11.695 dB
     - 11.677 dB
     - -0.580 mV
     - -0.647 mV
     - 1.1767 mW
   * - slow_hot, HL
     - 8.666 dB
     - 8.657 dB
     - -0.231 mV
     - -0.288 mV
     - 1.8807 mW

Over all 20 conv runs of those two commands, which include the ends of the iref
and LO ranges, the gain moved by -0.005 to -0.023 dB, the IF offset by -0.055 to
-0.086 mV and the supply power by at most 6e-5 of itself. compress's gain change
at slow_hot went from -0.187 to -0.173 dB in LP and from -0.108 to -0.094 dB in
HL, and moved by +0.014 to +0.017 dB over its four runs. The wake bench at
slow_hot in HL gave a static gain of 8.658 dB against 8.667 dB, so gain_change_db
rose from +0.069 to +0.078 dB, while the wake run's own figures did not change.
The datasheet's gain (``signoff sim tools/datasheet.toml conv_power`` at typical,
-9 dBm LO and -20 and -10 dBm RF in both ranges) moved by -0.002 to +0.019 dB,
against the same run folders rerun at 100 ns. With
tests/faults/eighth_follower_sink.patch in place, conv at typical in LP still
read 3.83 dB against gain_lp's 8 dB.

The run folders of the typical LP conv run and the slow_hot LP compress run above
were rerun alone with ngspice on an idle machine, conv twice and compress once.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-seconds, 100 ns deck
     - CPU-seconds, 75 ns deck
   * - conv, typical, LP
     - 20.9
     - 15.5
   * - compress, slow_hot, LP
     - 45.3
     - 30.2

conv takes 26 % less CPU time and compress 33 % less. In the run of commit
26e6127 conv's 110 runs took about 2,880 of the rows' 4,572 CPU-seconds, so the
shorter conv alone should save about 740.

With the bias drawn, its extraction (40 PMOS and 17 rppd of one finger or strip
each, with 291 fF of coupling capacitance) made every run larger. One conv run at
typical in LP took 23.0 CPU-seconds with the 31-finger mirror against 16.1 with the
bias schematic (see "Design failures", "Mirror back to odd counts"). Three changes
paid for it.

- The transient and operating-point decks (conv, compress, wake, off, cmfb_start,
  bias_step, two_tone, bias) use ngspice's KLU solver. The same conv run took
  21.9 CPU-seconds against 25.9 with the default solver on the paired mirror.
  Over ``signoff sim signoff/sylmix.toml conv compress s11 ranges cmfb_loop
  cmfb_start off wake --corner typical`` and over conv, compress, wake, off and
  cmfb_start at slow_hot and fast_cold, every figure stayed within 0.005 dB of the
  default solver's (wake's free steps), and most were equal to the digit. KLU stays out of the .ac and .noise decks,
  because it breaks .noise and ran out of memory in one of the model's .ac blocks,
  and out of the model's blocks, which start from nodesets that KLU refuses on the
  amplifier's resistor-only nodes.
- The model bench runs its blocks side by side where they don't wait on each
  other, four at most (BLOCK_WORKERS). A fault runs its row's points one after
  another, so the LO bias fault's ten model runs had set the faults phase: 72 s
  each, 733 s in all, in the CI run of commit e23b327. A model run at slow_hot in
  HL now takes 37 s of wall time and 69 CPU-seconds, extraction included, and its
  figures are unchanged to the digit at typical in both ranges.
- conv and compress stop at 75 ns, as above.

One run of each of the longest benches, rerun alone from its run folder of the CI
run of commit c950784 on an idle machine (ngspice 45, one thread, core and bias
extracted):

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-seconds
   * - conv, typical, LP (75 ns, KLU)
     - 18.6
   * - model, slow_hot, HL (``signoff sim``, extraction included)
     - 69.1 (36.6 s of wall time)
   * - wake, slow_hot, HL (static, bias-alone and wake runs)
     - 71.4
   * - off, typical, LP (an .op)
     - 0.6

.. list-table::
   :header-rows: 1

   * - CI run (.ci/run on a clean clone, empty HOME, 8 cores)
     - Wall time
     - Rows
     - Faults
   * - 1b0e967, paired mirror, 75 ns conv, with another worker's runs beside it
     - 1608 s
     - 736 s
     - 845 s
   * - e23b327, 31-finger mirror, KLU
     - 1296 s
     - 537 s
     - 733 s
   * - c950784, model blocks side by side
     - 951 s (15.8 min)
     - 536 s
     - 388 s
   * - 3726717, documents only after c950784
     - 958 s (16.0 min)
     - 543 s
     - 390 s

The run of commit 1b0e967 also lost the LO bias fault (see "Design failures",
"P1dB under the LO bias fault"). In the run of commit c950784 the faults phase ran
388 s and the rows are CPU-bound again (5,855 CPU-seconds of user time for the
whole CI).

With every cell extracted, each run carries the coupling's MIM plates and the
amplifier's and bleeds' fingers with their wiring. One run of each bench, rerun
alone from its run folder of ``signoff sim signoff/sylmix.toml BENCH`` on commit
97fa4fd on an idle machine (ngspice 45, one thread):

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-seconds, every cell extracted
     - Core and bias extracted (c950784)
   * - conv, typical, LP
     - 21.7
     - 18.6
   * - compress, typical, HL (two runs)
     - 42.7
     -
   * - s11, typical, LP
     - 45.4 (100 ns); 22.9 at 75 ns with KLU (below)
     -
   * - ranges, typical
     - 5.1
     -
   * - cmfb_loop, typical, HL
     - 1.6
     -
   * - cmfb_start, slow_cold, HL
     - 4.8
     -
   * - off, typical, LP
     - 0.6
     - 0.6
   * - wake, slow_hot, HL
     - 82.8
     - 71.4
   * - model, slow_hot, HL (``signoff sim``, extraction included)
     - 76.1 (37.5 s of wall time)
     - 69.1 (36.6 s)

s11 grew most: its .ac solves the extracted coupling's plates and leads at every
frequency point. The three new leaf configurations take about 10 s of wall time
each with their faults, beside the top configuration.

The first CI run with every cell extracted went over the budget, and the s11 deck
was cut next.

.. list-table::
   :header-rows: 1

   * - CI run (.ci/run on a clean clone, empty HOME, 8 cores)
     - Wall time
     - Rows
     - Faults
   * - 97fa4fd, every cell extracted
     - 1206 s (20.1 min)
     - 672 s
     - 507 s
   * - 48b41ce, s11 at 75 ns with KLU
     - 1157 s (19.3 min)
     - 696 s
     - 429 s
   * - 795275f, documents only
     - 978 s (16.3 min)
     - 604 s
     - 343 s

In the run of commit 97fa4fd the faults phase ended with the input-match fault
(quarter_sink_mirror), which reruns s11 at its ten points one after another, each
at 45 CPU-seconds, behind the LO bias fault's ten model runs (432 s). The s11 deck
now stops at 75 ns with KLU and measure.py reads the three tones over 25 to 75 ns
(S11_WINDOW). At slow_hot and fast_cold in both ranges on commit 97fa4fd the
figures stayed within 0.011 dB of the 100 ns deck's (50 to 100 ns), the .ac check
was equal to the digit, and a run took 22 CPU-seconds against 45. A 15 ps largest
step in conv, tried for the rows, moved HL gain at fast_cold by 0.16 dB and was
left out.

In the run of commit 48b41ce the faults phase ended with the LO bias fault, whose
ten model runs follow one another at about 43 s each, and KLU in the model's two
transient blocks gave no time back (a model run at slow_hot in HL took 39.3 s of
wall time with it, against 37.5 s without), so it was left out. The rows are
CPU-bound at about 5,500 CPU-seconds, conv's 110 runs making some 2,400 of them,
and that is where the next cut must come from. The margin under 20 minutes was
43 s in that run and 222 s in the run of commit 795275f, whose circuits and
benches are the same.

Results across corners
----------------------

The CI run of commit 48b41ce on 2026-12-25 (.ci/run on a clean clone with an empty
HOME) judged every row at every corner with every cell drawn and extracted. The
datasheet's row table is written from it. Every binding row is met, and only the
project's noise goal (nf_dsb_lp_goal, 11.77 dB against 11 dB) is not. The least
margins are the following.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
   * - gain_lp
     - 10.86 dB
     - fast_cold
     - at least 8 dB
   * - gain_lp_lo
     - 9.76 dB
     - fast_hot, -12 dBm LO
     - at least 8 dB
   * - gain_hl_lo
     - 5.23 dB
     - fast_cold, -12 dBm LO
     - at least 4 dB
   * - s11
     - -9.52 dB
     - slow_hot, LP
     - at most -8 dB
   * - power_lp
     - 1.394 mW
     - typical
     - at most 1.5 mW
   * - mismatch_gain_lp
     - 11.10 dB
     - slow_hot
     - at least 7 dB
   * - mismatch_offset_lp
     - 4.07 mV
     - slow_hot
     - within 40 mV
   * - iip3_hl (model)
     - -7.23 dBm
     - slow_hot
     - at least -17 dBm
   * - headroom_fast_hot_low_supply
     - 11.0 mV
     - fast_hot at 1.08 V
     - at least 0 mV
   * - cmfb_loop_gain
     - 21.56 dB
     - fast_hot, HL
     - at least 20 dB
   * - if_common_mode
     - 0.452 V
     - slow_cold, HL
     - 0.4 to 0.85 V
   * - off_current
     - 0.046 uA
     - typical, HL
     - at most 1 uA
   * - wake_gain_lp
     - +0.19 dB
     - slow_hot
     - within 0.5 dB

Against the CI run of commit c950784 (core and bias extracted, the other cells
schematic, sixteen bleed fingers), LP gain at typical fell from 11.74 to 11.65 dB and
HL gain from 8.28 to 8.06 dB, with the narrower bleeds (see "The bleeds' noise") and
the drawn coupling together. S11 at slow_hot in LP went from -9.77 to -9.52 dB with the drawn coupling,
whose top plates and leads put 12.8 fF on the RF node. The largest mismatch offset
rose from 2.96 to 4.07 mV, and the bleeds, at half their area, now mismatch about 1.4
times as much as before. The loop gain at fast_hot in HL fell from 24.3 to
21.6 dB with the narrower bleeds.

The aims for this work were LP gain of 10 dB or more and S11 of -10 dB or better
at every corner on the extracted core, and power_lp at most 1.4 mW. LP gain is
10.86 dB or more and power_lp 1.394 mW, so both are met. S11 misses its aim by
0.48 dB at slow_hot in LP (-9.52 dB), where M1's gm/ID falls with temperature and
the drawn coupling adds its plate and lead capacitance; the two ways to close it
(a wider M1, or more current, which the power aim no longer allows) were tried
before and rejected (see "Design failures"). The locked row (-8 dB) keeps 1.5 dB.
The power-down's aim of a 1 us wake time is not met: vb_cg takes 2.4 to 3.7 us to
come within 5 mV, over the five corners (see "Wake-up").

HL gain is lowest at the fast corners, where rsil is 14 % low, the HL load is
halved as well and the loop is idle.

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

Mirror fingers in pairs
  A common-centroid mirror needs its fingers in pairs on a shared drain, and the
  old counts (6, 3, 11 and 11 fingers) were odd. Halving the fingers to 13.5 um at
  twice the count kept the area, but the diode's VGS fell by 0.1 V, and the legs
  ran 1.4 % high through the larger VDS difference between the diode and its legs
  (an .op of the mirror alone at typical, with the legs at the core's voltages).
  On the schematic M1 then carried 704 uA against 677 uA, and HL gain fell by up to
  0.19 dB. At 27 um and twice the count the legs are within 0.6 % of the old ones,
  M1 carries 680 uA, and every row figure of ``signoff sim signoff/sylmix.toml
  ranges conv --schematic`` at typical, slow_cold and fast_hot stayed within
  0.08 dB of gain, 2.2 mV of headroom and 0.02 mW of power of the odd-count
  mirror, the row-end dummies of the replicas included. The mirror's area doubled.

Mirror back to odd counts
  Once the bias was extracted, every finger became a device of its own, and one
  conv run at typical in LP took 25.9 CPU-s against 16.1 s with the schematic
  bias. The mirror is back at 6, 3, 11 and 11 fingers of 27 um. Fingers still
  share drain strips in pairs, so each odd device has one finger whose drain strip
  ends a diffusion. The row therefore has two breaks, with those single fingers
  beside them and a dummy at each end of the row:

  .. code-block:: text

     x ss hh dd hh h | s cc ss dd ss hh ss hh c | dd ss hh x

  Here d is xmp_d, c xmp_cg, s xmp_sink, h xmp_sink2 and x a dummy. With breaks of
  whole finger pitches the diode's three pairs cannot share a centroid with the odd
  devices, so the second break is half a pitch wider (strip to strip 1.32 um against
  0.88 um). All four centroids then fall on one point, 0.22 um west of the row's
  middle. The same conv run takes 23.0 CPU-s. Of the 6.9 s that remain over the
  schematic bias, 3.5 s go to loading the matrix (33 finger devices against four)
  and 2.7 s to factoring it, because the bias's coupling capacitances raise the
  circuit's fill-in from 1307 to 3253 entries. The LP gain is 11.74 dB and the
  power 1.394 mW, against 11.75 dB and 1.399 mW with the paired mirror. The
  sink-to-lo ratio of the bias row is 3.79 to 3.96 over the five corners, M1
  carries 677 uA at typical, and the bias cell is 61.9 by 69.7 um (4309 um2
  against 4664 um2).

Replica leads at the M2 row's end
  The first drawn core with the replicas placed the replica M1 of the vb_sink leg
  only one via pitch from the M2 row's rsink strip, and LVS found rsink shorted to
  vss: the via pad of its lead on the rsink track overlapped the contact of the M2
  row's end dummy strap, which sits on the row's outer vss strip. The M1 row now
  stands so that both replica leads pass that strip by at least 0.4 um, pad
  included (LEAD_CLEARANCE in layout/sylmix_core.py).

P1dB under the LO bias fault
  The first CI run with the bias extracted (commit 1b0e967) lost the LO bias
  fault: under it, the model at typical in LP found no input power below +10 dBm
  at which its cubics took 1 dB off the gain, and the bench stopped, so
  model_gain_agreement had no value there and signoff could not count the fault as
  caught. A P1dB that is never reached is now left out of the model's figures with
  its reason on stderr, and the other figures are printed. No row reads P1dB, and at
  every clean point it is found as before.

Switch dummies on the common node
  The first drawn switch array ended in dummies with their gate and both sides on
  com, which LVS drops. The extractor then gave one dummy's unshared side the whole
  common node's junction (72.6 um2 and 735 um of perimeter) on top of each finger's
  own share, and LP gain at slow_hot (M2 then at L = 0.25 um) fell from 10.96 dB
  (the schematic with the loads split as drawn) to 9.58 dB; with those two dummy
  lines deleted from the extracted netlist it was 10.51 dB. The dummies are now off
  devices, gate and outer side on vss, and stand in the switch schematic as xdum.

M2 in triode at the crossing of fast transistors with 1.08 V
  The first crossings run left M2 1.3 mV into triode in HL at ff, 1.08 V, 85 C,
  with 96/0.25 um. At L = 0.2 um it kept 6.7 mV, and the RF node raised by 8 mV
  (31.5 kohm under the replica) gave 14.4 mV. The case is now the project row
  headroom_fast_hot_low_supply.

Headroom and margin trade studies
  On the schematic, while the corners were closed: M2 at L = 0.5 um (128, 160 and
  200 um wide) and at 128/0.35 um needed more drain junction on the RF node for
  the same VDSsat than the short device and were not kept; M1 at 240 um brought
  S11 at slow_hot to only -10.00 dB; 9 % more M1 current took power_lp to 1.45 mW
  and cost 0.5 dB of gain through the load drop; 24 um follower sinks, for more
  VDS, cost 0.7 dB. None was kept.

Device probes on the extracted core
  The first conv run with the extracted core stopped at its operating point,
  because it printed M1's and M2's currents through their schematic instance
  names, and the extracted core names its fingers X0 to X123. conv now prints
  node voltages only, and the ranges bench prints M1's and M2's currents from its
  observer copies of the core blocks, whose names do not change with extraction.

Model's first load block
  The model's first load block fed the loads an IF current alone, and its gain
  read 0.4 to 1.4 dB above the conv bench, most at slow_hot in HL, where the
  model_gain_agreement row allows 1 dB. The load nodes also carry an RF common
  mode as large as the IF signal, which the LO ripple on the switches and
  followers mixes down. The block now injects the switches' currents at every LO
  harmonic from -2 to +2, and the error is within 0.2 dB at every corner (model
  notes).

Follower-sink fault aimed at IIP3
  The follower sinks at an eighth were meant to fail iip3_hl and compression_hl,
  on the premise that the buffer clips. At 23 uA the followers sit in weak
  inversion, where the transfer is soft (an atanh), and their intercept can't
  fall below about -18 dBm at the RF port however small the sink. The model gave
  -10.3 dBm at typical and -11.5 dBm at slow_hot, and the compress bench -0.22 dB
  and -0.39 dB. The fault instead costs 8.3 dB of LP gain, which gain_lp catches.
  Both model-side entries stay in as listed misses (signoff/pending), and the
  working is in the patch's header.

Model's P1dB from one summed cubic
  The model first took P1dB from the sum of the front end's and the buffer's
  third-order terms. At fast_cold in HL the load block's term expands the gain and
  outweighs the front end's, so the sum never took 1 dB off and the bench stopped
  with no figure there. P1dB now cascades the two stages, each with its own term
  and the buffer driven by the front end's compressed output, and searches for
  the first 1 dB crossing (-8.6 dBm at fast_cold in HL in the CI run of commit
  9bbba2d).

First bleeds in triode
  The first bleeds were 40/0.3 um with the loads held at vdd/6 below vdd. At
  slow_hot they had 0.18 V across them against a VDSsat of 0.23 V, and their
  output conductance (0.27 mS in LP) in parallel with RL cost more than the
  switches gained: LP gain at slow_hot was 10.21 dB against 10.76 dB with the
  loads alone. In HL the amplifier ran out of output swing and the loads sat
  19 mV below target. The bleeds are now 160/0.5 um in weak to moderate
  inversion (VDSsat 0.17 V, 69 uS), and the target went to vdd/5, which gives
  them 0.216 V at 1.08 V. LP gain at slow_hot rose to 11.59 dB on the schematic.

HL with a weak LO at the fast corners
  With the loop in, HL gain with a -12 dBm LO was 4.12 dB at fast_cold and
  4.30 dB at fast_hot on the schematic, against the 4 dB of gain_hl_lo. There
  the loads alone drop less than vdd/5, so the loop is idle and can't help. The
  2 pF coupling capacitors (33 ohm at 2.38 GHz) in series with the gates were
  costing swing. At 4 pF the same cases gave 4.79 and 5.19 dB.

An LO power that never reached the deck
  conv first wrote its LO as ``sqrt(0.8*pwr(10, lo_dbm/10))/2``. signoff checks
  that a parameter set by ``--at`` is used in the deck, reads the expression
  only up to its first space, and refused ``--at lo_dbm`` with "never uses
  {lo_dbm}". The decks now write the expression without spaces.

Circuit faults aimed at the model
  The model is built from block runs of the same netlists, top-level wiring
  included, so most slips move the model and the transistors together. Driving
  the load's range switches from the pin itself (RL2 across the loads in LP,
  missing in HL) was worked first: the bleeds take up HL's larger drop, HL's
  load nodes go from 470 to 611 ohm, the model's IIP3 moves only from -7.3 to
  -7.9 dBm at slow_hot and gain_error_db stays within 0.26 dB. The IF common mode
  between the ranges moves by up to 119 mV, so range_if_cm catches it. One LO
  bias resistor returned to vb_cg offsets the gates by 0.10 V and puts
  gain_error_db at 0.9 to 1.0 dB, too near the row's edge to be a test. Returned
  to vb_sink, the offset is 0.43 V, the pair stops commutating and the model, which
  evaluates its frozen LO states about the pair's balance, misses by 12 to 21 dB.
  Both kept faults carry their working in their headers.

Run digests and the drawn core's date
  ``make model_check`` refuses to compare runs of different circuits, by a digest
  of the schematics and the drawn cells' GDS. Its first run failed on P1dB, because gdstk
  writes the time of writing into the GDS header and every ``make layout`` changed
  the digest. The layout scripts now write a fixed date, so the same script
  always writes the same bytes, and the sweeps were rerun.

CI over 30 minutes
  The CI run of commit 1992f17 (.ci/run on a clean clone with an empty HOME, 8
  cores) took 1988 s, of which ``signoff run signoff/sylmix.toml`` spent 816 s on
  the rows and 1138 s on the faults. A fault reruns its row at every corner, one run
  after another on one core, and the LO bias fault, aimed at model_gain_agreement,
  ran the model's ten runs that way, each with its front-end two-tone at 100 ns and
  a 5 ps step, while the rows' conv and compress ran 150 ns. conv and compress were
  cut to 100 ns, read over 50 to 100 ns, and the front-end two-tone to 75 ns with a
  10 ps step, read over 25 to 75 ns. conv and compress have since been cut to 75 ns.
  The evidence that the figures hold is under "Simulation time". The CI run of
  commit 5c891aa then took 977 s, 432 s on the rows and 522 s on the faults.

Operating point table with the RF pad open
  tools/op_table.py leaves the rf port open to read the RF node's capacitance.
  With no DC path on the pad side the .op failed and ngspice fell back to a
  transient operating point without saying so. 1 Gohm from the pad to ground
  gives it a DC path, and every figure stayed the same to three decimals.

Wake run at the default truncation tolerance
  The first wake run left the step to ngspice's truncation error at its default
  trtol of 7 once the RF and LO had started. Its window read 0.09 dB more gain at
  slow_hot in LP than the run at trtol=1, and conv's 100 ns with the free step read
  0.055 dB more than with the 10 ps step. The wake run now sets trtol=1, which puts
  conv's free-step gain within 0.001 dB of the 10 ps run.

An option set before a reset
  The wake deck first set ``option trtol=1`` before the ``reset`` that applies the
  wake run's parameters. The reset drops options set by command, so the window
  gave the default-trtol figures to the last digit. The option now follows the
  reset.

A planted slip that took its probe with it
  The power-down fault was first written to delete the sense string's footer. The
  off bench reads each string's current from its footer, so the patched run would
  stop on a probe of a missing device, which is no catch. It was changed before it
  ran: the fault now ties that footer's gate to vdd, which keeps the device and
  draws 5.1 uA with en low.

Probes into a drawn amplifier
  The off bench read each string's current from its footer's device probe. Once the
  amplifier was drawn, the extracted netlist held no device of that name, ngspice
  voided the run and off_current went unmeasured. The bench now reads each string
  from the voltage across its lower three units, taken at taps that the extracted
  cell keeps by name, over one rhigh unit measured on its own supply.

Dummies left in LVS
  The amplifier's first layout gave its pair dummies their gates on cm and one
  mirror dummy its gate on da, with both strips on another net, so LVS kept them as
  extra devices. Every dummy now has its gate on its own strip net, and LVS drops it
  as shorted.

A servo that found a second solution
  The bleed bench's first servo for vb_bleed had no bound and settled with the gate
  15 V above vdd, where bleed_to_copy read 0.65. The servo is now held by a tanh
  within 0.4 V of vdd less 0.45 V, and ngspice reaches the operating point by
  source stepping at every corner.

A lead short of its plate
  The coupling's first TopMetal1 leads from the LO gates' via stacks stopped 2 um
  short of the capacitors' top plates (a sign slip), and LVS found lo_gp and lo_gn
  open. A vb_cg and vb_lo track also sat 1.57 um from the bypass plates' TopMetal1
  (TM1.b). Both were redrawn before the cell was signed.

CI over 20 minutes with every cell extracted
  The first CI run with the coupling, the amplifier and the bleeds extracted (commit
  97fa4fd) took 1206 s. The extracted coupling had doubled s11's CPU time, and the
  input-match fault, which reruns s11 at ten points one after another, set the end of
  the faults phase. The s11 deck now stops at 75 ns with KLU, which halved its time
  with the figures within 0.011 dB, and the run of commit 48b41ce took 1157 s (see
  "Simulation time").

Two vias too close at the amplifier's diode
  The mirror diode's gate lead and its drain lead first landed two vias 0.4 um apart
  on the da track (V1.b). The gate pad now joins the drain's lead in Metal1, so da
  lands once.

Operating point lost under an .ac
  The coupling bench first printed the LO bias resistances after its .ac, by which
  time the .op's vectors were gone, and the figures came out empty. They are now
  printed before the .ac runs.
