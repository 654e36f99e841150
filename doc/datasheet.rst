Ondalo datasheet
================

Ondalo is a 90 GHz Through-Load element for the built-in self-test port of a radar transceiver, in IHP SG13G2. It is a two-port that a 4-bit code sets anywhere from a through (code 0, 1.78 dB of loss at 90 GHz at tt) to a matched load (code 15, 16.68 dB of loss with both ports matched), in steps of about 1 dB. The control path draws 9.51 uA at tt, so the port can stay configured in mission mode.

The design
----------

A 3-dB backward coupled-line coupler takes the test signal at p1 (coupler port I). Its coupled and direct ports (II and III) are each loaded by a termination, a common-source sg13_lv_nmos with a 25 ohm rppd resistor in its source and a shunt inductor on its drain. p2 is the coupler's isolated port IV, so p2 receives only what the two terminations reflect, plus the coupler's own leak. With both devices in cutoff each drain is a high impedance, both waves are reflected almost fully and recombine at p2, and the element is a through whose loss is about two passes of the coupler. As the gate voltage rises, each channel conducts and the reflection falls. At code 15 both waves are mostly absorbed, so p1 and p2 are both matched and little reaches p2.

The drain inductor (320 pH) is tuned to the load state. At code 15 the drain looks like a resistance in parallel with about 9.6 fF at tt, and the inductor resonates that capacitance near 90 GHz, so the code 15 termination is nearly real. In the through state a reflection stays close to 1 in magnitude whatever its phase, so the inductor is detuned there at little cost.

The gate voltage comes from the core's own control path. A string of 120 equal rhigh units between vss and vref feeds a tree of hv transmission gates, and the code bits b3 to b0 pick one of 16 taps. The tree is addressed in reflected Gray code, so an idle subtree always holds the tap next to the selected one, and a code step whose bits switch together with fast edges does not pass through a third code (section Switching). An hv two-stage Miller amplifier wired as a follower copies the tap onto ctl. Its output stage pulls up from vref, so the buffer can't drive the gate above vref, and a diode from its first stage's output to ctl keeps that stage out of saturation at code 0. Two 40 kohm rhigh resistors carry ctl to the two gates (ga and gb), with 1 pF on ctl. At 90 GHz the gates float behind those resistors.

The taps are not equally spaced in voltage. From vss upwards the string's segments are 50, 6, 5, 5, 4, 4, 5, 4, 5, 5, 4, 6, 5, 6 and 6 units, so code 1 sits at 0.50 V, near the device threshold, and code 15 at vref. They were chosen from a sweep of \|S21\| against the gate voltage on the extracted termination (``make taps``), so that \|S21\| at 90 GHz falls in nearly equal dB steps at tt and never rises from one code to the next at any corner.

::

   p1 ── I ┌────────────────────┐ IV ── p2      coupler (SPICE model)
        da ┤ II             III ├ db
           └────────────────────┘
   Lda ────┤                    ├──── Ldb       drain inductors (SPICE model), 320 pH, Q 15
   r_da ───┤                    ├──── r_db      RF access (spice/access.sp), with
           │                    │               r_return and l_return to the RF ground
   ┌───────┴────────────────────┴─────────────┐
   │ term     MA, MB with rppd source resistors│
   │ gatenet  RGA, RGB to ga, gb; 1 pF on ctl  │  ondalo_core, drawn
   │ buffer   Miller follower, out = ctl       │
   │ dac      b3..b0 select a tap of vref      │
   └───────────────────────────────────────────┘

The element has no synthesised logic. The code bits are pins that drive transistor inverters inside the DAC, so there is no RTL, no logic flow and no logic fault.

The coupler, the drain inductors and the RF access are SPICE models outside the drawn core. The coupler is a ladder of eight coupled sections, a quarter wave at 90 GHz, with 0.6 dB of excess loss a pass at 90 GHz that rises as the square root of frequency, and 25 dB of isolation. Each inductor is 320 pH with a series resistance that gives Q 15 at 90 GHz (``spice/ind_drain.sp``). The access file holds what the capacitance-only extraction of the core can't show, the series resistance of each drain and source side and the resistance and inductance of the RF return that both terminations share (section RF access).

Pins
----

.. list-table:: Pins of the element (``spice/ondalo.sp``)
   :header-rows: 1
   :widths: 12 16 72

   * - Pin
     - Type
     - Function
   * - p1
     - RF, 50 ohm
     - Port 1, coupler port I
   * - p2
     - RF, 50 ohm
     - Port 2, coupler port IV (the isolated port)
   * - vdd
     - supply
     - 3.0 to 3.6 V, for the DAC tree, its inverters and the buffer
   * - vss
     - ground
     - Ground of the core. The coupler, the inductors and both RF ports return to the two vss pins on the core's RF edge.
   * - vref
     - reference input, loaded
     - 1.2 V. The top of the string and the gate voltage at code 15. It also feeds the buffer's pull-up, so its current changes with the code and peaks at code steps, and its source impedance must be 1.53 kohm or less (section Control-path current and vref).
   * - b3 to b0
     - digital in, vdd levels
     - Attenuation code, b3 the most significant bit. Code 0 is the through and code 15 the load. A step passes through no third code when the bits switch together with fast edges (the steps bench uses 100 ps through 1 kohm). With slow edges, such as 100 ns, a step that moves several bits at once (7 to 8) passes through lower codes.

Inside the element, da and db join the core's drains through the access to coupler ports II and III and to the inductors.

The drawn core (ondalo_core) has its pins on two edges. The RF edge to the north carries TopMetal1 pins, 1.64 um deep and flush with the edge at y = 115.8 um, where the coupler and the inductors land. The other pins are Metal2 on the south edge, 0.4 um deep, from y = -3.6 um. The core's outline runs from (-4.4, -3.6) to (128.5, 115.8) um in the coordinates of the table.

.. list-table:: Pins of the drawn core
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - x (um)
     - Width (um)
     - Joined to
   * - vss
     - north
     - TopMetal1
     - 49.0 to 51.6
     - 2.6
     - RF ground, the west ground strap of term
   * - da
     - north
     - TopMetal1
     - 56.44 to 58.54
     - 2.1
     - MA, both halves
   * - db
     - north
     - TopMetal1
     - 67.46 to 69.56
     - 2.1
     - MB, both halves
   * - vss
     - north
     - TopMetal1
     - 74.4 to 77.0
     - 2.6
     - RF ground, the east ground strap of term
   * - vss
     - south
     - Metal2
     - 0.39 to 0.61
     - 0.22
     - control-path ground
   * - vdd
     - south
     - Metal2
     - 5.39 to 5.61
     - 0.22
     - DAC and buffer
   * - b0 to b3
     - south
     - Metal2
     - 6.7 to 6.9, 9.7 to 9.9, 12.7 to 12.9, 15.7 to 15.9
     - 0.2
     - DAC bit inverters
   * - vref
     - south
     - Metal2
     - 122.9 to 123.14
     - 0.24
     - top of the string and the buffer's pull-up

