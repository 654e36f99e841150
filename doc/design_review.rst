Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it. Each finding below names the case that failed on the plan, how serious it was, what was changed, and the bench, row or test that now covers it. The figures of the first two tables come from the schematic of the first cut: those marked tt from ``signoff sim signoff/ondalo.toml BENCH --corner tt``, the others from the sign-off run of CI at all five corners. The third table's figures come from the extracted layout and name their run.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Code 15 window. At 160 ohm at slow_hot the leak in its worst phase leaves code 15 at -6.3 dB at 100 GHz, above the -7 dB limit. The ceiling is about 128 ohm, and a 2.5 times channel spread leaves no room for it.
     - high
     - An rppd resistor in each source, sized from the bare channel measured at five corners. The term bench measured a spread of only 1.37 times (36.8 ohm at fast_cold to 50.4 ohm at slow_hot, W 16u), so rppd is 25 ohm and keeps fast_cold clear of 55 ohm. The choice is noted in the term schematic.
     - term bench at every corner, printing r_channel15_ohm beside r_code15_ohm (58.4 ohm at fast_cold to 74.0 ohm at slow_hot); row s21_code15
   * - 2
     - Typical code 15. A 53 ohm floor with the spread split evenly puts tt at about 84 ohm and code 15 at -12.0 to -11.5 dB at 90 GHz.
     - high
     - Same spread compression. Code 15 is 64 ohm at tt.
     - rows s21_code15_90_tt and s21_code15_90_stretch (-17.0 dB at tt); row s21_code15 (-13.5 dB worst, slow_hot)
   * - 3
     - On-resistance floor. Re(Z) with the inductor reads 49 to 51 ohm for a 53 ohm channel.
     - medium
     - The figure is the parallel resistance 1/Re(Y) at 90 GHz with the inductor.
     - row ron_code15
   * - 4
     - Leak null below code 12. Equal steps at tt put codes 11 and 12 past the null at fast_cold, a rise of up to 20 dB.
     - medium
     - Taps were chosen from a sweep of the gate voltage at all five corners. \|S21\| falls at every step up to vref at every corner, so the null is never reached. The largest rise over codes 0 to 12 is -0.165 dB (slow_cold).
     - rows rise_max (every corner) and rise_max_mismatch (20 samples)
   * - 5
     - Code 0 budget. 15 to 30 fF of drain and a series-R inductor give 2.4 to 3.0 dB at 80 GHz.
     - medium
     - Drain in cutoff is 15.0 fF with wiring (10.85 fF device and leaf wiring, 4 fF core wiring), stated in the term schematic and printed by the term bench. Code 0 loss is 1.31 dB at tt.
     - row il_code0 at every corner
   * - 6
     - Phase-margin bench. With the loop open at DC, 87 dB of gain puts any offset on a rail and there is no crossing.
     - medium
     - The loop bench breaks the loop for AC only, with a series source in the feedback wire, prints tap_error_mv and prints an error, not a margin, where no crossing exists.
     - row pm; the loop bench's own error line
   * - 7
     - Model. Equations (9) and (10) assume an ideal coupler, and an RC fitted with the inductor counts it twice.
     - medium
     - The model bench runs the coupler model alone as a four-port and the extracted core without its inductors, fits each termination as a parallel RC per code over 80 to 100 GHz, adds the inductor once from its L and Q, and reduces the four-port with the two unequal terminations (``ondalo/model.py``). The reduction is checked against scikit-rf's own connection of two one-ports to a lossy, leaky four-port.
     - rows model_low and model_high at every corner; tests/test_model.py and tests/test_reduction.py
   * - 8
     - Coupler loss slope. A ladder with plain series R was expected to give a flat loss.
     - medium
     - Skin-effect R-L branches in each section. In this eight-section ladder a plain series R already gives nearly a square-root law, because odd-mode standing waves grow with frequency, so the skin branch carries only 1.2 % of the resistance at 90 GHz.
     - tests/test_models.py at 80, 90 and 100 GHz

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Start-up on a slow supply. A 1 us ramp kicks a self-biased loop out of its zero-current state through 50 fF, but a 10 ms ramp gives only 15 pA, so start-up is not shown.
     - medium
     - The buffer bias is a resistor-referenced branch (1.71 Mohm rhigh between two diodes) with no zero-current state. The powerup bench adds 10 ms ramps in both supply orders at codes 8 and 15, from all nodes at 0 V (uic), and start_error_mv is judged over every ramp.
     - row start_up at every corner (at most 0.037 mV, fast_hot)
   * - 10
     - RF rows without core wiring. 4 fF of wiring on each drain moves code 15 at 100 GHz from -7.0 to about -6.4 dB at slow_hot, and the leaf-only runs would not show it.
     - medium
     - The core is drawn, and ondalo_core is listed in signoff/ondalo.toml with its layout, so every bench that instantiates it simulates its flat extraction, leaves and wiring together. The estimated wiring left ``spice/ondalo_core.sp``, and the drain inductor was retuned to the extracted drain (255 pH for 12.3 fF at tt).
     - every RF row on the extracted core at all five corners (sign-off run in the README)

