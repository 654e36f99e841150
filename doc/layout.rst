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

The tables give the resistance at the high corner of the kit's values: 22 ohm a diffusion contact, 20 ohm a cut for Via1 to Via4, 4.0 ohm for TopVia1, 135 mohm a square for Metal1, 103 mohm for Metal2 to Metal5, and 21 mohm for TopMetal1 (the high-corner value of the kit's Magic extraction rules, ``libs.tech/magic/ihp-sg13g2-extract.tech``). The cuts were counted in the GDS that ``make layout`` writes, and every stripe of a half has six diffusion contacts. The drain path starts at those contacts, because the sg13_lv model has no drain or source resistance of its own. Each stripe collects its current evenly along the 1.86 um of its contacts, so a third of its Metal1 there is counted.

.. list-table:: da, from the diffusion contacts to the pin
   :header-rows: 1

   * - Level
     - Cuts or squares
     - ohm
   * - Diffusion contacts, two drain stripes
     - 12 cuts
     - 1.83
   * - Metal1 in the fingers, two stripes in parallel, each 0.26 um by 1.86 um, a third of it
     - 7.15 squares each
     - 0.16
   * - Metal1, two drain stripes in parallel, each 0.26 um by 0.67 um
     - 2.58 squares each
     - 0.17
   * - Via1 to Via4, each
     - 15 cuts
     - 1.33
   * - One A half, west (A1)
     -
     - 7.49
   * - Metal5 join from the east half (A2) to A1, 0.9 um by 9.58 um
     - 10.64 squares
     - 1.10
   * - One A half, east (A2), with the join
     -
     - 8.59
   * - Both halves in parallel
     -
     - 4.00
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
     - 4.36

.. list-table:: db, from the diffusion contacts to the pin
   :header-rows: 1

   * - Level
     - Cuts or squares
     - ohm
   * - Diffusion contacts, two drain stripes
     - 12 cuts
     - 1.83
   * - Metal1 in the fingers, two stripes in parallel, each 0.26 um by 1.86 um, a third of it
     - 7.15 squares each
     - 0.16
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
     - 7.65
   * - Both halves in parallel
     -
     - 3.83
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
     - 4.40

da and db differ by 0.04 ohm. The contacts and the Metal1 in the fingers take 1.0 ohm of each. The halves are taken in parallel, which holds while their two paths are close. When they differ, each half still carries about half of the current, because its channel is much larger than its wiring, and the mean of the two halves, halved, is the better figure. For da that is 4.02 ohm instead of 4.00, and da is then 4.38 ohm.

Sources
-------

Each source stripe runs down in Metal1 to a bar under its half. Each A half's bar runs 2.3 um wide onto its own RSA half, and the B halves share one bar, 4.6 um wide, that reaches RSB through the gap between the RSA halves. The device model has no source resistance either, and at the code 15 gate there is no DC drain current, so a resistance in the source adds to the channel just as one in the drain does. The access file therefore adds the source side to r_da and r_db. The poly contacts of the rppd heads are not counted, because the rppd model carries its own end resistance.

.. list-table:: Source side, from the diffusion contacts to the rppd head
   :header-rows: 1

   * - Level
     - Cuts or squares
     - ohm
   * - Diffusion contacts, three source stripes of one half
     - 18 cuts
     - 1.22
   * - Metal1 in the fingers, three stripes in parallel, each 0.26 um by 1.86 um, a third of it
     - 7.15 squares each
     - 0.11
   * - Metal1, three source stripes in parallel down to the bar, each 0.26 um by 0.77 um
     - 2.96 squares each
     - 0.13
   * - One half, down to its bar
     -
     - 1.46
   * - Bar of one A half onto its RSA half, 2.3 um by 2.87 um
     - 1.25 squares
     - 0.17
   * - Termination A, both halves in parallel
     -
     - 0.82
   * - Both B halves in parallel, down to their bar
     -
     - 0.73
   * - Bar of the B halves onto RSB, 4.6 um by 6.97 um
     - 1.51 squares
     - 0.20
   * - Termination B
     -
     - 0.94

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

Return inductance
-----------------