da and db are 11.02 um apart, centre to centre, and each RF ground pin is 7.19 um from its drain pin, where that drain's inductor loop closes. The two RF ground pins are joined to the south vss pin inside the core. The layout document (RF access of the drawn core, Pin pitch) gives the reasons for this pitch.

Electrical characteristics
--------------------------

Every figure in this datasheet comes from the sign-off run of commit 57f74e4 (2026-12-23), the CI run of a clean clone, unless it names another run. Every figure from that run comes from the extracted layout. The benches simulate Magic's capacitance-only extraction of the drawn core (leaves and wiring), with the coupler and inductor models and ``spice/access.sp`` outside it, and the steps and loop benches simulate the extracted leaves. The run covers the five corners of the specification and 20 mismatch samples at tt, and its verdict is PASS. The table below was printed from it with ``python3 -m ondalo.records characteristics build/signoff/ondalo/spec/values.csv``. A blank cell is a corner at which the row is not judged. The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Passives
     - vdd
     - Temperature
   * - tt
     - typical
     - typical
     - 3.3 V
     - 27 C
   * - slow_hot
     - ss
     - wcs
     - 3.0 V
     - 105 C
   * - slow_cold
     - ss
     - wcs
     - 3.0 V
     - -40 C
   * - fast_cold
     - ff
     - bcs
     - 3.6 V
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - 3.0 V
     - 105 C

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
     - samples
   * - range_tt
     - at least 9 dB
     - 14.91
     -
     -
     -
     -
     -
   * - range
     - at least 4 dB
     - 14.91
     - 12.55
     - 14.97
     - 16.46
     - 13.78
     -
   * - il_code0
     - at most 3 dB
     - 2.152
     - 2.204
     - 2.176
     - 2.116
     - 2.136
     -
   * - s21_code15
     - at most -7 dB
     - -15.5
     - -13.49
     - -15.56
     - -16.78
     - -14.52
     -
   * - s21_code15_90_tt
     - at most -12 dB
     - -16.68
     -
     -
     -
     -
     -
   * - s21_code15_90_stretch
     - at most -16 dB (stretch)
     - -16.68
     -
     -
     -
     -
     -
   * - rl_min
     - at least 10 dB
     - 18.71
     - 18.93
     - 18.68
     - 18.56
     - 18.85
     -
   * - rl_min_mismatch
     - at least 10 dB
     -
     -
     -
     -
     -
     - 18.61
   * - rise_max
     - at most 0.05 dB
     - -0.7994
     - -0.6802
     - -0.1952
     - -0.8467
     - -0.5786
     -
   * - rise_max_mismatch
     - at most 0.05 dB
     -
     -
     -
     -
     -
     - -0.7661
   * - fall_min_tt
     - at least 0.2 dB
     - 0.7994
     -
     -
     -
     -
     -
   * - ron_code15
     - at least 50 Ohm
     - 55.03
     - 63.24
     - 54.96
     - 50.43
     - 58.55
     -
   * - p1db
     - at least -3 dBm
     - 8.2
     - 7.3
     - 8.81
     - 8.5
     - 6.93
     -
   * - p1db_stretch
     - at least 3 dBm (stretch)
     - 8.2
     - 7.3
     - 8.81
     - 8.5
     - 6.93
     -
   * - current_tt
     - at most 12 uA
     - 9.512
     -
     -
     -
     -
     -
   * - pm
     - at least 55 deg
     - 94.83
     - 88.86
     - 98.91
     - 98.69
     - 83.41
     -
   * - gate_low
     - at most 0.15 V
     - 0.01912
     - 0.02112
     - 0.01385
     - 0.01845
     - 0.02471
     -
   * - gate_top
     - at least 0 and at most 20 mV
     - 1.393
     - 1.625
     - 0.868
     - 1.338
     - 2.248
     -
   * - gate_peak
     - at most 1.32 V
     - 1.2
     - 1.199
     - 1.2
     - 1.2
     - 1.199
     -
   * - start_up
     - at least 0 and at most 10 mV
     - 0.0961
     - 0.1069
     - 0.0567
     - 0.0955
     - 0.1488
     -
   * - model_low
     - at least 0 and at most 0.5 dB
     - 0.0012
     - 0.0013
     - 0.0013
     - 0.001
     - 0.001
     -
   * - model_high
     - at least 0 and at most 1.5 dB
     - 0.0011
     - 0.0006
     - 0.0016
     - 0.0013
     - 0.0002
     -
   * - channel15
     - at least 30 Ohm (stretch)
     - 41.3
     - 50.45
     - 39.37
     - 36.8
     - 47.67
     -
   * - step_excursion
     - at most 0.5 step
     - 0.0472
     - 0.0652
     - 0.047
     - 0.0459
     - 0.077
     -
   * - settle_one
     - at most 1 us
     - 0.5872
     - 0.949
     - 0.8424
     - 0.3623
     - 0.5337
     -
   * - settle_full
     - at most 10 us
     - 0.8261
     - 1.131
     - 1.59
     - 0.5625
     - 0.5809
     -
   * - code0_clear
     - at most 10 us
     - 2.027
     - 1.944
     - 2.33
     - 2.051
     - 1.733
     -
   * - model_low_composition
     - at least 0 and at most 0.05 dB
     - 0.0012
     - 0.0013
     - 0.0013
     - 0.001
     - 0.001
     -
   * - model_high_composition
     - at least 0 and at most 0.05 dB
     - 0.0011
     - 0.0006
     - 0.0016
     - 0.0013
     - 0.0002
     -

The rows from range_tt to model_high are the specification's, and channel15 and the rows below it are our own (``signoff/ondalo.toml``). The S-parameter rows are taken over 80 to 100 GHz unless they name 90 GHz, and the step rows use \|S21\| at 90 GHz. Both stretch rows are met. Code 15 at 90 GHz at tt is -16.68 dB against -16 dB, and the 1-dB compression point is 6.93 dBm or more against 3 dBm.

A few rows need a word on how they are read:

