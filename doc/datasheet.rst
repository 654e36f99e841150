Ondalo datasheet
================

Ondalo is a 90 GHz Through-Load element for the built-in self-test port of a radar transceiver, in IHP SG13G2. It is a two-port that a 4-bit code sets anywhere from a through (code 0, about 1.3 dB of loss at tt) to a matched load (code 15, about 16.5 dB of loss with both ports matched), in steps of roughly 1 dB. The control path draws about 8 uA, so the port can stay configured in mission mode.

The design
----------

A 3-dB backward coupled-line coupler takes the test signal at p1 (coupler port I). Its coupled and direct ports (II and III) are each loaded by a termination: a common-source sg13_lv_nmos with a 25 ohm rppd resistor in its source and a shunt inductor on its drain. p2 is the coupler's isolated port IV, so p2 receives only what the two terminations reflect, plus the coupler's own leak. With both devices in cutoff, each drain is a small capacitance that the inductor resonates at 90 GHz. Both waves are reflected almost fully, they recombine at p2, and the element is a through whose loss is about two passes of the coupler. As the gate voltage rises, each channel conducts, the reflection falls, and at code 15 each termination sits a little above 50 ohm. Both waves are then absorbed, so p1 and p2 are both matched and little reaches p2.

The gate voltage comes from the core's own control path. A string of 120 equal rhigh units between vss and vref feeds a tree of hv transmission gates, so the code bits b3 to b0 pick one of 16 taps. An hv two-stage Miller amplifier wired as a follower copies the tap onto ctl, and two 40 kohm rhigh resistors carry ctl to the two gates (ga and gb), with 1 pF on ctl. At 90 GHz the gates float behind those resistors. The taps are not equally spaced in voltage. They were chosen from a sweep of \|S21\| against the gate voltage on the extracted termination (``make taps``), so that \|S21\| at 90 GHz falls in nearly equal dB steps at tt and never rises from one code to the next at any corner.

::

   p1 ── I ┌────────────────────┐ IV ── p2      coupler (SPICE model)
        da ┤ II             III ├ db
           └────────────────────┘
   Lda ────┤                    ├──── Ldb       drain inductors (SPICE model), Q 15
   ┌───────┴────────────────────┴─────────────┐
   │ term     MA, MB with rppd source resistors│
   │ gatenet  RGA, RGB to ga, gb; 1 pF on ctl  │  ondalo_core, drawn
   │ buffer   Miller follower, out = ctl       │
   │ dac      b3..b0 select a tap of vref      │
   └───────────────────────────────────────────┘

The element has no synthesised logic. The code bits are pins that drive transistor inverters inside the DAC, so there is no RTL, no logic flow and no logic fault.

The coupler and the drain inductors are SPICE models outside the drawn core. The coupler is a ladder of eight coupled sections, a quarter wave at 90 GHz, with 0.6 dB of excess loss a pass at 90 GHz that rises as the square root of frequency, and 25 dB of isolation. Each inductor is 255 pH with a series resistance that gives Q 15 at 90 GHz.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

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
     - RF and control ground
   * - vref
     - reference
     - 1.2 V. The top of the string, and the gate voltage at code 15
   * - b3 to b0
     - digital in, vdd levels
     - Attenuation code, b3 the most significant bit. Code 0 is the through and code 15 the load

Inside the element, da and db join the core's drains to coupler ports II and III and to the inductors.

Electrical characteristics
--------------------------