The return inductance is the inductance of the loop that each termination's current makes, from its drain pin down through the device and the rppd and back up the straps to the ground pins. Every straight part is a rectangular bar (Inductance Calculations, Grover, the formula for a straight bar of rectangular section), and a part that runs beside another with the opposite current is linked to it by the mutual inductance of two parallel filaments. The straps and plates are taken in TopMetal1 alone, 2 um thick. The forward run from the pin to the rppd is taken at its own width and 0.5 um thick, because it runs mostly in Metal1 to Metal5. A part at right angles to the straps has no mutual inductance with them.

Termination A runs down each A half, 11.93 um from the middle of the da pin to the far head of its RSA half and 7.19 um from its strap, and each half returns through its own side. The east half's current also runs along the Metal5 join. Two half loops L1 and L2 that share the current and are linked by M make (L1 + L2 + 2M)/4. Termination B runs down the middle, 16.03 um from the TopMetal1 run to the far head of RSB and 12.7 um from both straps, and returns through both. Its run carries the whole current and each strap half of it, so the loop is the run, both sides in parallel, less twice the run's mutual with one strap. B reaches its pin along 5.51 um of TopMetal1.

.. list-table:: Return inductance
   :header-rows: 1

   * - Part
     - Length, width
     - pH
   * - Strap of one A half, self
     - 13.18 um, 2.6 um
     - 6.13
   * - Plate from the RSA half to the strap, self
     - 7.19 um, 6.26 um
     - 1.89
   * - Run of one A half from the pin to RSA, self
     - 11.93 um, 2.3 um
     - 6.43
   * - less twice the mutual of the run and the strap, 7.19 um apart
     -
     - -3.48
   * - One A half, west (A1)
     -
     - 10.97
   * - Metal5 join, self
     - 11.02 um, 0.9 um
     - 7.24
   * - One A half, east (A2), with the join
     -
     - 18.21
   * - Termination A, both halves with the straps' mutual of 0.67 pH
     -
     - 7.6
   * - Strap from RSB, self
     - 17.08 um, 2.6 um
     - 8.76
   * - Plate from RSB to the strap, self, in two widths
     - 3.03 um of 2.16 um, 9.67 um of 6.26 um
     - 3.70
   * - Both sides in parallel, with the straps' mutual of 1.11 pH
     -
     - 6.79
   * - Run of B from its TopVia1 array to RSB, self
     - 16.03 um, 4.6 um
     - 7.72
   * - less twice its mutual with one strap, 12.7 um apart
     -
     - -3.72
   * - TopMetal1 from the B plate to the db pin, self
     - 5.51 um, 1.64 um
     - 1.93
   * - Termination B
     -
     - 12.7

The access file
---------------

``spice/access.sp`` carries r_da = 5.18 ohm (4.36 ohm of drain and 0.82 ohm of source), r_db = 5.34 ohm (4.40 and 0.94 ohm), r_return = 0.53 ohm and l_return = 12.7 pH at every corner. The element has one return for both terminations, so it takes the larger of the two rppd returns (RSA's) and the larger loop inductance (termination B's). Each termination then sees at least its own loop. The forward run belongs to one termination, but the access file holds only the shared l_return, so in the element the run also couples the two terminations. That is the safe side for the code 15 resistance under the coupler's quadrature drive, which falls as the shared part grows (section RF rows with the access in place).

.. list-table:: Estimates against their budgets
   :header-rows: 1

   * - Part
     - Budget
     - Estimate
   * - Drain series resistance
     - 3 ohm
     - 4.36 ohm (da), 4.40 ohm (db)
   * - Source side
     - none of its own
     - 0.82 ohm (A), 0.94 ohm (B)
   * - Return resistance of each rppd
     - 1 ohm
     - 0.53 ohm (RSA), 0.52 ohm (RSB)
   * - Return inductance, the whole loop
     - 10 pH
     - 7.6 pH (A), 12.7 pH (B)

