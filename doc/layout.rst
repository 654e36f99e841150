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

The pitch is the one that the pair sets by itself. MA's halves sit 11.02 um apart, so da's pin stands over the west A half, and db, which starts between the B halves, runs east on TopMetal1 to a pin over the east A half. That run is about half as long as da's join from one A half to the other, and the two drains end up within 0.1 fF of each other. Any wider pitch adds TopMetal1 route to each drain, about 0.09 fF for each micrometre in the kit's extraction rules, and the drain in cutoff is only 0.09 fF under its 18 fF bound at slow_hot.

The pins are TopMetal1 rather than TopMetal2 because TopVia2 needs a 1.9 um pad of TopMetal1 and of TopMetal2 for every 0.9 um cut. By the kit's extraction rules a four-cut TopVia2 array on each drain would add about 1 fF of drain capacitance, and it would still add 0.55 ohm at the high corner.

Drains
------

Each A half's two drain stripes climb into a Metal1 pad that starts 0.67 um north of the source stripes, and a stack of via arrays takes the pad to Metal5. Each level of the stack has 5 x 3 cuts. The B pads sit higher, from 3.58 um, and each B half reaches its pad through a Metal1 bar, 1.28 um wide, that joins its two drain stripes just north of the diffusion. The kit asks for 0.29 um between the cuts of an array with more than three rows and columns, so arrays of more rows are drawn as strips of three rows, 0.29 um apart (proc vias in ``layout/common.tcl``). The drain pads keep the 0.05 um endcap to the north and south only and are inset 0.005 um at the sides, so that five columns fit in 1.85 um. The A pads grow outwards, away from B.

The A halves are joined on Metal5, 0.9 um wide, at the height of the A pads. The join runs over the B bars, which is the one crossing of the two drains, and keeps 1.08 um from the B stacks above it. That distance matters more than the crossing, because Metal5 beside Metal5 couples strongly in the kit's extraction rules. With the B stacks 0.5 um from the join instead of 0.8 um, each drain gained about 0.2 fF (Magic extractions of two intermediate drawings). TopVia1 takes the west A pad up to the da pin. The two B pads share one Metal5 plate, and TopVia1 takes it to TopMetal1, which runs east to the db pin. db thus needs no crossing above its stacks.

The tables give the resistance at the high corner of the kit's values: 20 ohm a cut for Via1 to Via4, 4.0 ohm for TopVia1, 135 mohm a square for Metal1, 103 mohm for Metal2 to Metal5, and 21 mohm for TopMetal1 (the high-corner value of the kit's Magic extraction rules, ``libs.tech/magic/ihp-sg13g2-extract.tech``). The cuts were counted in the GDS that ``make layout`` writes.

.. list-table:: da, from the drain stripes to the pin
   :header-rows: 1

   * - Level
     - Cuts or squares
     - ohm
   * - Metal1, two drain stripes in parallel, each 0.26 um by 0.67 um
     - 2.58 squares each
     - 0.17
   * - Via1 to Via4, each
     - 15 cuts
     - 1.33
   * - One A half, west (A1)
     -
     - 5.50
   * - Metal5 join from the east half (A2) to A1, 0.9 um by 9.58 um
     - 10.64 squares
     - 1.10
   * - One A half, east (A2), with the join
     -
     - 6.60
   * - Both halves in parallel
     -
     - 3.00
   * - Metal5 riser from A1 to the TopVia1 array, 1.44 um by 0.38 um
     - 0.26 square
     - 0.03
   * - TopVia1
     - 12 cuts
     - 0.33
   * - TopMetal1 pin, over its own TopVia1 array
     - 0
     - 0
   * - da
     -
     - 3.36