- ron_code15 is the lowest parallel resistance 1/Re(I/V) at 90 GHz of either termination with its inductor and access, with both drains driven 90 degrees apart in both signs (section Drain capacitance and inductor).
- pm is the lowest phase margin over codes 1 to 14.
- gate_low and gate_top judge both cores of the control bench, the one on an ideal vref and the one fed through 1.4 kohm, and the table shows the figure nearer a bound. The fed core's figures are in section Control-path current and vref.
- gate_peak is the highest gate voltage over every power-up run, 1.1997 V at slow_cold. The table prints it to four digits.
- current_tt is the highest total over the 16 codes, which is code 0.
- channel15 is the bare channel of one device at the code 15 gate, from bare kit devices of the same size, and gates nothing.

The 20 mismatch samples at tt spread as follows (sparam bench, ``python3 -m ondalo.records mismatch build/signoff/ondalo/spec/sparam``). Every sample meets every row that the sparam bench prints, and code 15 at 90 GHz stays below the -16 dB stretch bound in all of them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest
     - Median
     - Highest
   * - fall_min_db
     - 0.766
     - 0.796
     - 0.821
   * - il_code0_db
     - 2.152
     - 2.154
     - 2.155
   * - range_db
     - 14.710
     - 14.856
     - 14.938
   * - rise_max_db
     - -0.845
     - -0.797
     - -0.766
   * - rl_min_db
     - 18.614
     - 18.718
     - 18.794
   * - s21_code15_90_db
     - -16.716
     - -16.635
     - -16.489
   * - s21_code15_db
     - -15.524
     - -15.455
     - -15.332

.. image:: s21_vs_code.png
   :alt: |S21| at 90 GHz against code at the five corners

\|S21\| at 90 GHz against code at the five corners (sparam bench, same run).

.. image:: sparam_tt.png
   :alt: |S21| and return loss against frequency for every code at tt

\|S21\| and return loss of the worse port from 80 to 100 GHz for every code at tt (sparam bench, same run).

.. image:: compression.png
   :alt: Output power and gain against input power at code 0

Code 0 output power and gain against available input power at 90 GHz, by transient, at the five corners (compress bench, same run). The diamonds mark the 1-dB points.

Codes at 90 GHz
---------------

``make codes`` reads the run's sparam folders and prints \|S21\| and the insertion phase of S21 at 90 GHz for every code and corner.

.. table:: \|S21\| at 90 GHz (dB), sparam bench, same run

   ====  ==========  ==========  ==========  ==========  ==========
   Code          tt    slow_hot   slow_cold   fast_cold    fast_hot
   ====  ==========  ==========  ==========  ==========  ==========
      0       -1.78       -1.82       -1.80       -1.75       -1.76
      1       -2.84       -2.67       -1.99       -3.21       -4.38
      2       -3.83       -3.46       -2.52       -4.42       -5.52
      3       -4.84       -4.29       -3.29       -5.61       -6.52
      4       -5.96       -5.22       -4.28       -6.88       -7.51
      5       -6.90       -6.00       -5.19       -7.92       -8.29
      6       -7.84       -6.78       -6.17       -8.97       -9.05
      7       -9.01       -7.76       -7.44      -10.26       -9.96
      8       -9.93       -8.53       -8.47      -11.26      -10.65
      9      -11.03       -9.46       -9.75      -12.45      -11.47
     10      -12.08      -10.34      -11.00      -13.58      -12.24
     11      -12.88      -11.02      -11.97      -14.43      -12.82
     12      -14.01      -11.99      -13.36      -15.60      -13.63
     13      -14.88      -12.75      -14.45      -16.48      -14.25
     14      -15.83      -13.59      -15.67      -17.41      -14.93
     15      -16.68      -14.37      -16.77      -18.21      -15.54
   ====  ==========  ==========  ==========  ==========  ==========

The phase is unwrapped along the codes and given relative to code 0. Code 0 itself is at -105.7, -107.1, -106.0, -104.8 and -105.7 degrees at tt, slow_hot, slow_cold, fast_cold and fast_hot.

.. table:: Insertion phase of S21 at 90 GHz relative to code 0 (degrees), sparam bench, same run

   ====  ==========  ==========  ==========  ==========  ==========
   Code          tt    slow_hot   slow_cold   fast_cold    fast_hot
   ====  ==========  ==========  ==========  ==========  ==========
      0        +0.0        +0.0        +0.0        +0.0        +0.0
      1        +0.4        +0.2        -0.6        +0.8        +3.2
      2        +2.2        +1.6        -0.3        +3.1        +5.4
      3        +4.2        +3.2        +1.0        +5.6        +7.4
      4        +6.5        +5.1        +3.1        +8.3        +9.5
      5        +8.5        +6.6        +5.0       +10.6       +11.2
      6       +10.5        +8.2        +7.0       +13.0       +12.9
      7       +13.1       +10.2        +9.7       +16.2       +15.0
      8       +15.2       +11.8       +12.0       +18.8       +16.7
      9       +17.9       +13.8       +14.8       +22.2       +18.8
     10       +20.6       +15.7       +17.8       +25.9       +20.9
     11       +22.9       +17.2       +20.2       +28.9       +22.6
     12       +26.3       +19.5       +24.0       +33.5       +25.1
     13       +29.3       +21.4       +27.3       +37.5       +27.2
     14       +32.9       +23.7       +31.4       +42.5       +29.7
     15       +36.5       +25.9       +35.7       +47.3       +32.0
   ====  ==========  ==========  ==========  ==========  ==========

From code 0 to code 15 the insertion phase turns by 36.5 degrees at tt, and by 25.9 (slow_hot) to 47.3 degrees (fast_cold) over the corners.

The spread about equal dB steps is given under two definitions. The first is the rms distance of the 16 levels from the straight line through code 0 and code 15, which ``make codes`` prints. The second is the rms distance from the least-squares straight line through all 16 levels. ``make codes`` does not print it, so it was computed by hand from the same sparam files. The levels were read with ``ondalo.records.code_record``, as ``make codes`` reads them, a first-order ``numpy.polyfit`` over the codes gave the line, and the rms of the residuals is the figure. The mean step of each line is given with it.

.. list-table:: Spread of \|S21\| at 90 GHz about equal dB steps, codes 0 to 15, sparam bench, same run
   :header-rows: 1

   * - Definition
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - RMS about the line through codes 0 and 15 (dB)
     - 0.197
     - 0.070
     - 1.062
     - 0.607
     - 1.436
   * - Step of that line (dB a code)
     - -0.994
     - -0.837
     - -0.998
     - -1.097
     - -0.919
   * - RMS about the least-squares line (dB)
     - 0.101
     - 0.054
     - 0.495
     - 0.260
     - 0.586
   * - Step of the least-squares line (dB a code)
     - -1.002
     - -0.842
     - -1.057
     - -1.098
     - -0.836