Every figure in this section comes from the extracted layout. Each bench simulates the flat Magic extraction of the drawn core (leaves and wiring, capacitance only), with the coupler and inductor models outside it. They were taken from the sign-off run ``signoff run signoff/ondalo.toml`` of 2026-12-23 at commit "Loaded-coupler model, its command bench with the control path's noise, and the model fault" over the five corners of the specification and 20 mismatch samples at tt, and printed with ``python3 -m ondalo.records characteristics build/signoff/ondalo/spec/values.csv``. A blank cell is a corner at which the specification does not judge that row. The corners are:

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
     - 15.23
     -
     -
     -
     -
     -
   * - range
     - at least 4 dB
     - 15.23
     - 12.4
     - 15.23
     - 17.44
     - 13.91
     -
   * - il_code0
     - at most 3 dB
     - 1.462
     - 1.483
     - 1.482
     - 1.447
     - 1.445
     -
   * - s21_code15
     - at most -7 dB
     - -15.54
     - -13.11
     - -15.57
     - -17.3
     - -14.4
     -
   * - s21_code15_90_tt
     - at most -12 dB
     - -16.5
     -
     -
     -
     -
     -
   * - s21_code15_90_stretch
     - at most -16 dB (stretch)
     - -16.5
     -
     -
     -
     -
     -
   * - rl_min
     - at least 10 dB
     - 23.73
     - 23.63
     - 23.69
     - 23.79
     - 23.75
     -
   * - rl_min_mismatch
     - at least 10 dB
     -
     -
     -
     -
     -
     - 23.19
   * - rise_max
     - at most 0.05 dB
     - -0.8446
     - -0.6887
     - -0.1671
     - -0.9449
     - -0.6144
     -
   * - rise_max_mismatch
     - at most 0.05 dB
     -
     -
     -
     -
     -
     - -0.8012
   * - fall_min_tt
     - at least 0.2 dB
     - 0.8446
     -
     -
     -
     -
     -
   * - ron_code15
     - at least 50 Ohm
     - 64.37
     - 74.42
     - 64.47
     - 58.69
     - 68.38
     -
   * - p1db
     - at least -3 dBm
     - 8.41
     - 7.6
     - 9.03
     - 8.8
     - 7.29
     -
   * - p1db_stretch
     - at least 3 dBm (stretch)
     - 8.41
     - 7.6
     - 9.03
     - 8.8
     - 7.29
     -
   * - current_tt
     - at most 12 uA
     - 8.134
     -
     -
     -
     -
     -
   * - pm
     - at least 55 deg
     - 80.09
     - 73.44
     - 83.16
     - 84.17
     - 68.46
     -
   * - gate_low
     - at most 0.15 V
     - 0.005041
     - 0.006663
     - 0.002925
     - 0.00452
     - 0.01015
     -
   * - gate_top
     - at least 0 and at most 20 mV
     - 1.372
     - 1.592
     - 0.8529
     - 1.324
     - 2.214
     -
   * - gate_peak
     - at most 1.32 V
     - 1.202
     - 1.202
     - 1.202
     - 1.202
     - 1.202
     -
   * - start_up
     - at least 0 and at most 10 mV
     - 0.013
     - 0.0176
     - 0.004
     - 0.0088
     - 0.0258
     -
   * - model_low
     - at least 0 and at most 0.5 dB
     - 0.0203
     - 0.0209
     - 0.0206
     - 0.02
     - 0.0204
     -
   * - model_high
     - at least 0 and at most 1.5 dB
     - 0.0097
     - 0.0049
     - 0.0097
     - 0.0248
     - 0.004
     -
   * - channel15
     - at least 30 Ohm (stretch)
     - 41.3
     - 50.45
     - 39.37
     - 36.8
     - 47.67
     -

The S-parameter rows are taken over 80 to 100 GHz unless they name 90 GHz. The step rows use \|S21\| at 90 GHz. ron_code15 is the parallel resistance 1/Re(Y) of each termination at 90 GHz with its inductor, the lower of the two. channel15 is the bare channel of one device at the code 15 gate, from bare kit devices of the same size, and is printed for information only.

.. image:: s21_vs_code.png
   :alt: |S21| at 90 GHz against code at the five corners

\|S21\| at 90 GHz against code at the five corners (sparam bench, extracted, same run).

.. image:: sparam_tt.png
   :alt: |S21| and return loss against frequency for every code at tt

\|S21\| and return loss from 80 to 100 GHz for every code at tt (sparam bench, extracted, same run).

.. image:: compression.png
   :alt: Output power and gain against input power at code 0

Code 0 output power and gain against available input power at 90 GHz, by transient, at the five corners (compress bench, extracted, same run).

Control-path current
--------------------

The current is drawn from vdd and vref together, after the code has settled. The string draws most of it, and its share grows at fast_hot, where rhigh is lowest. The specification bounds it at tt only. The figures come from ``signoff sim signoff/ondalo.toml current --corner tt,slow_hot,slow_cold,fast_cold,fast_hot`` on the extracted core, at the same commit. The total is highest at fast_hot, 11.94 uA at code 0, where rhigh is lowest and the vref current that holds the string is largest.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd, code 0 (uA)
     - vref, code 0 (uA)
     - Total, code 0 (uA)
     - Total, code 8 (uA)
     - Total, code 15 (uA)
   * - tt
     - 3.51
     - 4.62
     - 8.13
     - 8.11
     - 5.73
   * - slow_hot
     - 2.93
     - 4.03
     - 6.96
     - 6.94
     - 4.95
   * - slow_cold
     - 1.85
     - 2.63
     - 4.48
     - 4.47
     - 3.22
   * - fast_cold
     - 4.63
     - 5.85
     - 10.48
     - 10.46
     - 7.33
   * - fast_hot
     - 5.07
     - 6.87
     - 11.94
     - 11.91
     - 8.47

Area
----

The drawn core is 14,898 um² (sign-off figure ondalo_core.area_um2 of the ondalo_core configuration, from its GDS). The coupler and the two inductors are models and are not drawn, so the element's full area depends on how they are built.

.. image:: core_layout.png
   :alt: The drawn core

Model
-----

