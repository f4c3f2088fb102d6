Sylmix model
============

The model (model/sylmix_model.py) predicts the conversion gain, IIP3, P1dB, IF offset
spread and DSB noise figure of the mixer from a handful of block simulations. It is
run by the command bench ``model`` (benches/model.py), which simulates every block on
the same netlists that the rows judge: the extracted sylmix_core, probed at its inner
nets, and the bias and coupling schematics, under the corner's header. The bench
prints gain_model_db, iip3_dbm, p1db_dbm, offset_sigma_mv, nf_dsb_db, gain_tran_db and
gain_error_db, and it exits non-zero when any simulation fails or prints no figure.
Nothing is cached: each corner and range is measured from scratch in about one CPU
minute.

Blocks
------

Each block is driven through its real source impedance and loaded by its next stage.
The RF port always sees 50 ohm, the LO ports 50 ohm each, and the IF the benches'
2 kohm and 0.5 pF.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Set-up
     - Parameters
   * - operating point
     - whole mixer at rest
     - node voltages, the load drop, the bleeds' current and gm
   * - LO path
     - .ac at 2.38 GHz from both LO sources, switches balanced
     - the differential swing at the gates and its phase
   * - steering
     - 41 frozen LO states, set by DC currents into the gates through the real
       bias resistors; load nodes held at their operating point; .op and .ac at
       2.44 GHz from the RF source
     - each switch's DC current and RF transadmittance against the gate voltage
   * - front-end two-tone
     - M1 with C_rf and M2 in place, the LO running, load nodes held; two tones of
       -25 dBm at 2.44 and 2.46 GHz, 75 ns transient (12.5 ps step) read over 25 to
       75 ns
     - third-order term of the switches' IF current (M1 and the commutation),
       and of their summed RF current (M1 alone, kept in model.json for reference)
   * - load two-tone
     - loads, followers and IF load with the LO running; the switches' signal
       currents of both tones, taken from the steering table, injected as
       sources at every LO harmonic from -2 to +2
     - IF volts per volt of EMF, and the third-order term of loads and buffer
   * - RF noise
     - switches balanced, load nodes held; .noise of the switches' current near
       the first, third and fifth LO harmonics, both sidebands
     - the RF side's noise current and the source's share of it
   * - IF noise
     - 11 frozen LO states, load nodes free at IF behind chokes; .noise at 60 MHz
     - IF noise of the switches, the LO bias network, the loads, the bleeds, the
       sense string and the buffer, device by device
   * - mismatch
     - 64 copies of one switch, follower and sink finger and of one whole bleed
       at their operating point, and of one rsil segment, with the kit's
       mismatch models
     - current spread of each finger, bleed and segment, and their gm

The load two-tone block needs the switches' currents at every LO harmonic, not just
the IF. The load nodes carry an RF common mode of the same size as the IF signal,
and the LO ripple on the switches and followers mixes it down as well. An earlier
block fed the loads an IF current alone and read 0.4 to 1.4 dB high, the most at
slow_hot in HL.

Equations
---------

With the gates frozen at a differential voltage vd, the switches split the RF current
as y_p(vd) and y_n(vd) per volt of EMF. The LO moves vd as A sin(theta), so the IF
current per volt of EMF is the first Fourier coefficient of y_p - y_n over the LO
period. The load two-tone block turns it into IF volts, and the conversion gain is
twice the IF per volt of EMF (the available voltage is half the EMF).

The LO is taken to swing about vd = 0, the pair's balance, because the coupling
capacitors and the two equal bias resistors centre it there. A DC offset between the
gates, such as a bias resistor returned to the wrong net, is outside the model: it
still sees a commutating pair where the transistors have stopped, and
model_gain_agreement catches the difference (the planted fault on vb_sink).

Each two-tone block gives its own third-order coefficient, a3/a1 per volt squared of
EMF, from the IM3 product and the two fundamentals taken as phasors, so that the
phases of M1, the switches and the buffer add as they do in the circuit. IIP3 comes
from the sum of the two coefficients. P1dB cascades them: the front end compresses
first, and the buffer then sees the front end's reduced output. A stage whose
coefficient expands the gain (the load block does at fast_cold in HL) holds the
other's compression back, so P1dB is searched for on a 0.1 dB grid and then
bisected. The model stays third order, so its gain curve is drawn only to 3 dB of
compression.

