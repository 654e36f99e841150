RF access of the drawn core
===========================

The termination pair sits on the north edge of the core, and that edge is the RF edge. The coupler lands on the two drain pins, and each drain inductor lands between its drain pin and the ground pin beside it. Every pin on the edge is TopMetal1, 1.64 um deep, flush with the north side of the core (y = 115.8 um in core coordinates).

.. list-table:: RF edge of the core, west to east
   :header-rows: 1

   * - Pin
     - x in the core (um)
     - Width (um)
     - Joined to
   * - vss
     - 49.0 to 51.6
     - 2.6
     - the west ground strap of term
   * - da
     - 56.44 to 58.54
     - 2.1
     - MA, both halves
   * - db
     - 67.46 to 69.56
     - 2.1
     - MB, both halves
   * - vss
     - 74.4 to 77.0
     - 2.6
     - the east ground strap of term

The two vss pins are the RF ground of the element, where the coupler's ground and both inductors return. The core's vss pin on the south edge serves the control path and is joined to them inside the core. All other pins of the core are on the south edge.

Pin pitch
---------

da and db are 11.02 um apart, centre to centre, and each ground pin is 7.19 um from its drain pin. We assume a coupler folded so that ports II and III arrive on the same edge as the inner lines of its two legs, 11 um apart, with the legs opening away from the core so that they run side by side for only a few micrometres. Each inductor is then a TopMetal2 loop that starts on its drain pin and closes on the ground pin outside it, da's to the west and db's to the east, so the two loops face away from each other and from the coupler. The coupler and the inductors must honour these pin positions, and a line that steps between TopMetal1 and TopMetal2 does so with its own TopVia2 array outside the core.

The pitch is the one that the pair sets by itself. MA's halves sit 11.02 um apart, so da's pin stands over the west A half, and db, which starts between the B halves, runs east on TopMetal1 to a pin over the east A half. That run is about as long as da's join from one A half to the other, so the two drains see the same amount of wiring. Any wider pitch adds TopMetal1 route to each drain, about 0.09 fF for each micrometre in the kit's extraction rules, and the drain in cutoff is only 0.17 fF under its 18 fF bound at slow_hot.

The pins are TopMetal1 rather than TopMetal2 because TopVia2 needs a 1.9 um pad of TopMetal1 and of TopMetal2 for every 0.9 um cut. By the kit's extraction rules a four-cut TopVia2 array on each drain would add about 1 fF of drain capacitance, and it would still add 0.55 ohm at the high corner.

Drains
------

Each half's two drain stripes climb into a Metal1 pad that starts 0.67 um north of the source stripes, and a stack of via arrays takes the pad to Metal5. Each level of the stack has 4 x 3 cuts. The kit asks for 0.29 um between the cuts of an array with more than three rows and columns, so arrays of more rows are drawn as strips of three rows, 0.29 um apart (proc vias in ``layout/common.tcl``).

