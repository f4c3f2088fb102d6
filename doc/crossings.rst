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
that range, balanced or steered by a -6 dBm LO, with the device that sets it. The design
aims are at least 9.5 dB of LP gain and an S11 of -10 dB or better.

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
     - 10.13
     - 1.15
     - -11.05
     - n/a
     - 1.968
     - -8.1
     - 68.9 (M1)
     - none
     - none
   * - slow_cold_bcs
     - HL
     - 6.56
     - 1.82
     - -13.87
     - -0.06
     - (both)
     - (both)
     - 37.2 (M2)
     - none
     - none
   * - fast_hot_lv
     - LP
     - 10.33
     - 1.26
     - -10.11
     - n/a
     - 1.960
     - -3.8
     - 34.2 (M1)
     - none
     - none
   * - fast_hot_lv
     - HL
     - 6.90
     - 2.02
     - -13.83
     - -0.07
     - (both)
     - (both)
     - 15.1 (M2)
     - none
     - none
   * - fast_cold_lv
     - LP
     - 10.30
     - 1.25
     - -11.47
     - n/a
     - 1.970
     - -2.0
     - 60.5 (M1)
     - none
     - none
   * - fast_cold_lv
     - HL
     - 6.30
     - 2.00
     - -13.71
     - -0.04
     - (both)
     - (both)
     - 51.4 (M1)
     - none
     - none
   * - slow_hot_hv
     - LP
     - 12.64
     - 1.54
     - -10.40
     - n/a
     - 1.970
     - -3.8
     - 75.7 (M1)
     - none
     - none
   * - slow_hot_hv
     - HL
     - 9.44
     - 2.47
     - -14.20
     - -0.08
     - (both)
     - (both)
     - 64.1 (M1)
     - none
     - none