.. list-table:: db, from the drain stripes to the pin
   :header-rows: 1

   * - Level
     - Cuts or squares
     - ohm
   * - Metal1, two drain stripes in parallel, each 0.26 um by 0.32 um
     - 1.23 squares each
     - 0.08
   * - Metal1 bar to the pad, 1.28 um by 2.33 um
     - 1.82 squares
     - 0.25
   * - Via1 to Via4, each
     - 15 cuts
     - 1.33
   * - One B half
     -
     - 5.66
   * - Both halves in parallel
     -
     - 2.83
   * - Metal5 plate from each pad to the TopVia1 array, in parallel
     - about 0.5 square each
     - 0.03
   * - TopVia1
     - 8 cuts
     - 0.50
   * - TopMetal1, 1.64 um wide, east to the pin
     - 1.68 squares
     - 0.04
   * - db
     -
     - 3.40

da and db differ by 0.04 ohm. The halves are taken in parallel, which holds while their two paths are close. When they differ, each half still carries about half of the current, because its channel is much larger than its wiring, and the mean of the two halves, halved, is the better figure. For da that is 3.03 ohm instead of 3.00, and da is then 3.39 ohm.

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

``spice/access.sp`` carries r_da = 3.36 ohm, r_db = 3.40 ohm, r_return = 0.53 ohm and l_return = 5.9 pH at every corner. The element has one return for both terminations, so it takes the larger of the two rppd returns (RSA's) and the larger return inductance (termination B's). Each termination then sees at least its own return, and every RF row sees the access at least as large as the drawing gives.

.. list-table:: Estimates against their budgets
   :header-rows: 1

   * - Part
     - Budget
     - Estimate
   * - Drain series resistance
     - 3 ohm
     - 3.36 ohm (da), 3.40 ohm (db)
   * - Return resistance of each rppd
     - 1 ohm
     - 0.53 ohm (RSA), 0.52 ohm (RSB)
   * - Return inductance
     - 10 pH
     - 3.5 pH (A), 5.9 pH (B)

The drains still miss their budget, by 0.36 and 0.40 ohm. Every cut that is added brings pad edge with it, and Magic's extraction rules count the fringe of every metal along that edge, about 0.16 fF for each micrometre over the five metals, while the cuts grow only with the area. The devices, their drain stripes and the Metal1 pads hold 14.8 fF of da at slow_hot, and the stacks, the join, the TopVia1 array and the pin take 3.1 fF more, which leaves 0.09 fF to the 18 fF bound. Six columns of cuts on every half would bring da to 2.91 ohm and db to 2.96 ohm, but da to 18.20 fF and db to 18.01 fF at slow_hot (Magic extractions of the same script, one with wider pads and one with the wiring above the Metal1 pads left out, with the device part of the signoff run). Cuts on the drain stripes over the fingers cost still more for each ohm (Design failures, the drain attempt table). The code 15 stretch row, which needs about half the budgets, is missed at tt, while every locked row holds (next but one section).

Drain capacitance
-----------------

.. list-table:: Drain in cutoff, term drain bench on the extracted cell (``signoff run signoff/term.toml``)
   :header-rows: 1

   * - Corner
     - da (fF)
     - db (fF)
   * - tt
     - 17.61
     - 17.52
   * - slow_hot
     - 17.91
     - 17.81
   * - fast_cold
     - 17.45
     - 17.35

da is 0.09 fF above db at every corner (row drain_match of the same configuration, at most 0.5 fF either way). On the extracted core with the access in place the term bench measures 15.28 fF on da and 14.93 fF on db at code 0 at tt, with the gates behind their 40 kohm resistors. Their mean of 15.11 fF wants 207 pH at 90 GHz, so the drain inductor is 205 pH.

RF rows with the access in place
--------------------------------

