.. Written by tools/model_check.py. Two tones of -25 dBm a tone: `signoff sim tools/datasheet.toml two_tone --corner typical,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 6 --out build/model_check/two_tone --at ptone_dbm=-25 --at range_hl=0,1` on 2026-12-25 08:23 UTC; model runs on 2026-12-25 08:20 UTC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - IIP3, model (dBm)
     - IIP3, two tones (dBm)
     - Difference (dB)
     - Gain, model (dB)
     - Gain, two tones (dB)
     - Difference (dB)
   * - typical
     - LP
     - -8.32
     - -8.37
     - +0.04
     - 11.34
     - 11.25
     - +0.09
   * - typical
     - HL
     - -5.07
     - -5.04
     - -0.03
     - 8.06
     - 8.06
     - -0.00
   * - slow_cold
     - LP
     - -9.22
     - -9.37
     - +0.14
     - 11.56
     - 11.43
     - +0.13
   * - slow_cold
     - HL
     - -5.71
     - -5.84
     - +0.13
     - 8.42
     - 8.37
     - +0.05
   * - slow_hot
     - LP
     - -9.56
     - -9.15
     - -0.41
     - 10.98
     - 11.01
     - -0.03
   * - slow_hot
     - HL
     - -7.26
     - -6.70
     - -0.56
     - 8.16
     - 8.26
     - -0.10
   * - fast_cold
     - LP
     - -8.07
     - -8.20
     - +0.13
     - 10.63
     - 10.48
     - +0.15
   * - fast_cold
     - HL
     - -0.79
     - -1.95
     - +1.17
     - 6.34
     - 6.33
     - +0.01
   * - fast_hot
     - LP
     - -7.54
     - -7.57
     - +0.03
     - 10.76
     - 10.72
     - +0.04
   * - fast_hot
     - HL
     - -4.34
     - -4.28
     - -0.06
     - 7.26
     - 7.28
     - -0.03