The Python model (``ondalo/model.py``) describes the element as the coupler's four-port closed by two terminations. At each corner the model bench simulates the coupler model alone as a four-port and the extracted core without the inductors, fits each termination as a parallel RC for every code over 80 to 100 GHz, adds the inductor once from its L and Q, and reduces the four-port with the two terminations, which may differ. This is equations (9) and (10) of the Through-Load element paper generalised to a coupler with its own loss, leak and mismatch. The same bench simulates the whole element and compares \|S21\| at 90 GHz code by code.

The worst difference at each corner, from the model bench of the same sign-off run, against 0.5 dB for codes 0 to 12 and 1.5 dB for codes 13 to 15 in the specification:

.. list-table::
   :header-rows: 1

   * - Corner
     - err_low_db (codes 0 to 12)
     - err_high_db (codes 13 to 15)
   * - tt
     - 0.020
     - 0.010
   * - slow_hot
     - 0.021
     - 0.005
   * - slow_cold
     - 0.021
     - 0.010
   * - fast_cold
     - 0.020
     - 0.025
   * - fast_hot
     - 0.020
     - 0.004

The fits are close because the extracted core holds the same terminations in both runs. What the model leaves out is small: the 1 fF between da and db, and the frequency dependence of each termination beyond a parallel RC. A slip in what the model does not read, such as an inductor on the wrong drain of ``spice/ondalo.sp``, moves the element alone, and the model fault of the sign-off configuration is caught that way (1.7 to 2.0 dB at every code at slow_hot).

.. image:: model_vs_extracted.png
   :alt: Model against the extracted element

Model and extracted \|S21\| at 90 GHz at tt, and the difference at the five corners (model bench, same run).

Between the codes the model interpolates each termination's R and C in the gate voltage (monotone cubic in log R and in C). Over a sweep in 1 mV steps from the code 0 gate to the code 15 gate, the model's \|S21\| at 90 GHz falls at every step at every corner, and its steepest slope is 19 to 26 dB/V. The taps bench simulates the extracted termination and gate network alone at every string unit. At the codes' gates the model agrees with it within 0.03 dB, but between code 0 and code 1 (gates of 0.3 to 0.4 V, where no code sits) the interpolation is up to 0.51 dB off at fast_hot. Over 80 to 100 GHz the model follows the element within 0.07 dB at every code and corner. These long records come from ``make records`` and are kept in the long-records document of doc/.

Noise
-----

The element is passive at RF, so its noise figure equals its loss: from 1.3 dB at code 0 to about 16.5 dB at code 15 at tt, the \|S21\| of the table above.

Noise on the gate modulates the attenuation, so the control path adds AM noise to the test signal. The model bench runs .noise on the extracted DAC, buffer and gate network at each corner (Sparse 1.3, because KLU refuses .noise), takes the gate noise density at ga, and scales it by the slope (1/\|S21\|) d\|S21\|/dVg of the model at codes 1, 8 and 14. The single-sideband AM noise is then L(f) = 10 log10(S_a/2), with S_a the spectrum of the fractional amplitude.

Figures from the model bench of the same sign-off run. The gate noise is simulated on the extracted DAC, buffer and gate network, and the slope comes from the model. The rhigh share is the part of the gate noise power that comes from rhigh resistors:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Slope (1/V)
     - Gate noise, 1 kHz (nV/rtHz)
     - AM noise, 1 kHz (dBc/Hz)
     - Gate noise, 1 MHz (nV/rtHz)
     - AM noise, 1 MHz (dBc/Hz)
     - rhigh share, 1 kHz / 1 MHz (%)
   * - tt
     - 1
     - -0.77
     - 412
     - -133.0
     - 98
     - -145.5
     - 6.0 / 46.5
   * - tt
     - 8
     - -2.60
     - 409
     - -122.5
     - 95
     - -135.1
     - 5.3 / 44.2
   * - tt
     - 14
     - -2.05
     - 398
     - -124.8
     - 72
     - -139.6
     - 1.6 / 27.4
   * - slow_hot
     - 1
     - -0.59
     - 478
     - -134.0
     - 125
     - -145.6
     - 5.1 / 37.3
   * - slow_hot
     - 8
     - -2.13
     - 477
     - -122.9
     - 123
     - -134.6
     - 4.5 / 35.0
   * - slow_hot
     - 14
     - -1.67
     - 467
     - -125.2
     - 87
     - -139.8
     - 1.4 / 24.0
   * - slow_cold
     - 1
     - -0.12
     - 360
     - -150.1
     - 98
     - -161.4
     - 8.4 / 46.3
   * - slow_cold
     - 8
     - -2.91
     - 357
     - -122.7
     - 96
     - -134.1
     - 7.6 / 44.4
   * - slow_cold
     - 14
     - -2.55
     - 346
     - -124.1
     - 74
     - -137.5
     - 2.3 / 29.9
   * - fast_cold
     - 1
     - -1.08
     - 350
     - -131.4
     - 77
     - -144.6
     - 6.9 / 53.3
   * - fast_cold
     - 8
     - -2.91
     - 346
     - -122.9
     - 74
     - -136.3
     - 6.2 / 51.0
   * - fast_cold
     - 14
     - -2.23
     - 335
     - -125.5
     - 57
     - -140.9
     - 1.8 / 30.3
   * - fast_hot
     - 1
     - -1.66
     - 455
     - -125.5
     - 100
     - -138.6
     - 4.3 / 38.3
   * - fast_hot
     - 8
     - -1.98
     - 453
     - -124.0
     - 98
     - -137.2
     - 3.8 / 35.7
   * - fast_hot
     - 14
     - -1.44
     - 443
     - -126.9
     - 77
     - -142.1
     - 1.1 / 19.3