The element's RF rows were run on the extracted core with the access values above and the 205 pH inductor, at commit "Drain resistance estimates of the new drawing in the access file, 3.36 ohm on da and 3.40 ohm on db; drain inductor retuned to 205 pH for the 15.1 fF that the term bench measures on the extracted core": ``signoff sim signoff/ondalo.toml sparam term model --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2``. Rows that the specification sets at tt alone are given at tt.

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
     - 1.83
     - 1.86
     - 1.85
     - 1.80
     - 1.81
   * - s21_code15 (dB)
     - at most -7
     - -14.06
     - -12.43
     - -14.12
     - -15.03
     - -13.26
   * - s21_code15_90_tt (dB)
     - at most -12 at tt (stretch -16)
     - -15.39
     -
     -
     -
     -
   * - rl_min (dB)
     - at least 10
     - 21.53
     - 21.65
     - 21.49
     - 21.46
     - 21.64
   * - rise_max (dB)
     - at most 0.05
     - -0.727
     - -0.634
     - -0.182
     - -0.750
     - -0.526
   * - fall_min_tt (dB)
     - at least 0.2 at tt
     - 0.723
     -
     -
     -
     -
   * - ron_code15 (ohm)
     - at least 50
     - 63.8
     - 72.7
     - 63.8
     - 58.8
     - 67.5
   * - range (dB)
     - at least 9 at tt, 4 elsewhere
     - 13.82
     - 11.81
     - 13.89
     - 15.07
     - 12.86
   * - model_low (dB)
     - at most 0.5
     - 0.0013
     - 0.0007
     - 0.0009
     - 0.0005
     - 0.0005
   * - model_high (dB)
     - at most 1.5
     - 0.0006
     - 0.0003
     - 0.0009
     - 0.0006
     - 0.0001

The code 15 stretch row is missed at -15.39 dB at tt. The sparam bench with its 20 mismatch samples was not run on this drawing. On the drawing before it (4.38 and 4.23 ohm, 210 pH, and the DAC tree before its Gray code) the samples gave a return loss of at least 21.17 dB, a largest rise of -0.657 dB, code 15 at 90 GHz from -14.98 to -15.15 dB and a smallest fall of 0.589 dB at tt.

Sensitivity
-----------

``make access`` runs the access sweep deck (``signoff sim signoff/ondalo.toml access_sweep --corner tt,slow_hot --out build/access``) on the extracted core and prints code 0 and code 15 \|S21\| at 90 GHz with both drain resistances and the return inductance each taken to one, two, three and four times their estimates. The return resistance stays at its estimate. The tables come from its run at commit "Drain resistance estimates of the new drawing in the access file, 3.36 ohm on da and 3.40 ohm on db; drain inductor retuned to 205 pH for the 15.1 fF that the term bench measures on the extracted core", on the extracted core.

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
     - -1.57
     - -1.63
     - -1.70
     - -1.79
   * - x1
     - slow_hot
     - -1.60
     - -1.66
     - -1.74
     - -1.84
   * - x2
     - tt
     - -1.78
     - -1.85
     - -1.93
     - -2.03
   * - x2
     - slow_hot
     - -1.82
     - -1.89
     - -1.98
     - -2.10
   * - x3
     - tt
     - -1.98
     - -2.06
     - -2.16
     - -2.27
   * - x3
     - slow_hot
     - -2.04
     - -2.12
     - -2.22
     - -2.35
   * - x4
     - tt
     - -2.18
     - -2.27
     - -2.37
     - -2.50
   * - x4
     - slow_hot
     - -2.25
     - -2.34
     - -2.45
     - -2.59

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
     - -15.39
     - -15.43
     - -15.18
     - -14.71
   * - x1
     - slow_hot
     - -13.42
     - -13.75
     - -13.91
     - -13.87
   * - x2
     - tt
     - -14.27
     - -14.28
     - -14.09
     - -13.71
   * - x2
     - slow_hot
     - -12.68
     - -12.94
     - -13.05
     - -13.00
   * - x3
     - tt
     - -13.33
     - -13.33
     - -13.17
     - -12.87
   * - x3
     - slow_hot
     - -12.02
     - -12.22
     - -12.30
     - -12.25
   * - x4
     - tt
     - -12.52
     - -12.52
     - -12.38
     - -12.14
   * - x4
     - slow_hot
     - -11.43
     - -11.58
     - -11.64
     - -11.59

The drain resistance is what moves code 15. At tt it stays under the -12 dB bound up to four times its estimate with any return, about 13.6 ohm, by 0.14 dB in the worst case. The return inductance alone costs at most 0.69 dB at tt up to four times its estimate, and at slow_hot a larger return inductance even deepens code 15 a little. Code 0 at 90 GHz loses about 0.2 dB for each step of the drain resistance and stays below 2.6 dB in every case.
