Corner crossings
~~~~~~~~~~~~~~~~

The locked corners pair slow with cold or hot at 1.08 V and fast with 1.32 V. The crossings
below take other combinations from the same ranges. Every bench runs once at each of them,
with the extracted core, through tools/crossings.toml (``make crossings``, outside CI).
This table is written by tools/crossings_table.py from those runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - rsil, MIM, HBT
   * - slow_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - fast_hot_lv
     - ff
     - 1.08
     - 85
     - bcs
   * - fast_cold_lv
     - ff
     - 1.08
     - -40
     - bcs
   * - slow_hot_hv
     - ss
     - 1.32
     - 85
     - wcs

A figure in bold misses its row. Power is printed for information, since its rows hold at
the typical corner only. M1 ratio and IF common-mode shift compare the two ranges in one
operating point, so they stand on the LP line. Headroom is the smallest VDS less VDSsat in
that range, with the device that sets it. The design aims are at least
9.5 dB of LP gain and an S11 of -10 dB or better.

.. list-table::
   :header-rows: 2

   * - Crossing
     - Range
     - Gain (dB)
     - Power (mW)
     - S11 (dB)
     - Gain change (dB)
     - M1 ratio
     - IF common-mode shift (mV)
     - Headroom (mV)
     - Rows missed
     - Aims missed
   * - Limit
     -
     - at least 8 (LP), at least 0 (both)
     - typical only
     - at most -8
     - within 1 (HL)
     - 1.8 to 2.2
     - within 50
     - at least 0
     -
     -
   * - slow_cold_bcs
     - LP
     - 9.70
     - 1.13
     - -10.98
     - n/a
     - 1.968
     - -12.7
     - 69.0 (M1)
     - none
     - none
   * - slow_cold_bcs
     - HL
     - 5.51
     - 1.80
     - -13.78
     - -0.03
     - (both)
     - (both)
     - 37.2 (M2)
     - none
     - none
   * - fast_hot_lv
     - LP
     - 9.81
     - 1.23
     - -10.04
     - n/a
     - 1.960
     - -7.8
     - 26.5 (M1)
     - none
     - none
   * - fast_hot_lv
     - HL
     - 5.80
     - 1.99
     - -13.56
     - -0.07
     - (both)
     - (both)
     - 14.4 (M2)
     - none
     - none
   * - fast_cold_lv
     - LP
     - 9.84
     - 1.23
     - -11.38
     - n/a
     - 1.970
     - -9.1
     - 60.0 (M1)
     - none
     - none
   * - fast_cold_lv
     - HL
     - 5.15
     - 1.98
     - -13.62
     - -0.02
     - (both)
     - (both)
     - 50.5 (M1)
     - none
     - none
   * - slow_hot_hv
     - LP
     - 12.07
     - 1.49
     - -10.35
     - n/a
     - 1.970
     - -10.5
     - 65.3 (M1)
     - none
     - none
   * - slow_hot_hv
     - HL
     - 8.35
     - 2.43
     - -13.96
     - -0.07
     - (both)
     - (both)
     - 53.6 (M1)
     - none
     - none