At tt and slow_hot the levels stay within 0.2 dB rms of either line. At slow_cold and fast_hot the first step is uneven, because the taps were set for equal steps at tt and the threshold moves with the corner. Code 1 falls only 0.19 dB below code 0 at slow_cold and 2.62 dB at fast_hot.

RF access
---------

The capacitance-only extraction shows no series resistance or inductance, so ``spice/access.sp`` carries them between the core's pins and the coupler, the inductors and the RF ground. The values were worked out from the drawing at the kit's high-corner contact, via and sheet resistances, and the return inductance from Grover's formula for a rectangular bar with the mutual terms of the return (RF access of the drawn core). They are held at every corner. Both terminations return through the one r_return and l_return, so the return also couples them. The model bench's termination run instantiates the same file, so the model sees the access as the element does.

.. list-table:: RF access, in ohm and pH
   :header-rows: 1

   * - Part
     - ``spice/access.sp``
     - Magic's resistance extraction
     - Budget
   * - Termination A, drain and source side (r_da)
     - 5.18 (4.36 drain, 0.82 source)
     - 5.361 (4.515 drain, 0.846 source)
     - 3 for the drain
   * - Termination B, drain and source side (r_db)
     - 5.34 (4.40 drain, 0.94 source)
     - 5.471 (4.504 drain, 0.967 source)
     - 3 for the drain
   * - Return resistance, the larger rppd return (r_return)
     - 0.53
     - 0.289 (0.248 for A, 0.289 for B)
     - 1
   * - Return inductance, the larger loop (l_return)
     - 12.7 pH (termination B, 7.6 pH for A)
     - not extracted
     - 10 pH

The extraction column is ``make access-check`` on the drawn term cell (RF access of the drawn core, Resistance extraction, 2026-12-23), run at the commit that added the target. The term drawing and the access file have not changed since. Magic reads 0.18 and 0.13 ohm more than the file on the two series paths, partly because it counts half of each stripe's Metal1 in the fingers where the tables count a third. It reads about half the return resistance, because the lower metals of each strap carry part of the current. Magic extracts no inductance. The drains are 1.36 and 1.40 ohm over their budget, and the loop of termination B is 2.7 pH over its budget. Both are open in ``signoff/pending``.

What the access costs at 90 GHz is read from the sensitivity tables of the layout document (RF access of the drawn core, Sensitivity). They come from ``make access`` at tt and slow_hot on the extracted core at commit "Drain resistance estimates of the new drawing in the access file, 3.36 ohm on da and 3.40 ohm on db; drain inductor retuned to 205 pH for the 15.1 fF that the term bench measures on the extracted core". That run took both drain resistances from 3.36 and 3.40 ohm and the return inductance from 5.9 pH to four times those values, in equal steps, with the return resistance held and the 205 pH inductor of the time. The figures below are the change of \|S21\| between neighbouring cells of those tables, divided by the step. They are slopes near the earlier access values and inductor, and the sweep has not been run again with the values in use.

.. list-table:: Cost of the access at 90 GHz, from the sensitivity tables
   :header-rows: 1

   * - Part
     - Code 0
     - Code 15
   * - Drain resistance, each drain
     - 0.06 dB more loss an ohm at tt and slow_hot
     - 0.24 to 0.33 dB an ohm shallower at tt, 0.17 to 0.22 dB an ohm at slow_hot
   * - Return inductance
     - 0.010 to 0.017 dB more loss a pH at tt and slow_hot
     - At tt within 0.04 dB up to 11.8 pH, then 0.04 to 0.08 dB a pH shallower. At slow_hot deeper up to 17.7 pH, then 0.04 dB shallower.
   * - Return resistance
     - not swept
     - not swept

The drain resistance is what moves code 15, and the code 15 rows of this run already carry 5.18 and 5.34 ohm.

Drain capacitance and inductor
------------------------------

The term bench of the element configuration drives the drains of the extracted core with its access and inductors at 90 GHz. At code 0 it reads what is left of each drain's susceptance once the inductor model is taken out (c_drain_ff), and at code 15 the same for the load state (c_load15_ff). At every code it reads each termination's parallel resistance 1/Re(I/V) with both drains driven at once, 90 degrees apart, first with db leading da and then lagging it, because the coupler drives them that way. ron_code15 is the lowest of the four code 15 figures.

.. list-table:: Drain capacitance at the pins and code 15 parallel resistance, term bench, same run
   :header-rows: 1

   * - Corner
     - da in cutoff (fF)
     - db in cutoff (fF)
     - da at code 15 (fF)
     - db at code 15 (fF)
     - A, db leading (ohm)
     - B, db leading (ohm)
     - A, db lagging (ohm)
     - B, db lagging (ohm)
   * - tt
     - 15.68
     - 15.33
     - 9.68
     - 9.55
     - 55.03
     - 72.45
     - 72.22
     - 55.19
   * - slow_hot
     - 16.11
     - 15.76
     - 11.05
     - 10.89
     - 63.24
     - 81.00
     - 80.72
     - 63.40
   * - slow_cold
     - 15.76
     - 15.42
     - 9.86
     - 9.76
     - 54.96
     - 72.38
     - 72.20
     - 55.09
   * - fast_cold
     - 15.39
     - 15.04
     - 8.65
     - 8.53
     - 50.43
     - 67.62
     - 67.40
     - 50.60
   * - fast_hot
     - 15.67
     - 15.32
     - 10.03
     - 9.84
     - 58.55
     - 76.14
     - 75.83
     - 58.74

320 pH resonates 9.77 fF at 90 GHz. At tt the load state holds 9.68 fF on da and 9.55 fF on db, and the mean of the two resonates with 320 pH at about 90.7 GHz. In cutoff the drain holds 15.0 to 16.1 fF over the corners, which 320 pH resonates at 70 to 72.5 GHz, below the band. With db leading, termination A reads about 17 ohm less than termination B, and with db lagging the other way round. The difference comes from what couples the two terminations, the shared return and the capacitance between the drains.

The term configuration judges the drawn term cell alone. Each drain is driven in its own copy of the cell with the other drain at AC ground and both gates on vss, so the coupling between the drains counts in full. Its row drain_cutoff (at most 18 fF) and its row drain_match (da less db, within 0.5 fF) read as follows in the same CI run (``signoff run signoff/term.toml``).

.. list-table:: Drain in cutoff, term configuration, same CI run
   :header-rows: 1

   * - Corner
     - da (fF)
     - db (fF)
     - da less db (fF)
   * - tt
     - 17.61
     - 17.52
     - 0.095
   * - slow_hot
     - 17.91
     - 17.81
     - 0.094
   * - fast_cold
     - 17.45
     - 17.35
     - 0.095