The drains miss their budget by 1.36 and 1.40 ohm, and 1.0 ohm of each is the contacts and the Metal1 in the fingers, which no change of the wiring removes. Every cut that is added to the wiring brings pad edge with it, and Magic's extraction rules count the fringe of every metal along that edge, about 0.16 fF for each micrometre over the five metals, while the cuts grow only with the area. The devices, their drain stripes and the Metal1 pads hold 14.8 fF of da at slow_hot, and the stacks, the join, the TopVia1 array and the pin take 3.1 fF more, which leaves 0.09 fF to the 18 fF bound. Six columns of cuts on every half would take about 0.45 ohm off each drain, but bring da to 18.20 fF and db to 18.01 fF at slow_hot (Magic extractions of the same script, one with wider pads and one with the wiring above the Metal1 pads left out, with the device part of the signoff run). Cuts on the drain stripes over the fingers cost still more for each ohm (Design failures, the drain attempt table).

The loop of termination B is 2.7 pH over the 10 pH budget, because its run from the pin down to RSB is 16 um long and 12.7 um from the straps. With these access values and the 320 pH drain inductor the code 15 stretch row is met at tt, at -16.68 dB in the sign-off run of commit 57f74e4 (Ondalo datasheet, Electrical characteristics).

Resistance extraction
---------------------

``make access-check`` compares the access file with Magic's resistance extraction of the drawn term cell. It runs ``layout/extresist.tcl`` in Magic on a flattened copy of build/layout/term.mag, and Magic writes the copy and all of its files under build/access-check. The script uses extract style ngspice(hrhc), the high corner of the kit's values, then extresist and ext2spice with the resistor network. In the copy every label becomes a port, so that both ground pins are drive points of vss and end on the one node vss. ``python3 -m ondalo.access_check`` then reads the network, ties the device terminals of each net together and solves three resistances for each termination. The drain runs from the devices' drain terminals to the pin, the source from their source terminals to the rppd heads, and the return from the rppd's far heads to the ground pins. The poly contacts of every rppd head (20 ohm a cut, 14 cuts on an RSA half and 29 on RSB) are taken out, because the rppd model carries its own end resistance. The script stops with an error on a missing file, a garbled line or a node that it can't find.

The model rows check how the blocks are put together, because the access file feeds both sides of them, the element and the model's terminations. ``make access-check`` checks the access values. Magic extracts no inductance, so l_return has no counterpart in it.

.. list-table:: ``make access-check`` on the drawn term cell (extracted), 2026-12-23, at the commit that adds it, in ohm
   :header-rows: 1

   * - Termination
     - Part
     - Extracted
     - Access file
   * - A
     - drain
     - 4.515
     -
   * - A
     - source
     - 0.846
     -
   * - A
     - drain and source
     - 5.361
     - r_da 5.180
   * - B
     - drain
     - 4.504
     -
   * - B
     - source
     - 0.967
     -
   * - B
     - drain and source
     - 5.471
     - r_db 5.340
   * - A
     - return
     - 0.248
     -
   * - B
     - return
     - 0.289
     -
   * - larger
     - return
     - 0.289
     - r_return 0.530

The extraction reads 0.15 ohm more than the tables on da, 0.10 ohm more on db and 0.03 ohm more on each source side, so the access file's series values are 0.18 and 0.13 ohm under it. Part of that is Magic's own. It ties each stripe to one point at the middle of its finger, and so counts half of the stripe's Metal1 in the fingers where the tables count a third. The rest is spread over the join, the B bars and the tops of the stacks, where the current does not run as straight as the tables take it. We keep the tables' values in the access file. By the sensitivity tables below the 0.18 ohm is worth about 0.01 dB at code 0 and 0.06 dB at code 15 at 90 GHz, and it raises the code 15 resistance a little (section RF rows with the access in place). The returns come out at about half of the tables' figures, because the lower metals of each strap carry part of the current.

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

da is 0.09 fF above db at every corner (row drain_match of the same configuration, at most 0.5 fF either way). On the extracted core with the access in place the term bench measures 15.28 fF on da and 14.93 fF on db at code 0 at tt, with the gates behind their 40 kohm resistors. Their mean of 15.11 fF wanted 207 pH at 90 GHz, and the drain inductor was 205 pH until it was tuned to the load state instead. At code 15 the same bench now reads 9.67 fF at the pins at tt (mean of da and db, inductor model taken out), which wants 323 pH, and the inductor is 320 pH (Design failures, Drain inductor tuned to the through state). Each inductor loop lands between its drain pin and the ground pin beside it, 7.19 um apart, whatever its value.

