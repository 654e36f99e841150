Crossings
=========

The five sign-off corners pair slow devices with wcs passives and fast devices with bcs passives. The crossings pair them the other way round, each at low supply and hot and at high supply and cold, so that a block which relies on its devices and passives moving together shows it. ``make crossings`` writes ``build/crossings.toml`` from the project's configuration (``ondalo/crossings.py``), runs the term, loop, control, current, powerup and sparam benches there once, without mismatch, and prints the table below. Rows bound at typical only are printed against their bound for information.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Passives
     - vdd
     - Temperature
   * - ss_bcs_hot
     - ss
     - bcs
     - 3.0 V
     - 105 C
   * - ss_bcs_cold
     - ss
     - bcs
     - 3.6 V
     - -40 C
   * - ff_wcs_hot
     - ff
     - wcs
     - 3.0 V
     - 105 C
   * - ff_wcs_cold
     - ff
     - wcs
     - 3.6 V
     - -40 C

Schematic, before drawing
-------------------------

Run on 2026-12-22 on the first-cut schematics (commit "README: sign-off run time") with the benches of commit "Power-up bench: tighter current tolerance; control-path fault planted in the DAC schematic and layout together". Every figure comes from the schematic.

Two faults came out of the first runs. The benches had run at 3.3 V at every corner, because each deck set vdd after the corner did, and the powerup bench stopped with "timestep too small" at node b0 with ff devices and wcs passives. Both are described in the design failures. In the run recorded here the power-up figures have no value, because one of the ten power-up runs at ff_wcs_hot stopped that way. The worst values that the other runs printed are given in their place, marked with an asterisk. The stop was traced to the buffer oscillating while vref ramps, which the replica bias of the drawn buffer removes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_bcs_hot
     - ss_bcs_cold
     - ff_wcs_hot
     - ff_wcs_cold
   * - range_tt
     - at least 9 dB (typical only)
     - 13.6095
     - 17.0035
     - 13.5542
     - 17.0164
   * - range
     - at least 4 dB
     - 13.6095
     - 17.0035
     - 13.5542
     - 17.0164
   * - il_code0
     - at most 3 dB
     - 1.2823
     - 1.2733
     - 1.3496
     - 1.3448
   * - s21_code15
     - at most -7 dB
     - -13.9328
     - -16.6624
     - -14.0262
     - -16.8868
   * - s21_code15_90_tt
     - at most -12 dB (typical only)
     - -14.7428
     - -18.1309
     - -14.7355
     - -18.1948
   * - s21_code15_90_stretch
     - at most -16 dB (typical only)
     - -14.7428
     - -18.1309
     - -14.7355
     - -18.1948
   * - rl_min
     - at least 10 dB
     - 26.8977
     - 26.7647
     - 26.6086
     - 26.4908
   * - rise_max
     - at most 0.05 dB
     - -0.7734
     - -0.1583
     - -0.5841
     - -0.8997
   * - fall_min_tt
     - at least 0.2 dB (typical only)
     - 0.7734
     - 0.1583
     - 0.5841
     - 0.8997
   * - ron_code15
     - at least 50 Ohm
     - 70.6089
     - 60.8246
     - 71.4175
     - 61.7321
   * - current_tt
     - at most 12 uA (typical only)
     - 9.49772
     - 8.35637
     - 6.69906
     - 5.69922
   * - pm
     - at least 55 deg
     - 66.2692
     - 80.5971
     - 76.7034
     - 92.9649
   * - gate_low
     - at most 0.15 V
     - 0.00938789
     - 0.00417206
     - 0.00669929
     - 0.00333572
   * - gate_top
     - at least 0 and at most 20 mV
     - 1.75534
     - 1.10177
     - 1.84755
     - 1.08787
   * - gate_peak
     - at most 1.32 V
     - 1.2020*
     - 1.2022*
     - 1.2010* (one run stopped)
     - 1.2015*
   * - start_up
     - at least 0 and at most 10 mV
     - 0.0330*
     - 0.0284*
     - 0.0291* (one run stopped)
     - 0.0262*


Every other row is met at every crossing. The rows bound at typical only are printed for information. Their figures stay within those bounds except fall_min_tt at ss_bcs_cold (0.158 dB against 0.2 dB) and the -16 dB stretch bound at both hot crossings (-14.74 dB).

Extracted core, after drawing
-----------------------------

Run on 2026-12-23 at commit "Compress bench at 0.25 ps over eleven powers, to fit the extracted core in CI; channel row states it has no supply", with ``make crossings``. Every bench simulates extractions: the loop bench those of the leaves, the others that of the whole core. The buffer now has its replica bias, and the drain inductor is 255 pH. Every row is met at every crossing (11 of 11 items, 515 s), and every one of the 40 power-up runs finished.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_bcs_hot
     - ss_bcs_cold
     - ff_wcs_hot
     - ff_wcs_cold
   * - range_tt
     - at least 9 dB (typical only)
     - 13.2942
     - 16.5677
     - 12.9253
     - 15.962
   * - range
     - at least 4 dB
     - 13.2942
     - 16.5677
     - 12.9253
     - 15.962
   * - il_code0
     - at most 3 dB
     - 1.4514
     - 1.4496
     - 1.4794
     - 1.4819
   * - s21_code15
     - at most -7 dB
     - -13.8889
     - -16.6503
     - -13.5565
     - -16.1474
   * - s21_code15_90_tt
     - at most -12 dB (typical only)
     - -14.5615
     - -17.8349
     - -14.2188
     - -17.2584
   * - s21_code15_90_stretch
     - at most -16 dB (typical only)
     - -14.5615
     - -17.8349
     - -14.2188
     - -17.2584
   * - rl_min
     - at least 10 dB
     - 23.6539
     - 23.7095
     - 23.7253
     - 23.7659
   * - rise_max
     - at most 0.05 dB
     - -0.7535
     - -0.1673
     - -0.551
     - -0.8339
   * - fall_min_tt
     - at least 0.2 dB (typical only)
     - 0.7535
     - 0.1673
     - 0.551
     - 0.8339
   * - ron_code15
     - at least 50 Ohm
     - 70.9921
     - 61.1305
     - 71.828
     - 62.0539
   * - current_tt
     - at most 12 uA (typical only)
     - 10.73
     - 9.4929
     - 7.7046
     - 6.60805
   * - pm
     - at least 55 deg
     - 65.923
     - 80.9
     - 76.5473
     - 93.7315
   * - gate_low
     - at most 0.15 V
     - 0.00969471
     - 0.00438062
     - 0.00694386
     - 0.00354205
   * - gate_top
     - at least 0 and at most 20 mV
     - 1.86039
     - 1.16085
     - 1.95819
     - 1.15483
   * - gate_peak
     - at most 1.32 V
     - 1.201964
     - 1.202181
     - 1.201127
     - 1.20162
   * - start_up
     - at least 0 and at most 10 mV
     - 0.0159
     - 0.00080000000002
     - 0.0262
     - 0.0144


As on the schematic, fall_min_tt at ss_bcs_cold (0.167 dB) and the -16 dB stretch bound at the hot crossings (-14.22 dB at ff_wcs_hot) are outside bounds that hold at typical only. The control-path current reaches 10.73 uA at ss_bcs_hot, where the bcs rhigh string is at its lowest resistance, against the 12 uA that holds at typical. No block stops working at a crossing and no row is missed, so no crossing case is left open.