The core's c_drain_ff is about 2 fF lower, because on the core the gates float behind their 40 kohm resistors at 90 GHz, where the term configuration holds them on vss, and the other drain is not held at AC ground. da at slow_hot is 0.09 fF under the bound.

The capacitance between the drains is larger than the 0.62 fF quoted in the design review (case 23). The term configuration's drain bench prints 0.837 fF at tt (coupling_ff, 0.837 to 0.838 fF at its three corners). The model's fit on the extracted core with its access gives 0.887 fF at code 0 and 1.152 fF at code 15 at tt, and 0.886 to 1.178 fF over every code and corner (model bench, same run).

Switching
---------

The steps bench drives the control path alone, the extracted dac, buffer, gate network and term with the drain inductors. It runs every one-code step up and down and the steps 0 to 8, 0 to 15 and back, each from its own operating point, with the bits switching through 1 kohm with 100 ps edges. The excursion is how far ga goes outside the old and new levels, as a fraction of the step. The settling time runs until ga stays within a tenth of the new code's smaller level spacing. Our rows ask for half a step, 1 us for a one-code step and 10 us for the multi-code steps.

.. list-table:: Worst steps at each corner, steps bench, same run
   :header-rows: 1

   * - Corner
     - Worst excursion, step
     - Excursion (of the step)
     - Slowest one-code step
     - Settling (us)
     - Slowest multi-code step
     - Settling (us)
     - Largest excursion (mV)
     - vref peak, drawn / returned (uA)
   * - tt
     - 0 to 8
     - 0.047 (38.25 mV)
     - 14 to 15
     - 0.587
     - 0 to 15
     - 0.826
     - 38.25
     - 62.6 / 36.2
   * - slow_hot
     - 15 to 14
     - 0.065 (3.82 mV)
     - 14 to 15
     - 0.949
     - 0 to 15
     - 1.131
     - 43.70
     - 39.0 / 28.0
   * - slow_cold
     - 0 to 8
     - 0.047 (38.39 mV)
     - 0 to 1
     - 0.842
     - 0 to 15
     - 1.590
     - 38.39
     - 58.3 / 36.9
   * - fast_cold
     - 0 to 8
     - 0.046 (37.23 mV)
     - 14 to 15
     - 0.362
     - 0 to 15
     - 0.562
     - 37.23
     - 94.8 / 42.5
   * - fast_hot
     - 15 to 14
     - 0.077 (4.49 mV)
     - 14 to 15
     - 0.534
     - 0 to 15
     - 0.581
     - 52.01
     - 50.8 / 26.5

The largest excursion in millivolts is the overshoot of the step 0 to 8 past code 8 at every corner, which is 0.046 to 0.065 of that step. Every one-code step stays within 0.077 of its step.

These rows hold for the bench's 100 ps bit edges. The Gray selects come from transmission-gate exclusive-ors of the bit pins and their inverters, so while the bits move slowly the selects pass through mid levels and the tree briefly joins other taps. With slow edges, such as 100 ns, a step that moves several bits at once (7 to 8, where b0 to b2 fall as b3 rises) takes ga down through lower codes before it reaches the new level. The excursion grows with the edge time. This was seen in runs of the steps deck at tt with only the edges changed, which the bench does not run.

At code 0 the power-up bench reports how long ga stays above code 1's level and when it is last above it, measured from vdd reaching 3.0 V, on 1 us and 10 ms ramps in both supply orders. Every run starts from all nodes at 0 V. A negative time is before vdd reaches 3.0 V. The peak is the highest code 0 gate voltage of the run.

.. list-table:: Code 0 gate at power-up, time above code 1's level and last time above it, powerup bench, same run
   :header-rows: 1

   * - Corner
     - Code 1 level (mV)
     - 1 us ramps, vdd first
     - 1 us ramps, vref first
     - 10 ms ramps, vdd first
     - 10 ms ramps, vref first
   * - tt
     - 499.9
     - 0.16 us, last at +2.03 us, peak 0.653 V
     - 0.16 us, last at +0.35 us, peak 0.650 V
     - never above, peak 0.106 V
     - never above, peak 0.349 V
   * - slow_hot
     - 499.9
     - 0.16 us, last at +1.94 us, peak 0.601 V
     - 0.16 us, last at +0.34 us, peak 0.596 V
     - never above, peak 0.076 V
     - 270.16 us, last at -7484.75 us, peak 0.571 V
   * - slow_cold
     - 499.9
     - 0.33 us, last at +2.33 us, peak 0.687 V
     - 0.34 us, last at +0.88 us, peak 0.687 V
     - never above, peak 0.293 V
     - never above, peak 0.497 V
   * - fast_cold
     - 499.9
     - 0.14 us, last at +2.05 us, peak 0.689 V
     - 0.14 us, last at +0.29 us, peak 0.687 V
     - never above, peak 0.171 V
     - never above, peak 0.420 V
   * - fast_hot
     - 499.8
     - 0.10 us, last at +1.73 us, peak 0.573 V
     - 0.10 us, last at +0.02 us, peak 0.561 V
     - never above, peak 0.043 V
     - 515.45 us, last at -7610.48 us, peak 0.628 V

On 1 us ramps ga passes above code 1's level for 0.10 to 0.34 us as the supplies come up, and is below it for good at most 2.33 us after vdd reaches 3.0 V (code0_clear, slow_cold). On 10 ms ramps with vref first, the tap follows vref while the tree has no supply yet. At slow_hot and fast_hot ga then sits above code 1's level for 270.16 and 515.45 us, but all of it more than 7.4 ms before vdd reaches 3.0 V.

The code0_clear bound holds on the bench's 1 us and 10 ms ramps only. On 1 ms ramps with vdd first, at slow_cold, ga rises above code 1's level while vref ramps, long after vdd reaches 3.0 V. As vref passes about 0.65 V, ctl rises with the buffer's first-stage output (x) until the output stage pulls ctl back down. Once vref is up, ga stays below code 1's level, and the gate stays far below its 1.32 V rating throughout. This was seen in a run of the power-up deck with only the ramps changed, which the bench does not run.

Control-path current and vref
-----------------------------

The current is drawn from vdd and vref together, after each code has settled. The current bench counts through all 16 codes on the extracted core and averages each code over the last third of its 12 us. In this run it ran at tt only, where its row is judged, so there are no figures from this run at the other corners.