With the access values of this document the same bench reads 15.68 fF on da and 15.33 fF on db at tt, because the larger series resistance and loop inductance change what it reads at the pins as capacitance (term bench at tt of the next section).

RF rows with the access in place
--------------------------------

The element's RF rows were run on the extracted core with the access values of that time (r_da 3.36 ohm, r_db 3.40 ohm, r_return 0.53 ohm, l_return 5.9 pH) and the 205 pH inductor, at commit "Drain resistance estimates of the new drawing in the access file, 3.36 ohm on da and 3.40 ohm on db; drain inductor retuned to 205 pH for the 15.1 fF that the term bench measures on the extracted core": ``signoff sim signoff/ondalo.toml sparam term model --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2``. Rows that the specification sets at tt alone are given at tt.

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

With those values the code 15 stretch row was missed at -15.39 dB at tt. The sparam bench with its 20 mismatch samples was not run on this drawing. On the drawing before it (4.38 and 4.23 ohm, 210 pH, and the DAC tree before its Gray code) the samples gave a return loss of at least 21.17 dB, a largest rise of -0.657 dB, code 15 at 90 GHz from -14.98 to -15.15 dB and a smallest fall of 0.589 dB at tt.

The ron_code15 figures in the table come from the term bench as it was then, which drove each drain alone. The term bench now drives both drains at once, 90 degrees apart, with db first leading and then lagging da, because the coupler drives them that way. Each termination's 1/Re(I/V) at its own drain is read for both signs, and r_code15_ohm is the lowest of the four. With the access values of this document and the 205 pH inductor of that time, the sparam and term benches were run on the extracted core with ``signoff sim signoff/ondalo.toml sparam --corner tt`` and ``signoff sim signoff/ondalo.toml term --corner tt`` and then ``--corner fast_cold``. The other corners have not been run on these values.

.. list-table:: RF rows with the access values of this document, extracted core
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - fast_cold
   * - il_code0 (dB)
     - at most 3
     - 2.10
     -
   * - s21_code15 (dB)
     - at most -7
     - -13.41
     -
   * - s21_code15_90_tt (dB)
     - at most -12 at tt (stretch -16)
     - -14.75
     -
   * - rl_min (dB)
     - at least 10
     - 19.27 (19.20 in 20 mismatch samples)
     -
   * - rise_max (dB)
     - at most 0.05
     - -0.641 (-0.611 in 20 mismatch samples)
     -
   * - fall_min_tt (dB)
     - at least 0.2 at tt
     - 0.529
     -
   * - range (dB)
     - at least 9 at tt
     - 12.99
     -
   * - ron_code15 (ohm), quadrature
     - at least 50
     - 54.9
     - 50.3

Code 0 is 0.27 dB worse than in the table above and code 15 at 90 GHz 0.64 dB shallower, from the contacts, the source side and the longer loop together. At fast_cold termination A reads 50.35 ohm at code 15 with db leading, and termination B 50.49 ohm with db lagging, while the other termination of each pair reads about 67 ohm. That is 0.35 ohm above the floor. The shared loop inductance sets that margin. The same fast_cold deck, rerun with l_return set back to 5.9 pH, gives 55.24 ohm, and rerun with r_da and r_db at the extracted 5.36 and 5.47 ohm, 50.50 ohm.

Sensitivity
-----------

``make access`` runs the access sweep deck (``signoff sim signoff/ondalo.toml access_sweep --corner tt,slow_hot --out build/access``) on the extracted core and prints code 0 and code 15 \|S21\| at 90 GHz with both drain resistances and the return inductance each taken to one, two, three and four times their estimates. The return resistance stays at its estimate. The tables come from its run at commit "Drain resistance estimates of the new drawing in the access file, 3.36 ohm on da and 3.40 ohm on db; drain inductor retuned to 205 pH for the 15.1 fF that the term bench measures on the extracted core", on the extracted core. The estimates were then 3.36 and 3.40 ohm of drain and 5.9 pH of return.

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