Cases from the layout and model review
--------------------------------------

The plan for the drawn core, the model and the datasheet was reviewed before the core was drawn. Figures marked extracted come from the sign-off run named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Circuit fault in a drawn cell. A fault patched into ``cells/dac.sch`` alone only changes the schematic netlist. Once dac has its layout, the benches simulate the extraction, so code 0 would still sit at 9.8 mV at fast_hot and gate_low would never fail.
     - high
     - A fault in a drawn cell is planted in its schematic and its layout script together, and its build (``make netlist layout``) remakes both. The control-path fault exchanges b3 and b3b on the last tree level in ``cells/dac.sch`` and in the two matching lines of ``layout/dac.tcl``.
     - the control-path fault of signoff/ondalo.toml, caught by gate_low on the extracted core (0.83 V at every corner, against 0.15 V)
   * - 12
     - Device probes after extraction. The term bench read the bare channel from ``@n.xcore.xterm.xma.nsg13_lv_nmos[gds]``. An extracted netlist is flat and renumbered, and each device is two halves, so that line gives nothing and the whole run is void.
     - high
     - The benches read port quantities only. The bare channel comes from the channel bench, on two bare kit devices of the drawn size (two halves of four 2u fingers), printed at every corner as the stretch row channel15.
     - rows ron_code15 and channel15 at every corner
   * - 13
     - Model fault the model can't see. The model reads the coupler model and the extracted core, so a slip inside either moves model and simulation together.
     - medium
     - The model fault is a copy slip in ``spice/ondalo.sp``, which the model never reads: the second drain inductor is a copy of the first with only its name changed, so both sit on da and db has none. A stale inductor value was tried first and can't serve, because 210 pH in place of 255 pH on one drain moves the model's \|S21\| at 90 GHz at tt by at most 0.37 dB (code 15).
     - the model fault of signoff/ondalo.toml, caught by model_low (2.04 dB at slow_hot, ``signoff sim signoff/ondalo.toml model --corner slow_hot`` on a patched copy)
   * - 14
     - Layout fault that changes nothing simulated. Mismatch in ngspice has no position term, so the pair placed AABB instead of ABBA keeps every figure.
     - medium
     - The layout fault changes what is extracted. MA's source strap runs on past the north head of RSA to its south head on vss, so RSA is shorted and MA's source sits on vss. Each drain is wired symmetrically about the pair's centre, and the two drains differ by 0.4 fF (term configuration, extracted).
     - the layout fault of signoff/ondalo.toml, caught by ron_code15 on the extracted core (36.1 ohm at fast_cold, against 50 ohm)

Cases from the review of the drawn element
------------------------------------------