The offset spread adds five pairs in power: the switches (the gate offset times the
LO-averaged slope of the DC steering, into the IF transimpedance), the loads (the
rsil ratio error of the segments in use times their drop), the followers (their
gate offset), the sinks (their current error into the follower's output
resistance and the IF load), and the bleeds (their gate offset times their own gm,
a current error into the load nodes). Each pair's spread is one finger's divided by
the root of its finger count, except the bleeds'. Each bleed is one 160/0.5 um
instance of 16 fingers, which draws its length error once, so the block copies
whole 160/0.5/16 devices and takes their spread as it is. The load nodes'
impedance at the IF with the LO running stands in for their resistance, because it
holds the switches' and the bleeds' output conductance. Where the bleeds carry less
than 1 uA (fast_cold, where the loop turns them off) their term is zero.

The noise figure is an estimate. Near each odd LO harmonic the RF side's noise
current reaches the IF through that harmonic's coefficient of the steering. The
source is counted at 290 K at the first harmonic's two sidebands, which makes this
the DSB figure; its folding from the third and fifth harmonics counts as noise.

The switches and the LO bias network add IF noise while both switches conduct. The
loads, the PMOS bleeds, the sense string of the common-mode loop and the buffer add
theirs at every state, and more where one switch is off and leaves its load node
at a higher impedance. Each of these sources is averaged over the LO period from
the 11 states, with the gates at A sin(theta):

.. code-block:: text

   v_x^2 = mean over theta of v_x^2(|A sin(theta)|)

The sense string is every resistor that hangs from the load nodes down to the
supplies, and the bench finds it from the netlist. The loop's amplifier is left
out, since its noise reaches the loads only through the bleeds' gates, as common
mode. When the bleeds conduct, a noise state without their noise stops the model.

Agreement with the transistors
------------------------------

The model runs of ``make model_check`` on 2026-12-25 at 11:16 UTC (``signoff sim
signoff/sylmix.toml model`` at every corner, both ranges, the same bench and netlists
that the rows judge) gave the model's rows as below. gain_error_db is the model's gain
less the bench's own conv run on the same netlists. That run was then 100 ns long and
read over 50 to 100 ns. It now stops at 60 ns and is read over 10 to 60 ns, which moved
gain_tran_db by at most 0.016 dB at the five corners in both ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_error_db, LP
     - gain_error_db, HL
     - iip3_dbm, HL
     - nf_dsb_db, LP (estimate)
   * - typical
     - +0.10
     - -0.01
     - -5.06
     - 12.00
   * - slow_cold
     - +0.16
     - +0.04
     - -5.69
     - 10.46
   * - slow_hot
     - +0.01
     - -0.09
     - -7.26
     - 13.69
   * - fast_cold
     - +0.15
     - -0.01
     - -0.77
     - 9.26
   * - fast_hot
     - +0.04
     - -0.04
     - -4.34
     - 13.10

The gain agrees within 0.16 dB everywhere, against the 1 dB that model_gain_agreement
allows. IIP3 is lowest at slow_hot, where it keeps 9.7 dB on the -17 dBm row.

Before the common-mode loop the load block's third-order term at fast_cold in HL
expanded the gain and cancelled most of the front end's, and the model read +7.18 dBm
against +2.77 dBm from a whole-mixer two-tone transient, 4.4 dB optimistic. With the
loop and the 4 pF coupling the model reads -0.77 dBm there against -1.95 dBm, 1.2 dB
optimistic (next section).

Against whole-mixer runs
------------------------

``make model_check`` compares the model with whole-mixer runs that no row uses. At
every corner and in both ranges it runs the model bench and the two-tone transient of
``make two_tone`` at -25 dBm a tone, the level of the model's own two-tone blocks, and
compares IIP3 and the gain at the fundamentals. For the gain we take the model's
small-signal gain less the compression that its third-order terms give two tones of
that level, so both sides see the same drive. The check also compares P1dB at typical
with the gain sweep of ``make datasheet``, which must have run first, the offset
spread with a 30-sample mismatch run of the conv bench at slow_cold and slow_hot, and
the noise figure with the hand estimate of tools/noise_hand.py. The corner table is
written to build/model_check/iip3_corners.rst in the form used on this page.

Each run records a digest of the schematics and the drawn core, and a comparison
between runs of different circuits fails, because the design can move between them.
A model run takes about 58 CPU-seconds and a two-tone run about 33, so the ten of
each cost about 10 and 6 CPU-minutes. One corner can be checked on its own, and the
summary then fails the comparisons whose runs were left out:

.. code-block:: sh

   build/venv/bin/python3 tools/model_check.py run --corners slow_hot --jobs 2 model two_tone
   build/venv/bin/python3 tools/model_check.py summary --corners slow_hot