.. list-table:: Current at each code at tt, current bench, same run
   :header-rows: 1

   * - Code
     - vref (uA)
     - vdd and vref (uA)
   * - 0
     - 6.095
     - 9.512
   * - 1
     - 6.083
     - 9.498
   * - 2
     - 6.081
     - 9.496
   * - 3
     - 6.079
     - 9.494
   * - 4
     - 6.077
     - 9.492
   * - 5
     - 6.075
     - 9.490
   * - 6
     - 6.073
     - 9.488
   * - 7
     - 6.071
     - 9.485
   * - 8
     - 6.069
     - 9.483
   * - 9
     - 6.065
     - 9.479
   * - 10
     - 6.061
     - 9.475
   * - 11
     - 6.056
     - 9.470
   * - 12
     - 6.037
     - 9.451
   * - 13
     - 5.939
     - 9.352
   * - 14
     - 5.105
     - 8.518
   * - 15
     - 2.266
     - 5.679

vdd carries 3.412 to 3.417 uA at every code (the difference of the two columns). vref feeds the string and the buffer's output stage, whose pull-up turns off as the gate nears vref, so the vref current falls over the top codes, by 2.839 uA from code 14 to code 15 and by 3.829 uA over all codes (i_vref_change_ua). During a code step vref supplies far more for a moment, 39.0 to 94.8 uA at the five corners (switching table).

Because the vref current changes with the code, a source impedance R moves each code against its neighbour by R times the change between them. The control bench takes the largest change as 3.92 uA, from code 14 to code 15 at fast_cold, from a current bench run that it quotes and that this run does not repeat. Holding the shift to a tenth of the 60 mV step between those codes allows 1.53 kohm, so vref must come from 1.53 kohm or less. The control bench runs a second core fed through 1.4 kohm. The rest of the vref current lowers every tap in proportion, as a lower reference would, so the fed core's code 15 gate is judged against the source voltage and not against its own pin.

.. list-table:: Cores on an ideal vref and fed through 1.4 kohm, control bench, same run
   :header-rows: 1

   * - Corner
     - Code 15 gate, ideal vref (V)
     - Code 15 gate, fed (V)
     - vref pin, fed (V)
     - vref drop at code 15 (mV)
     - Code 15 gate below the source (mV)
     - Code 0 gate, fed (mV)
   * - tt
     - 1.1986
     - 1.1954
     - 1.1968
     - 3.168
     - 4.560
     - 19.12
   * - slow_hot
     - 1.1984
     - 1.1955
     - 1.1971
     - 2.877
     - 4.502
     - 21.12
   * - slow_cold
     - 1.1991
     - 1.1972
     - 1.1981
     - 1.939
     - 2.807
     - 13.85
   * - fast_cold
     - 1.1987
     - 1.1948
     - 1.1961
     - 3.856
     - 5.193
     - 18.45
   * - fast_hot
     - 1.1978
     - 1.1929
     - 1.1951
     - 4.850
     - 7.096
     - 24.71

Fed through 1.4 kohm, the code 15 gate sits 2.807 to 7.096 mV below the source, inside the 20 mV of gate_top, and the code 0 gate does not move.

Area
----

The drawn core is 15,868 um² (ondalo_core.area_um2 of the ondalo_core configuration in the same CI run, 15868.26 um²), an outline of 132.9 um by 119.4 um. The coupler and the two inductors are models and are not drawn, so the element's full area depends on how they are built.

Each drawn cell has a configuration of its own, with DRC in the kit's KLayout deck, LVS with Magic and netgen, a capacitance-only extraction and one row of its own on the extracted cell at tt, slow_hot and fast_cold. Every one of them passed in the same CI run.

.. list-table:: Drawn cells, same CI run
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Own row
     - Limit
     - Over the three corners
   * - term
     - 533.98
     - drain_cutoff, drain_match
     - at most 18 fF, within 0.5 fF
     - 17.35 to 17.91 fF, 0.094 to 0.095 fF
   * - gatenet
     - 1098.80
     - r_gate, ctl to each gate
     - 20 to 60 kohm
     - 38.52 to 45.80 kohm
   * - dac
     - 3658.06
     - monotonic, smallest rise from one code to the next
     - at least 1 mV
     - 39.9995 mV at worst
   * - buffer
     - 2686.40
     - pm_1pf, phase margin into 1 pF at four input levels
     - at least 55 degrees
     - 89.88 to 104.34 degrees
   * - ondalo_core
     - 15868.26
     - ron_code15, with the drain inductors
     - at least 50 ohm
     - 50.43 to 63.24 ohm

.. image:: core_layout.png
   :alt: The drawn core

Model
-----

The Python model (``ondalo/model.py``) describes the element as the coupler's four-port closed by two terminations behind the RF access. At each corner the model bench simulates the coupler model alone as a four-port, and the extracted core with the access file but without the inductors. It takes the access out of that run's impedance matrix and fits each bare termination as a parallel RC over 80 to 100 GHz, with the capacitance between the drains from the off-diagonal terms. It then closes the coupler with one two-port load built from both terminations, the capacitance between them, the access and the two inductors from their L and Q. This is equations (9) and (10) of the Through-Load element paper, generalised to a coupler with its own loss, leak and mismatch and to two coupled terminations. The same bench simulates the whole element and compares \|S21\| at 90 GHz code by code. The worst differences are rows model_low and model_high of the characteristics table.

The fits at tt show how the terminations move with the code. The gate column is the operating point of ga at each code, so it also gives the taps at tt.

.. list-table:: Fitted terminations at tt, model bench, same run
   :header-rows: 1

   * - Code
     - Gate (V)
     - R A (ohm)
     - C A (fF)
     - R B (ohm)
     - C B (fF)
     - C between drains (fF)
   * - 0
     - 0.0191
     - 3722.0
     - 13.99
     - 4064.7
     - 13.68
     - 0.887
   * - 1
     - 0.4999
     - 733.4
     - 14.26
     - 746.4
     - 13.91
     - 0.908
   * - 2
     - 0.5599
     - 409.6
     - 14.10
     - 413.7
     - 13.76
     - 0.924
   * - 3
     - 0.6099
     - 281.3
     - 13.89
     - 283.1
     - 13.56
     - 0.940
   * - 4
     - 0.6599
     - 209.2
     - 13.66
     - 210.2
     - 13.35
     - 0.958
   * - 5
     - 0.6999
     - 172.6
     - 13.49
     - 173.3
     - 13.19
     - 0.974
   * - 6
     - 0.7399
     - 147.0
     - 13.33
     - 147.5
     - 13.05
     - 0.990
   * - 7
     - 0.7899
     - 124.6
     - 13.17
     - 124.9
     - 12.91
     - 1.011
   * - 8
     - 0.8299
     - 111.6
     - 13.06
     - 111.8
     - 12.82
     - 1.028
   * - 9
     - 0.8799
     - 99.5
     - 12.96
     - 99.6
     - 12.74
     - 1.048
   * - 10
     - 0.9299
     - 90.4
     - 12.90
     - 90.5
     - 12.70
     - 1.067
   * - 11
     - 0.9699
     - 84.7
     - 12.86
     - 84.8
     - 12.68
     - 1.082
   * - 12
     - 1.0299
     - 78.0
     - 12.83
     - 78.1
     - 12.67
     - 1.103
   * - 13
     - 1.0799
     - 73.7
     - 12.82
     - 73.7
     - 12.69
     - 1.119
   * - 14
     - 1.1397
     - 69.6
     - 12.83
     - 69.6
     - 12.72
     - 1.136
   * - 15
     - 1.1986
     - 66.3
     - 12.85
     - 66.4
     - 12.75
     - 1.152

