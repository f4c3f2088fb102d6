.. Written by tools/model_check.py. Two tones of -25 dBm a tone: `signoff sim tools/datasheet.toml two_tone --corner typical,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 6 --out build/model_check/two_tone --at ptone_dbm=-25 --at range_hl=0,1` on 2026-12-25 11:18 UTC; model runs on 2026-12-25 11:16 UTC.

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
     - -8.30
     - -8.37
     - +0.07
     - 11.34
     - 11.25
     - +0.09
   * - typical
     - HL
     - -5.06
     - -5.04
     - -0.02
     - 8.06
     - 8.06
     - -0.00
   * - slow_cold
     - LP
     - -9.20
     - -9.37
     - +0.17
     - 11.57
     - 11.43
     - +0.13
   * - slow_cold
     - HL
     - -5.69
     - -5.84
     - +0.15
     - 8.42
     - 8.37
     - +0.05
   * - slow_hot
     - LP
     - -9.55
     - -9.15
     - -0.40
     - 10.99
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
     - -8.03
     - -8.20
     - +0.16
     - 10.63
     - 10.48
     - +0.15
   * - fast_cold
     - HL
     - -0.77
     - -1.95
     - +1.19
     - 6.34
     - 6.33
     - +0.01
   * - fast_hot
     - LP
     - -7.52
     - -7.57
     - +0.05
     - 10.76
     - 10.72
     - +0.04
   * - fast_hot
     - HL
     - -4.34
     - -4.28
     - -0.05
     - 7.25
     - 7.28
     - -0.03