The two B pads share one Metal5 plate, and TopVia1 takes it to TopMetal1. db then runs north on TopMetal1 over da's join, which is the one crossing of the two drains, and east to its pin. The A pads rise on Metal5 to a 0.6 um Metal5 join north of the B plate, and TopVia1 takes the join up to the da pin where it turns north at the west A half. The tables give the resistance at the high corner of the kit's values: 20 ohm a cut for Via1 to Via4, 4.0 ohm for TopVia1, 135 mohm a square for Metal1, 103 mohm for Metal2 to Metal5, and 21 mohm for TopMetal1 (the high-corner value of the kit's Magic extraction rules, ``libs.tech/magic/ihp-sg13g2-extract.tech``). The cuts were counted in the GDS that ``make layout`` writes.

.. list-table:: da, from the drain stripes to the pin
   :header-rows: 1

   * - Level
     - Cuts or squares
     - ohm
   * - Metal1, two drain stripes in parallel, each 0.26 um by 0.67 um
     - 2.58 squares each
     - 0.17
   * - Via1 to Via4, each
     - 12 cuts
     - 1.67
   * - Metal5 riser, 0.6 um by 1.54 um
     - 2.57 squares
     - 0.26
   * - One A half, west (A1)
     -
     - 7.10
   * - Metal5 join from the east half (A2) to the TopVia1 array, 0.6 um by 9.87 um
     - 16.45 squares
     - 1.69
   * - One A half, east (A2), with the join
     -
     - 8.80
   * - Both halves in parallel
     -
     - 3.93
   * - TopVia1
     - 9 cuts
     - 0.44
   * - TopMetal1 pin, over its own TopVia1 array
     - 0
     - 0
   * - da
     -
     - 4.38

.. list-table:: db, from the drain stripes to the pin
   :header-rows: 1

   * - Level
     - Cuts or squares
     - ohm
   * - Metal1, two drain stripes in parallel
     - 2.58 squares each
     - 0.17
   * - Via1 to Via4, each
     - 12 cuts
     - 1.67
   * - One B half
     -
     - 6.84
   * - Both halves in parallel
     -
     - 3.42
   * - Metal5 plate from each pad to the TopVia1 array, in parallel
     - about 0.5 square each
     - 0.03
   * - TopVia1
     - 6 cuts
     - 0.67
   * - TopMetal1, 1.64 um wide, north over the join and east to the pin
     - 5.73 squares
     - 0.12
   * - db
     -
     - 4.23

da and db differ by 0.15 ohm. da has more TopVia1 cuts than db because its join adds 1.69 ohm to the east half.

RF ground
---------

RSA is drawn as two parallel halves of 5 um, one under each A half, so that each A half reaches its own resistor straight down in Metal1 and no source current crosses the row. RSB is one resistor of 10 um in a second row, under the gap between the RSA halves, where the B halves' shared source bar comes down to it. Each rppd's south head joins the ring in Metal1, RSA1 and RSA2 sideways and RSB down to the south side. Via arrays on every level cover those joins up to TopMetal1. Via1 keeps clear of each head's own via row, which the table counts with the rest. TopMetal1 carries the return out to the east and west sides of the ring, where a stack of every metal up to TopMetal1, 2.6 um wide, climbs the whole height of the cell to the vss pins. Under RSB the arrays of Via1 to Via3 leave a window for each gate line and its pin.

.. list-table:: Return of RSA, one half, to its ground pin
   :header-rows: 1

   * - Level
     - Cuts or squares
     - ohm
   * - Via1, the head's own row included
     - 107 cuts
     - 0.19
   * - Via2 to Via4, each
     - 114 cuts
     - 0.18
   * - TopVia1
     - 18 cuts
     - 0.22
   * - TopMetal1 plate, 7.19 um to the strap, 6.26 um wide
     - 1.15 squares
     - 0.02
   * - TopMetal1 strap, 13.18 um to the pin, 2.6 um wide
     - 5.07 squares
     - 0.11
   * - One half
     -
     - 1.07
   * - RSA, both halves in parallel, each to its own side
     -
     - 0.53

.. list-table:: Return of RSB to both ground pins
   :header-rows: 1

   * - Level
     - Cuts or squares
     - ohm
   * - Via1, the head's own row included
     - 212 cuts
     - 0.09
   * - Via2, Via3
     - 240 cuts each
     - 0.08 each
   * - Via4
     - 250 cuts
     - 0.08
   * - TopVia1
     - 52 cuts
     - 0.08
   * - TopMetal1 plate to each strap, in parallel
     - 2.96 squares each
     - 0.03
   * - TopMetal1 straps to the pins, in parallel
     - 6.57 squares each
     - 0.07
   * - RSB
     -
     - 0.52

The tables take the current up through the plate's arrays and then along TopMetal1 alone. The lower metals of each strap carry part of it in parallel, so the figures are on the high side.

The source side has no cut. Each source stripe runs down in Metal1 to its bar, and each bar runs 2.3 um wide onto its rppd's north head. That is about 0.15 ohm for termination A and 0.3 ohm for termination B, which the access file leaves out.

Return inductance
-----------------

The return inductance is the partial self-inductance of each strap and plate, as rectangular bars (Inductance Calculations, Grover, the formula for a straight bar of rectangular section), less the mutual inductance between each strap and the drain path that it returns, as two parallel filaments. The current is taken in TopMetal1 alone, 2 um thick. The drain path of termination A runs down each A half, 7.19 um from its strap, and each half returns through its own side. Termination B runs down the middle, 12.7 um from both straps, and returns through both, whose mutual inductance adds to the pair.

.. list-table:: Return inductance
   :header-rows: 1

   * - Part
     - Length, width
     - pH
   * - Strap of one A half, self
     - 13.18 um, 2.6 um
     - 6.13
   * - less its mutual with the A half, 7.19 um away
     -
     - -1.74
   * - Plate from the RSA half to the strap, self
     - 7.19 um, 6.26 um
     - 1.89
   * - One A half
     -
     - 6.27
   * - Termination A, both halves with the straps' mutual of 0.67 pH
     -
     - 3.5
   * - Strap from RSB, self
     - 17.08 um, 2.6 um
     - 8.76
   * - less its mutual with the B path, 12.7 um away
     -
     - -1.86
   * - Plate from RSB to the strap, self, in two widths
     - 3.03 um of 2.16 um, 9.67 um of 6.26 um
     - 3.70
   * - One side
     -
     - 10.60
   * - Termination B, both sides with the straps' mutual of 1.11 pH
     -
     - 5.9

The access file
---------------

``spice/access.sp`` carries r_da = 4.38 ohm, r_db = 4.23 ohm, r_return = 0.53 ohm and l_return = 5.9 pH at every corner. The element has one return for both terminations, so it takes the larger of the two rppd returns (RSA's) and the larger return inductance (termination B's). Each termination then sees at least its own return, and every RF row sees the access at least as large as the drawing gives.

.. list-table:: Estimates against their budgets
   :header-rows: 1

   * - Part
     - Budget
     - Estimate
   * - Drain series resistance
     - 3 ohm
     - 4.38 ohm (da), 4.23 ohm (db)
   * - Return resistance of each rppd
     - 1 ohm
     - 0.53 ohm (RSA), 0.52 ohm (RSB)
   * - Return inductance
     - 10 pH
     - 3.5 pH (A), 5.9 pH (B)

The drains miss their budget. The capacitance of each drain stack grows with the edge of its pads, about 0.16 fF for each micrometre of edge over the five metals in the kit's extraction rules, while the cuts grow only with the area. The devices, their fingers and the Metal1 pads already hold 14.7 fF of da at slow_hot, and the stacks, the Metal5 join, the crossing and the TopMetal1 pin take 3.1 fF more, which leaves 0.17 fF to the 18 fF bound. Stacks of 6 x 3 cuts would bring da to about 3.2 ohm and its capacitance to 18.5 fF at slow_hot. Both capacitances are Magic extractions of the same cell, one with the wiring above the Metal1 pads left out and one with wider pads. The code 15 stretch row, which needs about half the budgets, is missed at -15.1 dB at tt, while every locked row holds (next but one section).

Drain capacitance
-----------------

.. list-table:: Drain in cutoff, term drain bench on the extracted cell (``signoff run signoff/term.toml``)
   :header-rows: 1

   * - Corner
     - da (fF)
     - db (fF)
   * - tt
     - 17.54
     - 17.12
   * - slow_hot
     - 17.83
     - 17.41
   * - fast_cold
     - 17.37
     - 16.95

da is 0.42 fF above db at every corner (row drain_match of the same configuration, at most 0.5 fF either way). On the extracted core with the access in place the term bench measures 15.21 fF on da and 14.43 fF on db at code 0 at tt, with the gates behind their 40 kohm resistors, and the drain inductor of 210 pH resonates their mean of 14.82 fF at 90 GHz.
RF rows with the access in place
--------------------------------

The element's RF rows were run on the extracted core with the access values above and the 210 pH inductor, at commit "RF access values from the drawn term cell; drain inductor retuned to 210 pH for the extracted drain with the access in place": ``signoff sim signoff/ondalo.toml sparam term --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2``, and the sparam bench at tt with its 20 mismatch samples (``signoff sim signoff/ondalo.toml sparam --corner tt -j 2``). Rows that the specification sets at tt alone are given at tt.

.. list-table:: RF rows, extracted core
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - il_code0 (dB)
     - at most 3
     - 1.87
     - 1.91
     - 1.89
     - 1.84
     - 1.85
   * - s21_code15 (dB)
     - at most -7
     - -13.84
     - -12.27
     - -13.90
     - -14.79
     - -13.07
   * - s21_code15_90_tt (dB)
     - at most -12 at tt (stretch -16)
     - -15.09
     -
     -
     -
     -
   * - rl_min (dB)
     - at least 10
     - 21.29
     - 21.32
     - 21.25
     - 21.28
     - 21.37
   * - rise_max (dB)
     - at most 0.05
     - -0.702
     - -0.616
     - -0.183
     - -0.720
     - -0.507
   * - fall_min_tt (dB)
     - at least 0.2 at tt
     - 0.688
     -
     -
     -
     -
   * - ron_code15 (ohm)
     - at least 50
     - 64.6
     - 73.4
     - 64.6
     - 59.6
     - 68.3
   * - range (dB)
     - at least 9 at tt, 4 elsewhere
     - 13.49
     - 11.57
     - 13.55
     - 14.68
     - 12.57

Over the 20 mismatch samples at tt the return loss is at least 21.17 dB (sample 18), the largest rise -0.657 dB (sample 4), code 15 at 90 GHz -14.98 to -15.15 dB and the smallest fall 0.589 dB.

Sensitivity
-----------

``make access`` runs the access sweep deck (``signoff sim signoff/ondalo.toml access_sweep --corner tt,slow_hot --out build/access``) on the extracted core and prints code 0 and code 15 \|S21\| at 90 GHz with both drain resistances and the return inductance each taken to one, two, three and four times their estimates. The return resistance stays at its estimate. The tables come from its run at commit "Access sweep: code 0 and code 15 at 90 GHz with the drain resistance and the return inductance up to four times their estimates, run by make access", on the extracted core.

.. list-table:: Code 0 \|S21\| at 90 GHz (dB), drain resistance down, return inductance across, tt and slow_hot
   :header-rows: 1

   * - Drain
     - Corner
     - Return x1
     - x2
     - x3
     - x4
   * - x1
     - tt
     - -1.61
     - -1.66
     - -1.72
     - -1.81
   * - x1
     - slow_hot
     - -1.64
     - -1.70
     - -1.77
     - -1.86
   * - x2
     - tt
     - -1.86
     - -1.93
     - -2.01
     - -2.10
   * - x2
     - slow_hot
     - -1.91
     - -1.98
     - -2.06
     - -2.17
   * - x3
     - tt
     - -2.11
     - -2.18
     - -2.28
     - -2.39
   * - x3
     - slow_hot
     - -2.17
     - -2.25
     - -2.35
     - -2.48
   * - x4
     - tt
     - -2.35
     - -2.43
     - -2.54
     - -2.67
   * - x4
     - slow_hot
     - -2.42
     - -2.51
     - -2.63
     - -2.77

.. list-table:: Code 15 \|S21\| at 90 GHz (dB), drain resistance down, return inductance across, tt and slow_hot
   :header-rows: 1

   * - Drain
     - Corner
     - Return x1
     - x2
     - x3
     - x4
   * - x1
     - tt
     - -15.09
     - -15.12
     - -14.88
     - -14.44
   * - x1
     - slow_hot
     - -13.21
     - -13.51
     - -13.65
     - -13.60
   * - x2
     - tt
     - -13.77
     - -13.77
     - -13.59
     - -13.26
   * - x2
     - slow_hot
     - -12.32
     - -12.53
     - -12.62
     - -12.57
   * - x3
     - tt
     - -12.69
     - -12.68
     - -12.54
     - -12.29
   * - x3
     - slow_hot
     - -11.54
     - -11.70
     - -11.75
     - -11.70
   * - x4
     - tt
     - -11.80
     - -11.78
     - -11.67
     - -11.47
   * - x4
     - slow_hot
     - -10.86
     - -10.98
     - -11.01
     - -10.97

The drain resistance is what moves code 15. At tt it stays under the -12 dB bound up to three times its estimate with any return, about 13 ohm, and passes it between three and four times. The return inductance alone costs at most 0.65 dB at tt up to four times its estimate, and at slow_hot a larger return inductance even deepens code 15 a little. Code 0 at 90 GHz loses about 0.25 dB for each step of the drain resistance and stays below 2.8 dB in every case.