The signed-off element was reviewed as drawn, and the plans for its RF access, its switching and the two modes were reviewed before that work began. Cases 28 to 30 concern the modes (the cascade and the transfer switch), which are not built yet. The failing cases keep the figures of the review. Figures of the fix and of the coverage name their run, and a row judged at every corner is judged in the sign-off run in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Drain series resistance. Each drain half climbed to Metal5 through a single cut on every via level, and db had two more cuts in a Metal4 underpass. At the kit's 9 ohm a cut that put about 18 ohm on da and 36 ohm on db, enough to take code 15 at 90 GHz at tt from -16.50 to -10.44 dB. The capacitance-only extraction shows none of it.
     - high
     - Every level of each half has an array of 5 x 3 cuts, TopVia1 has 12 cuts on da and 8 on db, and the underpass is gone (the one remaining crossing is case 31). The series resistance is worked out from the drawing at the kit's high-corner values and placed in ``spice/access.sp``, which ``spice/ondalo.sp`` instantiates, so every RF row sees it at every corner.
     - every RF row at every corner; ``make access``, which takes the drain resistance and the return inductance to four times their estimates (RF access of the drawn core, Sensitivity)
   * - 16
     - RF ground return. The far heads of the rppd resistors found vss only through 65 um of 1 um Metal1, single cuts and a 98 um Metal3 spine ending at a pin on the opposite edge, while every bench put vss on node 0. A return of just 50 pH leaves code 15 at -12.3 dB (90 GHz, tt).
     - high
     - Two vss pins sit on the RF edge, one outside each drain pin, and TopMetal1 straps and plates with via arrays on every level join them to the ring and to the far head of every rppd. The return resistance (0.53 ohm) and the loop inductance shared by both terminations are in ``spice/access.sp``.
     - every RF row; ``make access``; ``make access-check`` for the return resistance (RF access of the drawn core, Resistance extraction)
   * - 17
     - RF pin pitch. da and db left the core on 0.4 um Metal5 lines 2.1 um apart, too close for the coupler and both drain inductors to land without leads that nothing simulated. Each added fF on a drain shifts its resonance by about 3.6 GHz.
     - medium
     - da and db are TopMetal1 pins 11.02 um apart, the pitch that the pair sets by itself, and each vss pin is 7.19 um outside its drain pin, where the inductor loop closes. A folded coupler is assumed whose inner legs arrive 11 um apart. The pitch and its reason are stated in RF access of the drawn core, Pin pitch. A wider pitch would add about 0.09 fF of route a micrometre to a drain that is 0.09 fF under its bound at slow_hot.
     - rows drain_cutoff and drain_match of the term configuration (da 0.09 fF above db at every corner, ``signoff run signoff/term.toml``); ron_code15 and il_code0 on the extracted core
   * - 18
     - Glitch on a code step. b3 switched at the tree's output, so on the step 8 to 7 the output joined a half that still held tap 0, and ga dropped 54 mV below code 7 for some 100 ns (extracted, tt). No bench stepped the code.
     - medium
     - The tree is addressed in reflected Gray code, so an idle subtree holds the tap next to the selected one. The steps bench drives the control path alone through code steps at every corner (case 36 widened it).
     - row step_excursion at every corner; the attempts in Design failures, Code-step glitch of the binary tree
   * - 19
     - Full-scale settling. After 0 to 15 ga needed 7.6 us to come within 1 mV and sat up to 1.8 mV above vref on the way, while the control bench reads the code 15 gate 39 us after its step. No settling time was stated.
     - low
     - The steps bench measures the settling of every step to a tenth of the new code's smaller level spacing. Rows of our own bound it at 1 us for a one-code step and 10 us for the steps 0 to 8, 0 to 15 and back.
     - rows settle_one and settle_full at every corner
   * - 20
     - AM slope at code 1. The model took the slope of \|S21\| from its monotone cubic, and code 1 sits at the top of a 0.5 V stretch without any code, so there the model's slope was about half the simulated one at tt and a quarter at slow_cold. The code 1 AM noise was understated by 5.8 dB at tt and 12.6 dB at slow_cold.
     - medium
     - The model bench runs the element at 90 GHz with vref 5 mV below and above its value, and the AM noise takes its slope from that run. The model's slope is printed beside it, and the two agree within 1 % at codes 8 and 14 at every corner (model bench with the access, extracted).
     - the model bench's noise figures at every corner; tests/test_model_bench.py, with a made-up termination whose code 1 follows a long gap
   * - 21
     - Untested model rows. The code behind err_low_db and err_high_db could be broken in six ways (abs dropped, min for max, the terminations swapped and others) without a single test failing.
     - medium
     - The model rows are tested on made-up element results with known offsets, with the worst code first or last in its group and of either sign. The offsets hold at 90 GHz only, so a row read at another frequency or averaged over the band fails as well.
     - tests/test_model_bench.py
   * - 22
     - Weak compression tests. A reader that took the first five periods passed every test, because the test waveforms had no start-up, and the source amplitude went unchecked, although a factor of 2 in it moves P1dB by 3 dB.
     - low
     - The test waveforms start up exponentially over an offset. The compress post script fails a small-signal gain outside the passive range of code 0, which catches the amplitude.
     - tests/test_compress.py; rows p1db and p1db_stretch
   * - 23
     - Term bench drive. The bench drove both drains with the same phase, so the 0.62 fF from drain to drain never showed, whereas the coupler drives them in quadrature.
     - low
     - Each drain was then driven alone with the other on its inductor. That reads Z11 only, and case 35 replaced it with the quadrature drive.
     - ron_code15 (case 35)
   * - 24
     - Load on vref. vref feeds the buffer's pull-up as well as the string, with spikes at code steps, but the pins table listed it as a plain reference. Fed from 10 kohm, codes 0 to 14 would shift about 24 mV relative to code 15.
     - low
     - The current bench counts through every code and prints the vref current at each. A source impedance moves each code against its neighbour by the change of that current, largest from 14 to 15 (3.92 uA at fast_cold, current bench, extracted), so holding that shift to a tenth of the 60 mV step between them allows 1.53 kohm. The control bench runs a second core fed through 1.4 kohm.
     - rows gate_low and gate_top at every corner, which judge both cores of the control bench
   * - 25
     - Slow power-up in the through state. The 10 ms ramps ran only at codes 8 and 15, so nothing showed how long code 0 looks like a load while the supplies come up.
     - low
     - Code 0 runs on the 10 ms ramps in both orders as well.
     - row gate_peak at every corner, and code0_clear since case 38
   * - 26
     - Phase and step spread missing from the datasheet. From code 0 to code 15 the insertion phase turns by 22.4 degrees at tt, and the steps stray from equal dB by 0.16 dB rms at tt but by 1.33 dB rms at slow_cold.
     - low
     - ``make codes`` reads the sparam folders of a sign-off run and prints the insertion phase and \|S21\| at 90 GHz of every code and corner, with the spread about equal dB steps, as the datasheet's code tables.
     - the code tables of ``make codes`` from the sign-off run in the README
   * - 27
     - Access in the element only. With the drain resistors and the shared return only in ``spice/ondalo.sp``, the element run sees them and the model's termination run does not. At the full budget that takes err_low_db to about 0.89 dB and err_high_db to 2.30 dB at fast_cold, against 0.5 and 1.5 dB.
     - high
     - The access values live in ``spice/access.sp`` alone, which both ``spice/ondalo.sp`` and the model bench's termination run instantiate and which the model reads. The model takes the access out of the termination run, then closes the coupler with one two-port load made of both terminations, the capacitance between the drains, the shared return and the two inductors. The inductor instances stay in ``spice/ondalo.sp``, so the model fault still moves the element alone.
     - rows model_low and model_high at every corner (Design failures, Model rows with the RF access); the model fault of signoff/ondalo.toml
   * - 28
     - Mode tables that leave out the access. Once the access is added at its full budget, code 0 of the cascade loses 5.35 to 5.58 dB (target 5.0 dB) and the transfer switch 5.53 to 5.60 dB (target 5.5 dB), while code 15 of a single element at tt gets no deeper than -15.31 dB.
     - high
     - Not built yet. Planned: both mode tables recomposed with the access at its full budget, code 0 loss targets of 6.0 dB for both modes, and the stretch row printed as missed where it is.
     - the cascade and transfer switch rows, once built
   * - 29
     - Phase margin into three tiles. If each tile keeps its own 1 pF, ctl carries about 3.2 pF where the buffer is compensated for 1 pF, an estimated 44 to 47 degrees at fast_hot.
     - high
     - Not built yet. Planned: the 1 pF moves from the gate network into ondalo_ctl, so ctl carries 1 pF however many tiles it drives, and the loop bench is run with the cascade's load on ctl before any tile is drawn.
     - the cascade's phase-margin row, once built
   * - 30
     - CI time with the modes. Repeating the element's benches for the modes costs at least 101 CPU-minutes and takes CI from about 20 to about 33 minutes, before the steps bench is counted.
     - medium
     - Not built yet. Planned: CI runs the cascade's compression bench only at fast_hot and its power-up bench only at the two fast corners, its mismatch samples and other corners become make targets whose results are recorded, and each bench's CPU time is stated in its configuration.
     - CI on a clean clone, once the modes are built
   * - 31
     - Contradictory access rules. With the pair in ABBA and both drain pins on the RF edge, the path of db has to cross the join of the A halves, so no drawing can have both no underpass and identical drain paths. The budget also asked for high-corner via values while quoting typical ones, and cut and square counts give no inductance.
     - medium
     - One crossing on via arrays is allowed if da and db stay within 0.3 ohm and 0.5 fF of each other. The A halves join on Metal5 over the B bars, and da and db come to 4.36 and 4.40 ohm. The tables use the kit's high-corner values, and the loop inductance comes from the rectangular-bar formula of Grover's Inductance Calculations with the mutual terms of the return.
     - the drain, source and return tables of RF access of the drawn core; row drain_match of the term configuration