The model and the element agree this closely because they read the same core and the same access file. The model rows therefore check how the blocks are put together, and ``make access-check`` checks the access values. A slip in what the model does not read moves the element alone, and the planted faults below are caught that way.

Between the codes the model interpolates each termination's R and C in the gate voltage. Its fine gate sweep, its comparison with the taps bench and its spectra over the band are kept in Long records. They were run again on this drawing, at commit 76c2879 in the clone of the final CI run, whose sign-off figures equal those of 57f74e4. The model's \|S21\| rises nowhere in the fine sweep, it stays within 0.49 dB below and 0.08 dB above the taps bench, and within 0.05 dB of the element over the whole band. The 100 mismatch samples of ``make mismatch`` from the same clone all meet every row of the sparam bench.

.. image:: model_vs_extracted.png
   :alt: Model against the extracted element

Model and extracted \|S21\| at 90 GHz at tt, and the difference at the five corners against the limits of model_low and model_high (model bench, same run).

Planted faults
--------------

Four planted faults are caught on the extracted core. Each is a patch that the sign-off run applies to a copy, after which it runs the benches of the row that must fail at the five corners.

.. list-table:: Planted faults, same run
   :header-rows: 1

   * - Fault
     - Patch in tests/faults/
     - Row
     - Figure over the corners
     - Past the limit by
   * - Control path, b3 and b3b exchanged in the DAC schematic and layout
     - dac_swapped_b3.patch
     - gate_low, at most 0.15 V
     - 1.1929 to 1.1991 V, both cores of the control bench
     - 1.04 to 1.05 V
   * - Layout, MA's source strap drawn across its rppd
     - term_strap_across_rppd.patch
     - ron_code15, at least 50 ohm
     - 30.89 ohm (fast_cold) to 41.55 ohm (slow_hot)
     - 8.45 to 19.11 ohm
   * - Model, the second drain inductor of ``spice/ondalo.sp`` copied from the first, so both sit on da
     - inductor_both_on_da.patch
     - model_low, at most 0.5 dB
     - 1.2547 dB (slow_hot) to 1.4157 dB (fast_cold)
     - 0.75 to 0.92 dB
   * - Access, the RF access left out of ``spice/ondalo.sp``
     - access_left_out.patch
     - model_low_composition, at most 0.05 dB
     - 0.7022 dB (fast_cold) to 0.7691 dB (slow_hot)
     - 0.65 to 0.72 dB

The model fault and the access fault at each corner, as the worst model error of each code group:

.. list-table:: Model bench on the two patched copies, same run
   :header-rows: 1

   * - Corner
     - Model fault, codes 0 to 12 (dB)
     - Model fault, codes 13 to 15 (dB)
     - Access fault, codes 0 to 12 (dB)
     - Access fault, codes 13 to 15 (dB)
   * - tt
     - 1.3298
     - 1.5087
     - 0.7247
     - 0.6019
   * - slow_hot
     - 1.2547
     - 1.3647
     - 0.7691
     - 0.5561
   * - slow_cold
     - 1.2965
     - 1.5306
     - 0.7288
     - 0.4885
   * - fast_cold
     - 1.4157
     - 1.5391
     - 0.7022
     - 2.0858
   * - fast_hot
     - 1.3032
     - 1.4239
     - 0.7323
     - 0.2035

With the model fault, every corner's codes 0 to 12 sit 1.25 dB or more away from the model. With the access fault, the model's terminations still see the access while the element has none, and codes 0 to 12 move 0.70 to 0.77 dB away. That is also above the 0.5 dB of model_low, although only model_low_composition is named for this fault.

Noise
-----

The element is passive at RF, so its noise figure equals its loss, from 1.78 dB at code 0 to 16.68 dB at code 15 at tt (the \|S21\| table above, which the model bench prints again as noise_figure_codeK_db).

Noise on the gate modulates the attenuation, so the control path adds AM noise to the test signal. The model bench runs .noise on the extracted DAC, buffer and gate network at each corner (Sparse 1.3, because ngspice refuses .noise under KLU) and takes the noise density at ga. It scales that by the element's own slope (1/\|S21\|) d\|S21\|/dVg at codes 1, 8 and 14, which a short run of the whole element at 90 GHz measures with vref 5 mV below and above its value. The single-sideband AM noise is then L(f) = 10 log10(S_a/2), with S_a the spectrum of the fractional amplitude. The model's slope is printed beside the element's, and the rhigh share is the part of the gate noise power that comes from rhigh resistors. At codes 8 and 14 the two agree within 1 %, but at code 1 the model takes its slope from the long gap below code 1 and gives only 24 to 87 % of the element's, so the AM noise uses the element's slope. vref is an ideal source in the bench, so noise on the reference that feeds the element is not included. It reaches the gate in proportion to the code's tap.