At 1 kHz the gate noise is mostly flicker noise of the buffer's first-stage nMOS mirror, about 80 % of the power at tt and code 8. At 1 MHz the buffer (about 55 %), the DAC (37 %) and the 40 kohm gate resistor (8 %) share it, and RGA is the largest single resistor (27 nV/rtHz at tt). All 151 rhigh resistors show up in the .noise listing. The four that give nothing at ga are the DAC dummies, whose two ends are both on vss. The slope is steepest in the middle codes, so code 8 has the most AM noise, about -122 dBc/Hz at 1 kHz. At code 1 the device is barely on and the slope is small, most of all at slow_cold.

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
     - sg13_lv_nmos, 16 um in eight fingers at 0.13 um, with a 25 ohm rppd resistor in each source. At 0.13 um the device needs about twice the width for 41.3 ohm of channel at the 1.2 V gate (tt). The channel spreads from 36.8 ohm at fast_cold to 50.4 ohm at slow_hot, so a channel of 50 ohm alone would fall well under the 50 ohm floor of the specification at fast_cold. The rppd lifts every corner by 25 ohm and keeps fast_cold code 15 near 59 ohm.
   * - Drain capacitance
     - not resonated. The device was sized for the least imaginary part of its load impedance in both states
     - 12.3 fF per drain in cutoff on the extracted core at tt (wide device, rppd and wiring). At 90 GHz that is about 140 ohm of reactance, which would cost several dB at code 0 and tilt the match at code 15 on its own.
   * - Resonating inductor
     - none
     - 255 pH from each drain to ground, Q 15, resonating the extracted drain at 90 GHz. It turns the drain into a nearly real load in both states, so both the through and the load keep their phase over 80 to 100 GHz. It also holds the drains at 0 V.
   * - Centre frequency
     - 120 GHz
     - 90 GHz, the radar band of the transceiver. The coupler is a quarter wave at 90 GHz.
   * - Gate drive
     - a pad, with 60 kohm and 300 fF at the gate, two states
     - An on-chip 4-bit rhigh string DAC and an hv Miller buffer, then 40 kohm to each gate and 1 pF on ctl. The element gets 16 set attenuation steps instead of two states, on microamps, and needs no pad at the self-test port.

Code 0 against two matched passes
---------------------------------

At code 0 the signal crosses the coupler twice, once towards the terminations and once back to p2, so the natural yardstick is the loss of two matched passes. The model bench closes the coupler model's own four-port with ideal terminations at 90 GHz (model bench of the same sign-off run, identical at every corner because the coupler model has no corners):

.. list-table::
   :header-rows: 1

   * - Case
     - \|S21\| at 90 GHz
   * - One matched pass, port I into ports II and III
     - -0.60 dB
   * - Two matched passes
     - -1.20 dB
   * - Ports II and III open
     - -0.61 dB
   * - Ports II and III shorted
     - -1.75 dB
   * - Ports II and III matched (the leak alone)
     - -25.0 dB
   * - Code 0, extracted element at tt
     - -1.28 dB

Two matched passes cost 1.20 dB. With ports II and III open, the leak to port IV adds in phase with the reflected waves, so the coupler alone reaches -0.61 dB, and with them shorted the leak subtracts (-1.75 dB). A real termination in cutoff, resonated by its inductor, is a nearly real, positive reflection close to an open, so code 0 profits from the leak in the same way. It sits at -1.28 dB at tt, 0.67 dB below the open coupler, and that excess is the loss of the two resonated drains. The inductor's Q of 15 alone is a parallel resistance of about 2.2 kohm, and the channel in cutoff adds about 3.3 kohm (model fit at code 0, tt), so each termination reflects about 0.93 of the wave, or 0.66 dB. The leak and the drain loss nearly cancel, and code 0 ends up 0.08 dB worse than two matched passes. Over 80 to 100 GHz the code 0 loss is at most 1.48 dB (il_code0 above).