Cases from the review of the RF access work
-------------------------------------------

Once the RF access, the Gray-coded tree, the steps bench and the model with the access had landed, the work was reviewed again, with benches re-run from the decks of a CI run at one corner, and a clean clone was run through CI. The failing cases keep the figures of the review. Figures of the fix and of the coverage name their run, and a row judged at every corner is judged in the sign-off run in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Drain contacts left out. The drain tables began at the Metal1 stripes, and the device model has no series resistance of its own, so the 24 diffusion contacts of each drain (0.92 ohm at the high corner) were in no file. Magic's resistance extraction of the term cell gave 4.51 and 4.50 ohm where ``spice/access.sp`` held 3.36 and 3.40 ohm, and each source side adds about 0.8 ohm more.
     - medium
     - The drain tables count the contacts and the Metal1 inside the fingers, and a source table counts each termination's source side. ``spice/access.sp`` holds r_da 5.18 ohm and r_db 5.34 ohm. ``make access-check``, outside CI, runs Magic's resistance extraction of the term cell and prints it beside the file. The drains stay over their 3 ohm budget at 4.36 and 4.40 ohm, and the item is open in signoff/pending (access_drain_budget).
     - every RF row; ``make access-check`` (5.361 and 5.471 ohm extracted against 5.18 and 5.34 ohm, RF access of the drawn core, Resistance extraction)
   * - 33
     - Half a return loop. The estimate took the straps and plates, minus their coupling to the drain path, and missed the run from the pins down to the rppd heads, which is about as large again.
     - low
     - l_return holds the whole loop, the forward run included, and takes the larger of the two terminations' loops (termination B, 12.7 pH). That is 2.7 pH over the 10 pH budget of the plan.
     - the return inductance table of RF access of the drawn core; every RF row
   * - 34
     - Depth of code 15. The missed stretch row (-15.39 dB at tt) was put down to the access, but with no access at all code 15 reaches only -16.48 dB, and \|S21\| still drops by about 0.7 dB from code 14 to code 15 at every corner, so code 15 stops short of the match. The depth is set by how far the code 15 termination sits from 50 ohm at tt (63.8 ohm), and the 50 ohm floor at fast_cold holds it there.
     - medium (stretch row)
     - The termination was brought nearer a match by tuning the drain inductor to the load state (case 41), which meets the stretch row. The source rppd was not shortened and the returns were not separated, because ron_code15 at fast_cold is 0.43 ohm above its floor, which leaves no room for a shorter rppd. Three attempts are recorded.
     - s21_code15_90_stretch (-16.69 dB at tt) and ron_code15 (50.43 ohm at fast_cold), ``signoff sim signoff/ondalo.toml sparam term`` at tt, slow_hot and fast_cold on the extracted core (Design failures, Drain inductor tuned to the through state)
   * - 35
     - Term bench with one drain at a time. That reads Z11 only, but the coupler drives the drains 90 degrees apart, and at code 15 Z12 is about -3.2 + 4.6j ohm at tt, mostly from the shared return, so the weaker quadrature sign gives 54.4 ohm at fast_cold where the bench printed 58.8 ohm.
     - medium
     - The term bench drives both drains at once, 90 degrees apart, once with db leading and once lagging, and r_code15_ohm is the lowest of the two terminations over both signs.
     - row ron_code15 at every corner (54.9 ohm at tt and 50.35 ohm at fast_cold with 205 pH, ``signoff sim signoff/ondalo.toml term`` at each corner, extracted core)
   * - 36
     - Leaving code 0. The buffer's first stage sits in saturation at code 0, and on the step to code 1 ga swings up to 775 mV although code 1 is 500 mV, 0.56 of a step at tt and 0.70 at slow_cold, and settles in 1.3 to 2.6 us. The steps bench's four steps all toggled the top Gray bit alone and left code 0 only for 15, so it never showed this.
     - high (rows of our own)
     - A diode-connected hv nMOS from x to out (MNC) holds the first stage's output near its working level at code 0 and is off at codes 1 to 15. The pull-up is 4 uA, MN6 has four fingers and the tail is 1.9 uA. The steps bench runs every one-code step up and down plus 0 to 8, 0 to 15 and their reverse, each starting from its own operating point.
     - rows step_excursion, settle_one and settle_full at every corner; the attempts in Design failures, Steps out of code 0
   * - 37
     - Steps that toggle g0. Each of them pulls the tap down by 135 to 230 mV for a moment, so ga first heads the wrong way, by up to 0.71 of a step at tt (5 to 4).
     - high (rows of our own)
     - g0 and g0b come from two equal final inverters, so they switch together, and the bit inverters are 1.8 um wide. The two lines of each level lie in adjacent bus slots with matched pMOS gate risers, and vss shields run under the tree tracks and the bit band, so both lines couple alike into the tree.
     - row step_excursion at every corner; the attempts in Design failures, Steps of the lowest Gray bit
   * - 38
     - Code 0 gate on a slow power-up. With vref first on a 10 ms ramp the tap rises with vref while the tree has no supply, so ga at code 0 reaches 0.627 V at fast_hot, above code 2, and stays above 0.3 V for 1.2 ms. Only the gate peak was judged.
     - low
     - At code 0 the power-up bench reports the total time ga spends over the code 1 level and the last moment it is there, both measured from vdd crossing 3.0 V. A row of our own asks for 10 us or less.
     - row code0_clear at every corner, on the 1 us and 10 ms ramps in both orders
   * - 39
     - Model rows that can't see the access. Element and model take the same access file, so deleting the access from ``spice/ondalo.sp`` left the model rows at 0.352 and 1.084 dB at tt, inside their bounds, with the 205 pH inductor of that time. With the 320 pH inductor the same slip gives 0.70 to 0.77 dB on codes 0 to 12 (the access fault in the sign-off run in the README), which model_low would also catch, but the margin depends on the tuning.
     - medium
     - Rows of our own, model_low_composition and model_high_composition, bound the same two figures at 0.05 dB. The access fault (tests/faults/access_left_out.patch) leaves the access out of ``spice/ondalo.sp``. These rows check how the blocks are put together, and ``make access-check`` checks the access values (case 32).
     - rows model_low_composition and model_high_composition at every corner; the access fault of signoff/ondalo.toml, caught by model_low_composition
   * - 40
     - CI running out of time. Each corner of the power-up bench held six transients of 10 ms with the step capped at 0.5 us, roughly 4 minutes apiece, and on a clean clone all five corners ran into the bench's 30-minute limit. The run ended in SIGNOFF FAIL after 46 minutes, having used 235 CPU-minutes.
     - high
     - A 10 ms ramp is quasi-static, so the step limit follows the ramp (5 us) and the bench keeps only the runs that a row reads. Each bench's CPU time at tt is stated above it in signoff/ondalo.toml, and the README states the time of CI on a clean clone, which must stay under 150 CPU-minutes.
     - CI on a clean clone (the sign-off run in the README); the step limits tried in Design failures, Power-up bench past the CI time
   * - 41
     - Inductor tuned to the through state. The 205 pH inductor resonated the drain in cutoff (15.1 fF), where the reflection is close to 1 whatever its phase. What matters is the load state, where at tt the device and its access appear as 66 ohm shunted by 11.6 fF, and with 205 pH Z11 stayed at 62.7 + 8.2j ohm.
     - medium (stretch row)
     - The term bench takes the inductor out at code 15 and prints the load state's capacitance at the pins (c_load15_ff, 9.67 fF at tt), and the inductor is 320 pH, against 323 pH for resonance. Code 15 at 90 GHz at tt went from -14.75 to -16.69 dB over three recorded attempts (205, 270 and 320 pH). ``make taps`` was run again with the new inductor, and the taps were kept.
     - rows s21_code15_90_stretch, ron_code15, il_code0 and rl_min at every corner; Design failures, Drain inductor tuned to the through state, and DAC taps, attempt 4
   * - 42
     - Statements wider than their runs. code0_clear and the clean Gray steps were stated without the benches' ramps and edges, and the layout document still gave the stretch row as missed.
     - low
     - The statements name their ramps and edges.
     - datasheet, Switching