The tables come from ``make model_check`` on 2026-12-25: the model runs at 11:16 UTC,
the two-tone runs at 11:18 UTC, the mismatch run (``signoff sim signoff/sylmix.toml
conv`` at slow_cold and slow_hot, LP, 30 samples) at 11:19 UTC, the gain sweep of
``make datasheet`` at 11:10 UTC and the hand noise estimate at 11:22 UTC, all on the
extracted core. The corner table is written by tools/model_check.py.

.. include:: model_corners.rst

.. list-table::
   :header-rows: 1

   * - Figure
     - Range, corner
     - Model
     - Whole mixer or hand
     - Difference
   * - P1dB, input
     - LP, typical
     - -17.55 dBm
     - -17.69 dBm
     - +0.14 dB
   * - P1dB, input
     - HL, typical
     - -14.04 dBm
     - -14.50 dBm
     - +0.46 dB
   * - IF offset, one sigma
     - LP, slow_cold
     - 1.04 mV
     - 1.29 mV
     - -0.25 mV
   * - IF offset, one sigma
     - LP, slow_hot
     - 1.16 mV
     - 1.44 mV
     - -0.27 mV
   * - DSB noise figure
     - LP, typical
     - 12.00 dB
     - 7.91 to 10.43 dB (hand)
     - 1.6 dB above the hand's range

The model is slightly optimistic on linearity, most in HL. Two things are left
out. The load two-tone block is fed the switches' currents from a linear table, so
the switches' output conductance is modulated by the load swing only there, not
by the RF current. And a third-order model can't follow the fifth-order terms
that bend the HL gain curve above -16 dBm, which is why P1dB differs more than
IIP3. A first version of the front-end block held the switches balanced instead
of running the LO, and read IIP3 1.7 dB high in HL. Running the LO and reading the
switches' IF current put the commutation's own third-order term in.

The whole-mixer offsets come from 30 samples, so their sigma is known to about
13 %. The model reads 19 % low at both corners, just outside that. Against the
200-sample runs of ``make mismatch_tail`` (1.16 mV at slow_cold, 1.34 mV at slow_hot)
it reads 10 and 13 % low. Part of the gap is that the model refers every pair's
error through the load impedance at 60 MHz, 703 ohm at slow_hot in LP, where the
offset sees the DC value, 765 ohm.

The hand noise estimate, brought up to the loop (bleeds and sense string
included), gives 7.91 dB with its own conversion gain, which is 3.6 dB above the
simulated one, and 10.43 dB if that gap is taken as a loss ahead of the switches.
The model's 12.00 dB sits 1.6 dB above that range. The bleeds make 16.5 % of the
output noise by hand and 21.7 % in the model. Before the loop, with the model at
10.67 dB and the hand at 7.45 to 10.16 dB, the two split the noise as below; the
model found the RF side larger:

.. list-table::
   :header-rows: 1

   * - Source of noise, LP typical
     - Model
     - Hand
   * - 50 ohm source, RF and image
     - 8.6 %
     - 18.0 %
   * - RF side (M1, M2 and their network), all harmonics
     - 42.4 %
     - 25.6 %
   * - switching pair, both conducting
     - 11.9 %
     - 19.2 %
   * - LO bias network at the gates
     - 12.7 %
     - 11.2 %
   * - rsil loads
     - 16.3 %
     - 19.1 %
   * - followers and sinks
     - 8.0 %
     - 6.2 %

The source's folding from the third and fifth harmonics is 0.1 % in the model and
0.8 % by hand. The model's figures come from model.json of the typical LP run
above, split by noise_terms().

These runs predate the common-mode loop, and the hand estimate has no bleeds. With
the loop in, we ran the model bench in LP at typical and slow_hot on the extracted
core (``signoff sim signoff/sylmix.toml model --corner typical --at range_hl=0
--samples 0``, and the same at slow_hot, 2026-12-25), first with the IF noise of
the core and the LO bias network alone, then with the bleeds and the sense string
counted as well:

.. list-table::
   :header-rows: 1

   * - Corner, LP
     - nf_dsb_db, core alone
     - nf_dsb_db, bleeds and sense string counted
     - Bleeds' share
     - Sense string's share
   * - typical
     - 10.94 dB
     - 12.00 dB
     - 21.7 %
     - 0.1 %
   * - slow_hot
     - 12.18 dB
     - 13.69 dB
     - 29.3 %
     - 0.1 %

Each bleed gives 2.5 nV/rtHz at the IF at typical and 3.4 nV/rtHz at slow_hot with
the switches balanced, where the pair makes 17 % and 25 % of the IF noise power
that the model counts. Averaged over the LO period their share is larger, since a
switch that is off leaves its load node at a higher impedance. The stretch row's
22 dB keeps 8.3 dB at slow_hot.
