Design failures
===============

Each failure met while building the element is kept here with its cause and fix. Figures are from the schematic, and each names the run that made it.

Drain inductor sized for a guessed capacitance
----------------------------------------------

The first netlists used 220 pH, sized for about 14 fF of drain. The term bench then measured 10.85 fF in cutoff at tt (device plus 3 fF of leaf wiring), which wants 290 pH at 90 GHz. Adding the estimated core wiring of 4 fF on each drain raised the total to 15.0 fF, so the inductor is now 210 pH. The term bench prints the drain capacitance at code 0, so a change of device or wiring shows at once.

Bench file names lost their code
--------------------------------

``wrdata sparam_code$k.txt`` stopped the compress and sparam benches with "no such variable", because ngspice reads ``$k.txt`` as one variable name. The name is now written ``sparam_code{$k}.txt``.

Power-up transient stalled on the 10 ms ramp
--------------------------------------------

With a 2 us step limit the 10 ms run (tt, code 8, vdd first) stopped at 15.3 ms with "timestep too small", while vref was ramping. With 1 us it passed in 60 s, and 0.5 us is used to keep a margin at the other corners (75 s a run).

Channel spread smaller than planned
-----------------------------------

The plan took a 2.5 times spread of the bare channel between fast_cold and slow_hot. The term bench measured 1.37 times (36.8 to 50.4 ohm, W 16u, gate at 1.2 V), so rppd was sized to keep fast_cold clear of 55 ohm rather than to compress the spread.

DAC string current at fast_hot
------------------------------

The string is 977 kohm at tt (1.23 uA), but rhigh spreads from 611 kohm at fast_hot to 1.42 Mohm at slow_cold, so the string draws 1.96 uA at fast_hot (dac check run of the first cut at fast_hot). The current row is judged at tt only, where the budget of 1.5 uA holds. The string was left at about 8 kohm a unit.

Transmission gates are mostly nMOS
----------------------------------

With their bulk at vdd, the hv pMOS of the tree have a threshold of about 1.3 V, above vref, so they hardly conduct anywhere in the 0 to 1.2 V range. Each gate works as an nMOS pass device (about 5 kohm at vref). They are kept as transmission gates, and the tap error stays under 1 uV at tt.

Buffer output dips at power-up
------------------------------

With vref raised after vdd, ctl dips to about -0.3 V as vref starts to rise, because the first stage pulls down through the Miller capacitor while the pull-up has no supply yet. The powerup bench judges the gate magnitude, which stays within 1.32 V (0.30 V at tt, 1 us ramps, vref first).

Design attempts
---------------

Every row that needed more than one try is recorded here with the change, the figure and the run.

.. list-table:: Code 15 |S21| at 90 GHz, typical (s21_code15_90_tt, stretch bound -16 dB)
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
     - Run
   * - 1
     - rppd 10u by 0.8u (28 ohm), 290 pH, buffer replaced by a 1 kohm stand-in
     - -15.86 dB, stretch missed
     - signoff sim sparam --corner tt
   * - 2
     - rppd 10u by 0.7u (25 ohm)
     - -16.72 dB
     - signoff sim sparam --corner tt
   * - 3
     - 4 fF core wiring on each drain, 210 pH, real buffer
     - -17.03 dB
     - signoff sim sparam --corner tt

.. list-table:: DAC taps (fall_min_tt, rise_max)
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
     - Run
   * - 1
     - first-cut segments 40 6 4 3 3 3 3 4 4 5 6 7 9 11 12 units of 8.1 kohm, tap 1 at 0.40 V
     - tap 1 below the threshold region, so code 1 would fall only 0.14 dB, under the 0.2 dB row (gate sweep at tt)
     - gate-voltage sweep of term, gatenet, coupler and inductors, outside the project
   * - 2
     - segments 50 6 5 5 4 4 5 4 5 5 4 6 5 6 6, chosen for equal dB steps at tt from the same sweep, tap 1 at 0.50 V
     - fall_min_db 0.885 dB, rise_max_db -0.885 dB
     - signoff sim sparam --corner tt