The other rows of the same runs follow, among them those at the ends of the reference-current
and LO ranges. A row that names its own corners is shown for information only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Setting
     - Value
     - Limit
     - Result
   * - slow_cold_bcs
     - compression_hl_iref
     - iref=22u, lo_dbm=-6, range_hl=1
     - -0.04
     - within 1 dB
     - met
   * - slow_cold_bcs
     - gain_hl_iref
     - iref=18u, range_hl=1
     - 6.32
     - at least 4 dB
     - met
   * - slow_cold_bcs
     - gain_hl_iref
     - iref=22u, range_hl=1
     - 6.69
     - at least 4 dB
     - met
   * - slow_cold_bcs
     - gain_hl_lo
     - lo_dbm=-12, range_hl=1
     - 5.82
     - at least 4 dB
     - met
   * - slow_cold_bcs
     - gain_hl_lo
     - lo_dbm=-6, range_hl=1
     - 6.69
     - at least 4 dB
     - met
   * - slow_cold_bcs
     - gain_lp_iref
     - iref=18u, range_hl=0
     - 9.67
     - at least 8 dB
     - met
   * - slow_cold_bcs
     - gain_lp_iref
     - iref=22u, range_hl=0
     - 10.51
     - at least 8 dB
     - met
   * - slow_cold_bcs
     - gain_lp_lo
     - lo_dbm=-12, range_hl=0
     - 9.71
     - at least 8 dB
     - met
   * - slow_cold_bcs
     - gain_lp_lo
     - lo_dbm=-6, range_hl=0
     - 10.32
     - at least 8 dB
     - met
   * - slow_cold_bcs
     - headroom_fast_hot_low_supply
     - vdd=1.08
     - 37.23
     - at least 0 mV
     - information
   * - slow_cold_bcs
     - if_common_mode
     - range_hl=0
     - 0.467
     - 0.4 to 0.85 V
     - met
   * - slow_cold_bcs
     - if_common_mode
     - range_hl=1
     - 0.459
     - 0.4 to 0.85 V
     - met
   * - fast_hot_lv
     - compression_hl_iref
     - iref=22u, lo_dbm=-6, range_hl=1
     - -0.07
     - within 1 dB
     - met
   * - fast_hot_lv
     - gain_hl_iref
     - iref=18u, range_hl=1
     - 6.82
     - at least 4 dB
     - met
   * - fast_hot_lv
     - gain_hl_iref
     - iref=22u, range_hl=1
     - 6.87
     - at least 4 dB
     - met
   * - fast_hot_lv
     - gain_hl_lo
     - lo_dbm=-12, range_hl=1
     - 5.05
     - at least 4 dB
     - met
   * - fast_hot_lv
     - gain_hl_lo
     - lo_dbm=-6, range_hl=1
     - 7.60
     - at least 4 dB
     - met
   * - fast_hot_lv
     - gain_lp_iref
     - iref=18u, range_hl=0
     - 9.95
     - at least 8 dB
     - met
   * - fast_hot_lv
     - gain_lp_iref
     - iref=22u, range_hl=0
     - 10.59
     - at least 8 dB
     - met
   * - fast_hot_lv
     - gain_lp_lo
     - lo_dbm=-12, range_hl=0
     - 9.12
     - at least 8 dB
     - met
   * - fast_hot_lv
     - gain_lp_lo
     - lo_dbm=-6, range_hl=0
     - 10.76
     - at least 8 dB
     - met
   * - fast_hot_lv
     - headroom_fast_hot_low_supply
     - vdd=1.08
     - 15.11
     - at least 0 mV
     - information
   * - fast_hot_lv
     - if_common_mode
     - range_hl=0
     - 0.609
     - 0.4 to 0.85 V
     - met
   * - fast_hot_lv
     - if_common_mode
     - range_hl=1
     - 0.605
     - 0.4 to 0.85 V
     - met
   * - fast_cold_lv
     - compression_hl_iref
     - iref=22u, lo_dbm=-6, range_hl=1
     - -0.03
     - within 1 dB
     - met
   * - fast_cold_lv
     - gain_hl_iref
     - iref=18u, range_hl=1
     - 6.15
     - at least 4 dB
     - met
   * - fast_cold_lv
     - gain_hl_iref
     - iref=22u, range_hl=1
     - 6.37
     - at least 4 dB
     - met
   * - fast_cold_lv
     - gain_hl_lo
     - lo_dbm=-12, range_hl=1
     - 5.43
     - at least 4 dB
     - met
   * - fast_cold_lv
     - gain_hl_lo
     - lo_dbm=-6, range_hl=1
     - 6.48
     - at least 4 dB
     - met
   * - fast_cold_lv
     - gain_lp_iref
     - iref=18u, range_hl=0
     - 9.88
     - at least 8 dB
     - met
   * - fast_cold_lv
     - gain_lp_iref
     - iref=22u, range_hl=0
     - 10.62
     - at least 8 dB
     - met
   * - fast_cold_lv
     - gain_lp_lo
     - lo_dbm=-12, range_hl=0
     - 9.81
     - at least 8 dB
     - met
   * - fast_cold_lv
     - gain_lp_lo
     - lo_dbm=-6, range_hl=0
     - 10.46
     - at least 8 dB
     - met
   * - fast_cold_lv
     - headroom_fast_hot_low_supply
     - vdd=1.08
     - 51.38
     - at least 0 mV
     - information
   * - fast_cold_lv
     - if_common_mode
     - range_hl=0
     - 0.540
     - 0.4 to 0.85 V
     - met
   * - fast_cold_lv
     - if_common_mode
     - range_hl=1
     - 0.538
     - 0.4 to 0.85 V
     - met
   * - slow_hot_hv
     - compression_hl_iref
     - iref=22u, lo_dbm=-6, range_hl=1
     - -0.08
     - within 1 dB
     - met
   * - slow_hot_hv
     - gain_hl_iref
     - iref=18u, range_hl=1
     - 9.37
     - at least 4 dB
     - met
   * - slow_hot_hv
     - gain_hl_iref
     - iref=22u, range_hl=1
     - 9.42
     - at least 4 dB
     - met
   * - slow_hot_hv
     - gain_hl_lo
     - lo_dbm=-12, range_hl=1
     - 7.48
     - at least 4 dB
     - met
   * - slow_hot_hv
     - gain_hl_lo
     - lo_dbm=-6, range_hl=1
     - 10.18
     - at least 4 dB
     - met
   * - slow_hot_hv
     - gain_lp_iref
     - iref=18u, range_hl=0
     - 12.28
     - at least 8 dB
     - met
   * - slow_hot_hv
     - gain_lp_iref
     - iref=22u, range_hl=0
     - 12.90
     - at least 8 dB
     - met
   * - slow_hot_hv
     - gain_lp_lo
     - lo_dbm=-12, range_hl=0
     - 11.44
     - at least 8 dB
     - met
   * - slow_hot_hv
     - gain_lp_lo
     - lo_dbm=-6, range_hl=0
     - 13.08
     - at least 8 dB
     - met
   * - slow_hot_hv
     - headroom_fast_hot_low_supply
     - vdd=1.08
     - 48.61
     - at least 0 mV
     - information
   * - slow_hot_hv
     - if_common_mode
     - range_hl=0
     - 0.703
     - 0.4 to 0.85 V
     - met
   * - slow_hot_hv
     - if_common_mode
     - range_hl=1
     - 0.699
     - 0.4 to 0.85 V
     - met