.. list-table:: AM noise of the control path, model bench, same run
   :header-rows: 1

   * - Corner
     - Code
     - Slope, element (1/V)
     - Slope, model (1/V)
     - Gate noise, 1 kHz (nV/rtHz)
     - AM noise, 1 kHz (dBc/Hz)
     - Gate noise, 1 MHz (nV/rtHz)
     - AM noise, 1 MHz (dBc/Hz)
     - rhigh share, 1 kHz / 1 MHz (%)
   * - tt
     - 1
     - -1.60
     - -0.86
     - 411
     - -126.68
     - 93.5
     - -139.54
     - 5.99 / 46.70
   * - tt
     - 8
     - -2.60
     - -2.58
     - 408
     - -122.51
     - 91.3
     - -135.52
     - 5.38 / 44.38
   * - tt
     - 14
     - -1.75
     - -1.75
     - 397
     - -126.16
     - 68.9
     - -141.39
     - 1.61 / 28.53
   * - slow_hot
     - 1
     - -1.27
     - -0.66
     - 477
     - -127.39
     - 114.3
     - -139.80
     - 5.12 / 38.33
   * - slow_hot
     - 8
     - -2.18
     - -2.16
     - 476
     - -122.70
     - 112.4
     - -135.23
     - 4.57 / 36.12
   * - slow_hot
     - 14
     - -1.57
     - -1.57
     - 467
     - -125.71
     - 79.0
     - -141.13
     - 1.39 / 26.55
   * - slow_cold
     - 1
     - -0.59
     - -0.14
     - 360
     - -136.52
     - 91.0
     - -148.46
     - 8.42 / 47.36
   * - slow_cold
     - 8
     - -2.97
     - -2.94
     - 357
     - -122.51
     - 88.9
     - -134.59
     - 7.59 / 45.49
   * - slow_cold
     - 14
     - -2.24
     - -2.23
     - 346
     - -125.24
     - 69.4
     - -139.19
     - 2.33 / 31.87
   * - fast_cold
     - 1
     - -2.03
     - -1.21
     - 349
     - -126.03
     - 75.1
     - -139.37
     - 6.92 / 52.95
   * - fast_cold
     - 8
     - -2.83
     - -2.81
     - 345
     - -123.23
     - 72.9
     - -136.73
     - 6.25 / 50.66
   * - fast_cold
     - 14
     - -1.68
     - -1.67
     - 334
     - -128.06
     - 56.4
     - -143.51
     - 1.82 / 30.55
   * - fast_hot
     - 1
     - -2.09
     - -1.82
     - 453
     - -123.47
     - 97.0
     - -136.86
     - 4.30 / 38.22
   * - fast_hot
     - 8
     - -1.95
     - -1.94
     - 451
     - -124.13
     - 95.4
     - -137.63
     - 3.84 / 35.59
   * - fast_hot
     - 14
     - -1.26
     - -1.26
     - 442
     - -128.10
     - 73.7
     - -143.66
     - 1.11 / 20.11

At 1 kHz the gate noise is flicker noise of the buffer's hv devices. Summed by block from the bench's per-device listing at tt and code 8, the buffer gives 94.5 % of the power at 1 kHz, and at 1 MHz the buffer gives 55.0 %, the DAC 36.3 % and the gate network 8.8 %. The gate resistor to ga is the largest single rhigh (27.02 nV/rtHz at tt). All 151 rhigh resistors show up in the listing, and the four that give nothing at ga are the DAC dummies, whose two ends are both on vss. The slope is steepest in the middle codes, so code 8 has the most AM noise at every corner but fast_hot, where the slope at code 1 is steeper and code 1 leads by 0.66 dB at 1 kHz. The highest figure is -122.51 dBc/Hz at 1 kHz, code 8 at tt and at slow_cold. At code 1 at slow_cold the device is barely on, and the slope and the AM noise are lowest.

.. image:: am_noise.png
   :alt: AM noise against offset frequency

AM noise and gate noise density at codes 1, 8 and 14 at tt (model bench, same run).

Changes from the 55-nm design
-----------------------------

The technique comes from the Through-Load element paper, whose prototype was built in a 55-nm BiCMOS for 120 GHz. What changed, and why:

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Item
     - Original
     - Ondalo
   * - Device and on-resistance
     - 55 nm nMOS, 7.38 um in three fingers, about 50 ohm at a 1.2 V gate
     - sg13_lv_nmos, 16 um in eight fingers at 0.13 um, with a 25 ohm rppd resistor in each source. At 0.13 um the device needs about twice the width for 41.3 ohm of channel at the 1.2 V gate (tt). The channel spreads from 36.8 ohm at fast_cold to 50.45 ohm at slow_hot, so a channel of 50 ohm alone would fall well under the 50 ohm floor of the specification at fast_cold. The rppd lifts every corner by 25 ohm, and with the access and both drains in quadrature fast_cold code 15 is 50.43 ohm.
   * - Drain capacitance
     - not resonated. The device was sized for the least imaginary part of its load impedance in both states
     - 9.55 to 9.68 fF per drain at code 15 and 15.33 to 15.68 fF in cutoff, at the pins of the extracted core with its access at tt. At 90 GHz the load state's capacitance is about 184 ohm of reactance, which would tilt the match at code 15 on its own.
   * - Resonating inductor
     - none
     - 320 pH from each drain to the RF ground, Q 15, tuned to the load state at tt. It makes the code 15 termination nearly real at 90 GHz and holds the drains at 0 V.
   * - Centre frequency
     - 120 GHz
     - 90 GHz, the radar band of the transceiver. The coupler is a quarter wave at 90 GHz.
   * - Gate drive
     - a pad, with 60 kohm and 300 fF at the gate, two states
     - An on-chip 4-bit rhigh string DAC with a Gray-coded tree and an hv Miller buffer, then 40 kohm to each gate and 1 pF on ctl. The element gets 16 set attenuation steps instead of two states, on microamps, and needs no pad at the self-test port.

Code 0 against two matched passes
---------------------------------

At code 0 the signal crosses the coupler twice, once towards the terminations and once back to p2, so the natural yardstick is the loss of two matched passes. The model bench closes the coupler model's own four-port with ideal terminations at 90 GHz. The coupler model has no corners, so these figures are the same at every corner.

.. list-table:: \|S21\| at 90 GHz, model bench, same run
   :header-rows: 1

   * - Case
     - \|S21\| at 90 GHz
   * - One matched pass, port I into ports II and III
     - -0.598 dB
   * - Two matched passes, twice the pass above
     - -1.196 dB
   * - Ports II and III open
     - -0.608 dB
   * - Ports II and III shorted
     - -1.755 dB
   * - Ports II and III matched (the leak alone)
     - -25.015 dB
   * - Code 0, extracted element at tt
     - -1.777 dB

Two matched passes cost 1.196 dB. With ports II and III open, the leak to port IV adds in phase with the reflected waves, so the coupler alone reaches -0.608 dB, and with them shorted the leak subtracts (-1.755 dB). A termination in cutoff is a high impedance whose reflection is close to that of an open, so code 0 profits from the leak in much the same way. Because the inductor is tuned to the load state, the drain in cutoff is not resonated at 90 GHz, and its reflection turns a little away from an open.

Code 0 sits at -1.777 dB at tt, 1.169 dB below the open coupler and 0.581 dB below two matched passes. That excess is lost in the two terminations and their access. In cutoff each bare termination is 3.7 to 4.1 kohm in the model's fit at tt, the inductor's Q of 15 is a parallel resistance of about 2.7 kohm, and 5.18 or 5.34 ohm of access resistance sits in series with each drain. Over 80 to 100 GHz the code 0 loss is at most 2.204 dB (il_code0, slow_hot).
