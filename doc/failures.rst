Design failures
===============

Each failure met while building the element is kept here with its cause and fix. Each figure names the run that made it and says whether it comes from the schematic or an extracted layout.

Drain inductor sized for a guessed capacitance
----------------------------------------------

The first netlists used 220 pH, sized for about 14 fF of drain. The term bench then measured 10.85 fF in cutoff at tt (device plus 3 fF of leaf wiring), which wants 290 pH at 90 GHz. Adding the estimated core wiring of 4 fF on each drain raised the total to 15.0 fF, so the inductor became 210 pH (all schematic). On the extracted core the term bench measures 12.7 fF on da and 11.8 fF on db at tt (``signoff run signoff/ondalo_core.toml``), below the estimate, because the gates float behind their 40 kohm resistors at 90 GHz and the drawn drains run on narrow Metal5. The inductor became 255 pH, for the mean of 12.3 fF, and it followed the drawn drains (205 pH with the RF access) until it was tuned to the load state (320 pH, see Drain inductor tuned to the through state below). The term bench prints the drain capacitance at code 0 (c_drain_ff), so a change of device or wiring shows at once.

Bench file names lost their code
--------------------------------

``wrdata sparam_code$k.txt`` stopped the compress and sparam benches with "no such variable", because ngspice reads ``$k.txt`` as one variable name. The name is now written ``sparam_code{$k}.txt``.

Power-up transient stalled on the 10 ms ramp
--------------------------------------------

With a 2 us step limit the 10 ms run (tt, code 8, vdd first) stopped at 15.3 ms with "timestep too small", while vref was ramping. With 1 us it passed in 60 s, and 0.5 us is used to keep a margin at the other corners (75 s a run).

Power-up bench past the CI time
-------------------------------

The 0.5 us step limit above made each 10 ms run 40,200 points, about 4 minutes on the extracted core, and the bench ran six of them a corner. On a clean clone every corner reached the bench's 30-minute time-out, gate_peak and start_up had no value, and the run ended SIGNOFF FAIL after 46 minutes and 235 CPU-minutes. A 10 ms ramp is quasi-static, so the step limit now follows the ramp and the simulator refines where the circuit moves. At 10 us (a thousandth of the ramp) slow_cold stopped with "timestep too small" at b0 (code 0, vref first) as the bit inverters woke. At 4, 5 and 8 us that run gave the code 0 peak within 1 mV (0.448 V), and 5 us is used, about 4,000 points and 10 s a run. The bench keeps only the runs that a row reads (codes 0, 8 and 15 in both orders, and code 1 for its level) and takes 124 s a corner at tt. Over the five corners it gave the gate peak (1.202 V at fast_cold) and the start-up errors (0.004 to 0.026 mV) of the sign-off run of commit "Loaded-coupler model, its command bench with the control path's noise, and the model fault", which used 0.5 us, on the buffer of that time (``signoff sim signoff/ondalo.toml powerup`` at the five corners, extracted core).

Channel spread smaller than planned
-----------------------------------

The plan took a 2.5 times spread of the bare channel between fast_cold and slow_hot. The term bench measured 1.37 times (36.8 to 50.4 ohm, W 16u, gate at 1.2 V), so rppd was sized to keep fast_cold clear of 55 ohm rather than to compress the spread.

DAC string current at fast_hot
------------------------------

The string was 977 kohm at tt (1.23 uA) as 15 segments. As 120 units, each with its own heads, it is 1.01 Mohm at tt (DAC schematic, operating point), but rhigh spreads from 611 kohm at fast_hot to 1.42 Mohm at slow_cold, so the string draws 1.96 uA at fast_hot (dac check run of the first cut at fast_hot). The current row is judged at tt only, where the budget of 1.5 uA holds. The string was left at about 8 kohm a unit.

Transmission gates are mostly nMOS
----------------------------------

With their bulk at vdd, the hv pMOS of the tree have a threshold of about 1.3 V, above vref, so they hardly conduct anywhere in the 0 to 1.2 V range. Each gate works as an nMOS pass device (about 5 kohm at vref). They are kept as transmission gates, and the tap error stays under 1 uV at tt.

Buffer output dips at power-up
------------------------------

With vref raised after vdd, ctl dips to about -0.3 V as vref starts to rise, because the first stage pulls down through the Miller capacitor while the pull-up has no supply yet. The powerup bench judges the gate magnitude, which stays within 1.32 V (0.30 V at tt, 1 us ramps, vref first, on the schematic of the first buffer). The replica bias below changed this, and the figures of the drawn buffer are those of the sign-off run in the README.

Benches ran at 3.3 V at every corner
------------------------------------

Every deck began with ``.param vdd=3.3 vref=1.2`` for runs by hand. signoff writes the corner's parameters first, so the deck's own line came later and won: every bench of the first cut ran at 3.3 V, and the 3.0 V and 3.6 V corners never reached the DAC inverters or the buffer. This was seen in the run folder of a crossings run (run.sp holds both lines). The decks no longer set vdd or vref.

Buffer oscillated while vref ramped
-----------------------------------

The first crossings run on the schematic stopped in the powerup bench with "timestep too small" at node b0, at ff devices with wcs passives (3.6 V, -40 C, code 0, 1 us ramps). A finer time step and solver options only moved the stop to another run and corner, and once to tt. A trace of the 10 ms ramp at tt showed the cause: ctl swung between 0 V and vref for about 1.5 ms while vref passed 0.13 to 0.56 V. The pull-up MP7 and its diode MP8 run from vref, so below the hv pMOS threshold the second stage has almost no current, while the first stage's tail, mirrored from the vdd reference, is already at 2 uA. The second-stage pole then falls far below the unity-gain frequency.

The tail is now mirrored from a copy of the pull-up bias (MPR beside MP8, then MNR, MNX and MPD into MPT), so both stages lose their current together. On the same trace ctl then follows its tap from vref 0.40 V at tt and 0.19 V at ff with wcs passives, with no extra time points. The buffer draws 1 uA more at tt (3.51 uA from vdd, 3.42 uA from vref, operating point of the extracted buffer), and its phase margin into 1 pF is 76.3 to 89.9 degrees (buffer configuration, extracted, tt, slow_hot and fast_cold). The power-up code 0 gate peak on 1 us ramps rose from about 0.3 V to 0.56 V (schematic, tt), because the tail now lags the pull-up by a few hundred ns.

Core rebuild changed the leaves
-------------------------------

The first core script ended with ``writeall force``, like the leaf scripts, so every build of the core saved the leaves and their generated devices again. Saved from the core, some devices moved by 5 nm (an hv nMOS diffusion edge of the DAC from 7.435 to 7.44 um), so each rebuild drew a slightly different core. One such core, built after two earlier builds, fed an extracted crossings run in which the code 0 gate sat at 1.2 V and the control path drew 35 to 63 uA, with every RF row failed. A clean build (build/layout removed, ``make layout``) passed LVS on all five cells and gave 5 mV and 8.1 uA at tt (``signoff sim ... control`` and ``current``, extracted). The core script now writes only its GDS. Two clean builds from separate clones (the CI run in the README and a second ``make layout``) give the same GDS for all five cells, checked by XOR in KLayout.

Generator guard rings on rhigh and rppd
---------------------------------------

The kit's Magic generator draws a p+ guard ring around each rhigh and rppd. Magic writes one pSD shape over the ring and the resistor, so the EXTBlock added over that shape took the ring's contacts in, and the kit's KLayout deck failed Rhi.d 188 times on gatenet. Every resistor is now drawn with ``guard 0``, and each cell taps the substrate with its own p+ rows.

Design attempts
---------------

Every row that needed more than one try is recorded here with the change, the figure and the run, and whether the figure comes from the schematic or the extracted layout.

.. list-table:: Code 15 \|S21\| at 90 GHz, typical (s21_code15_90_tt, stretch bound -16 dB)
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
     - -17.03 dB (schematic)
     - signoff sim sparam --corner tt
   * - 4
     - 3 fF leaf estimate taken off each drain once term was drawn, still 210 pH
     - -15.57 dB, stretch missed (schematic)
     - signoff run of the project's configuration on the schematic, before the core was drawn
   * - 5
     - whole core extracted, inductor retuned to 255 pH for its 12.3 fF
     - -16.50 dB, stretch met (extracted)
     - signoff sim sparam --corner tt, and the sign-off run in the README

.. list-table:: DAC taps (fall_min_tt, rise_max)
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
     - Run
   * - 1
     - first-cut segments 40 6 4 3 3 3 3 4 4 5 6 7 9 11 12 units of 8.1 kohm, tap 1 at 0.40 V
     - tap 1 below the threshold region, so code 1 would fall only 0.14 dB, under the 0.2 dB row (gate sweep at tt)
     - gate-voltage sweep of term, gatenet, coupler and inductors at tt on the schematic, the sweep that ``make taps`` now runs
   * - 2
     - segments 50 6 5 5 4 4 5 4 5 5 4 6 5 6 6, chosen for equal dB steps at tt from the same sweep, tap 1 at 0.50 V
     - fall_min_db 0.885 dB, rise_max_db -0.885 dB (schematic)
     - signoff sim sparam --corner tt
   * - 3
     - ``make taps`` on the extracted term and gatenet at all five corners (2026-12-23). It proposes 51 6 5 5 4 5 4 5 4 5 5 5 5 6 5, within one unit of attempt 2 at every tap. Attempt 2 was kept, because every step row is met with it on the extracted core.
     - rise_max_db -0.167 dB (slow_cold), fall_min_db 0.845 dB (tt), extracted
     - ``make taps``, then the sign-off run in the README
   * - 4
     - ``make taps`` again with the access and its contacts and the 320 pH inductor (2026-12-23). The taps bench then still had no RF access, and proposed 51 7 5 5 4 5 4 5 5 4 5 5 5 5 5, up to three units from attempt 2 at a tap. With the access file added to the taps bench (its code 15 at tt, -16.69 dB, is then the element's) it proposes 50 6 5 5 4 4 4 5 4 5 5 5 5 7 6, within one unit of attempt 2 at every tap, with its smallest fall 0.196 dB at slow_cold. Attempt 2 was kept, because every step row is met with it.
     - rise_max_db -0.196 dB (slow_cold), fall_min_db 0.799 dB (tt), extracted
     - ``make taps``, and ``signoff sim signoff/ondalo.toml sparam`` at the five corners without mismatch samples

Model rows with the RF access
-----------------------------

Once the element deck carried the RF access (3 ohm in each drain, 1 ohm and 10 pH in the shared return), the model bench's termination run still put its ports on the core's own pins with vss on node 0. The model then missed the access altogether, and the rows reached err_low_db 0.8666 dB and err_high_db 2.2268 dB at fast_cold (``signoff sim signoff/ondalo.toml model --corner fast_cold``, extracted core), against 0.5 and 1.5 dB. The termination run now instantiates spice/access.sp as the element does, with its ports on da and db and the supplies on the core's vss. The model reads the same file, takes the access out of the run's impedance matrix, fits each bare termination's parallel RC and the capacitance between the drains (0.67 to 0.97 fF over the codes at fast_cold), and closes the coupler with one two-port load built from those, the access and the two inductors. Recomposed from the same fast_cold runs, the load without the capacitance between the drains left 0.038 dB, and with it 0.0007 dB. At the five corners the rows are 0.0006 to 0.0009 dB and 0.0002 to 0.0010 dB (the same command over all five corners, extracted). The model fault still moves the element alone, by 2.02 dB on codes 0 to 12 at every corner.

AM slope at code 1
------------------

The model took the AM slope from its monotone cubic through the codes' fits. The node of code 1 at 0.50 V ends a gap of 0.5 V with no code, so the cubic sets its slope there from the shallow secant across the gap: -0.82 1/V against -1.57 1/V from the element at tt, and -0.13 against -0.57 1/V at slow_cold (model bench with the access, extracted). The element's own slope now comes from a short run of the element at 90 GHz with vref 5 mV below and above its value, which moves every tap in proportion, and is the difference of ln\|S21\| over that of the mean gate voltage read at each step. The AM noise takes that slope, and the model's is printed beside it. At codes 8 and 14 the two agree within 1 % at every corner.

Drain via arrays over the drain row
-----------------------------------

The first drawing with via arrays had 6 x 3 cuts on every level of each half, a Metal5 join of the A halves and TopMetal1 pins. It measured 19.32 fF on da and 18.54 fF on db at tt, and 19.61 fF on da at slow_hot (``signoff run signoff/term.toml``, extracted), over the 18 fF of row drain_cutoff. Magic's extraction rules count the fringe of every metal along the edge of each pad, so a stack from Metal1 to Metal5 costs about 0.16 fF for each micrometre of pad edge, and the generator's Metal2 over the source stripes added 0.4 fF beside the drain stripes. The halves are now drawn without the generator's vias and gate contacts. A poly bar joins each half's gates, and the source stripes run over it in Metal1. The stacks have 4 x 3 cuts, and the A and B halves are 1.5 um apart. da is 17.83 fF at slow_hot in the same run. The drains then carry about 4.4 ohm, against a budget of 3 ohm, and the layout document (RF access of the drawn core) gives the trade.

Source join through single cuts
-------------------------------

The first drawing joined the source bars of the two A halves on Metal3 with one Via2 cut at each end, so MA's east half reached RSA through two cuts in series, about 42 ohm at the high corner. With about 82 ohm of channel in each half at tt, that put about 8 ohm more in series with termination A than with termination B, and the capacitance-only extraction does not show it. It was found by reading the drawing. RSA is now drawn as two parallel halves, one under each A half, and each A half reaches its own half straight down in Metal1.

Via arrays that touch
---------------------

Ground plates drawn as boxes that overlapped the strap merged into one Magic contact on each level, which Magic filled at 0.22 um, and the kit's deck reported V1.b1 to V4.b1 (0.29 um in arrays of more than three rows and columns) and V1.b where two arrays met (``signoff run signoff/term.toml``, drc). Each plate's arrays now stop 0.3 um short of the strap's and only their metals meet. In the same way the stack pads of 1.52 um held three columns of cuts, not four, because four need 1.53 um inside the metal. This was found by counting the cuts in the GDS, and the pads are now 1.54 um.

.. list-table:: Drain in cutoff, da at slow_hot (drain_cutoff, at most 18 fF), and da's series resistance at the high corner, estimated as in the layout document
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
     - Run
   * - 1
     - 6 x 3 stacks on every half, 0.6 um Metal5 join, TopVia1 and TopMetal1 pins 11 um apart
     - 19.61 fF (extracted), about 3.3 ohm
     - ``signoff run signoff/term.toml``
   * - 2
     - halves without generator vias or gate contacts, poly gate bars, sources in Metal1, RSA in two halves, RSB in a second row, ground straps; stacks of 3 x 3 cuts, from the pad rounding
     - 17.72 fF (extracted), about 5.7 ohm
     - ``signoff run signoff/term.toml``
   * - 3
     - TopVia1 of 9 cuts on da and 8 on db, straps moved out to 11.4 um
     - 17.82 fF, da and db 0.35 fF apart (extracted), about 5.5 ohm
     - ``signoff run signoff/term.toml``
   * - 4
     - db back to 6 TopVia1 cuts, so that da and db stay within 0.3 ohm, and pads of 1.54 um with 4 x 3 cuts
     - 17.82 fF (extracted), da 4.38 ohm, db 4.23 ohm
     - ``signoff run signoff/term.toml``, cuts counted in the GDS
   * - 5
     - RSB one row lower, ground plates with arrays up to TopMetal1
     - 17.83 fF, da and db 0.42 fF apart (extracted)
     - ``signoff run signoff/term.toml``
   * - 6
     - from attempt 5: the A halves joined on TopMetal1 over a TopVia1 array on each A stack, db on a Metal5 riser under the join and TopVia1 along its run, so da loses the 1.69 ohm Metal5 join
     - 18.79 fF, da and db 0.68 fF apart (extracted), da about 3.9 ohm; fails drain_cutoff and drain_match, not kept
     - ``signoff run signoff/term.toml``
   * - 7
     - attempt 6 with a Via1 to Via4 strip of four cuts on every drain stripe, over the fingers, so that each level of a half has 20 cuts
     - 20.04 fF, da and db 0.88 fF apart (extracted), da about 2.6 ohm; fails drain_cutoff and drain_match, not kept
     - ``signoff run signoff/term.toml``
   * - 8
     - from attempt 5: the B stacks raised to 3.58 um over a Metal1 bar from each B half, so that the A halves join on Metal5, 0.9 um wide, at pad height over those bars, 1.08 um below the B stacks. Every half has 5 x 3 cuts a level with a side inset of 0.005 um, and TopVia1 has 12 cuts on da and 8 on db
     - 17.91 fF, da and db 0.09 fF apart (extracted), da 3.36 ohm and db 3.40 ohm, every row of the configuration met
     - ``signoff run signoff/term.toml``, cuts counted in the GDS

Attempt 8 is the drawing in use. The drains stay over their 3 ohm budget, by 0.36 and 0.40 ohm, and the item is open in signoff/pending. Every added cut brings pad edge or strip edge with it. Six columns of cuts on every half of attempt 8 would bring da to 2.91 ohm and db to 2.96 ohm, but da to 18.20 fF and db to 18.01 fF at slow_hot (Magic extraction of the same script with wider pads, with the device part of the signoff run). A way out would be a smaller device junction, which changes the termination itself.

Drain contacts in no file
-------------------------

The drain tables of the access started at the Metal1 stripes. The sg13_lv model carries no drain or source series resistance, so the 24 diffusion contacts of each drain (22 ohm a cut at the high corner) were in no simulation, and neither was the source side between the contacts and the rppd heads. Magic's resistance extraction of the term cell gave 4.51 ohm on da and 4.50 ohm on db against the 3.36 and 3.40 ohm of the access file, and the return loop left out the drain and source run from the pins down to the rppd heads. The tables now count the contacts and the Metal1 inside the fingers, the access file adds each termination's source side (r_da 5.18 ohm, r_db 5.34 ohm) and l_return holds the whole loop (12.7 pH, termination B), and ``make access-check`` prints the extraction beside the file (layout document, Resistance extraction). With these values code 15 at 90 GHz at tt went from -15.39 to -14.75 dB and the code 0 loss over the band to 2.10 dB (``signoff sim signoff/ondalo.toml sparam --corner tt``, extracted core), and the code 15 resistance under the quadrature drive of the term bench is 54.9 ohm at tt and 50.35 ohm at fast_cold (term bench, same command at each corner).

Drain inductor tuned to the through state
-----------------------------------------

The drain inductor resonated the drain capacitance in cutoff (15.1 fF, 205 pH). A reflection in the through state stays near 1 in magnitude whatever its phase, so that tuning bought little there, while at code 15 it left each termination with a reactive part, and code 15 at 90 GHz at tt sat at -14.75 dB with the access and its contacts, against the -16 dB stretch row. The term bench now also prints the load state's capacitance, at code 15 with the inductor model taken out: 9.67 fF at the pins at tt (mean of da and db), 8.66 fF at fast_cold and 11.00 fF at slow_hot. Its resonance at 90 GHz is 323 pH, and the inductor is 320 pH. The code 15 resistance under the quadrature drive hardly moves, because the inductor's loss is small against the termination.

.. list-table:: Code 15 \|S21\| at 90 GHz at tt (s21_code15_90_stretch, at most -16 dB) with the access and its contacts
   :header-rows: 1

   * - Attempt
     - Change
     - Code 15 at tt
     - ron_code15 at fast_cold
     - Drain in cutoff at tt
     - Run
   * - 1
     - 205 pH, tuned to the drain in cutoff
     - -14.75 dB
     - 50.35 ohm
     - 15.33 to 15.68 fF
     - ``signoff sim signoff/ondalo.toml sparam term`` at tt, slow_hot and fast_cold, extracted core
   * - 2
     - 270 pH
     - -16.14 dB
     - 50.40 ohm
     - 15.33 to 15.68 fF
     - same
   * - 3
     - 320 pH, for the 9.67 fF of the load state at tt
     - -16.69 dB
     - 50.43 ohm
     - 15.33 to 15.68 fF
     - same, and sparam at the five corners

With 320 pH code 15 at 90 GHz is -14.37 dB at slow_hot and -18.21 dB at fast_cold, the code 0 loss over the band is 2.20 dB at worst (slow_hot) and the return loss 18.56 dB or more (sparam at the five corners, no mismatch samples, extracted core). The source rppd and separate returns were not changed.

Code-step glitch of the binary tree
-----------------------------------

The first tree switched b0 at the taps and b3 at its output. Each idle half of the tree then held the tap that the lower bits pick in it, so at code 8 the b3=0 half sat on tap 0. At the step 8 to 7 the output joined that half, and ga fell past code 7 before the string pulled it back. The steps bench measured an excursion of 1.37 steps (54.8 mV) at tt and 2.13 steps (85.1 mV) at fast_cold, against our limit of half a step (``signoff sim signoff/ondalo.toml steps`` at the five corners on the first tree, extracted leaves).

The tree is now addressed in reflected Gray code. Level i is driven by g_i, which is b_i exclusive-or b_(i+1) (g3 is b3), from transmission-gate exclusive-ors beside the bit inverters, and the two gates into every odd node are crossed. On the selected path every gate conducts as before, so each code still gets its own tap, but an idle subtree is mirrored and holds the tap next to the selected one. The steps 7 to 8 and 0 to 15 then change g3 alone, and the half that the output joins already holds the new tap. Two intermediate drawings on the way to it still missed at fast_cold (1.70 and 0.55 steps). They were not kept, so only their figures are given. In the final one b3 and b3b run on the gate buses next to the device rows, away from the tree tracks, between lines that are high at codes 7 and 8. It gives at most 0.054 steps (fast_hot), and the slowest full-scale step settles in 3.08 us (slow_cold), same command on the final drawing.

.. list-table:: Largest step excursion over the five corners (step_excursion, at most 0.5 of the step)
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
     - Run
   * - 0
     - binary tree, b3 at the output
     - 2.13 (fast_cold), 0.68 to 2.13 over the corners
     - ``signoff sim signoff/ondalo.toml steps`` at the five corners, extracted leaves
   * - 1
     - first intermediate drawing
     - 1.70 (fast_cold)
     - same
   * - 2
     - second intermediate drawing
     - 0.55 (fast_cold)
     - same
   * - 3
     - Gray-coded tree, b3 and b3b beside the device rows
     - 0.054 (fast_hot), 0.003 to 0.054 over the corners
     - same

Steps out of code 0
-------------------

At code 0 the buffer's first stage drove x about 1.2 V above its working level, because the output rests on vss and the loop has nothing left to pull. On the step 0 to 1 x had to come back through the Miller capacitor first, and ga rose to 775 mV where code 1 is 500 mV, 0.56 of a step at tt and 0.70 at slow_cold, settling in 1.31 and 2.62 us (every one-code step at the five corners, ``signoff sim signoff/ondalo.toml steps``, extracted leaves). The first step bench missed it, because its four steps all toggled the top Gray bit alone and left code 0 only for 15, where the overshoot is clamped at vref.

A clamp alone did not remove it. On an upward step the tail current slews x through the capacitor, and the pull-up must charge ctl and the capacitor together, about 2.15 times the tail for 1 pF on 0.87 pF. With 2.5 uA of pull-up on a 2 uA tail x fell to vss and ctl overshot while x came back. The buffer now has a diode-connected hv nMOS from x to out (MNC, 0.5 um by 4 um), which holds x 0.1 to 0.15 V above its working level at code 0 and is off at codes 1 to 15, where x sits below out. The pull-up is 4 uA (16 fingers, six of them in MP7B), MN6 has four fingers to keep the current density of MN3, and the tail is 1.9 uA. The buffer draws 1.4 uA more at tt. The attempts, on a scratch deck of the steps from code 0 with the extracted buffer edited:

.. list-table:: Step 0 to 1 (step_excursion at most 0.5 of the step, settle_one at most 1 us)
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
   * - 1
     - diode from x to vss, 0.5 um by 10 um
     - 0.57 of a step and 1.12 us at tt, with code 1 moved by 1.9 mV
   * - 2
     - diode from x to out, 1 um by 2 um
     - 0.59 of a step and 1.04 us at tt, code 0 at 37 mV
   * - 3
     - tail 1 uA and the clamp of 0.5 um by 4 um
     - 0.036 of a step at fast_hot, but 1.17 us at slow_cold and 1.09 us on 14 to 15
   * - 4
     - tail 2 uA, pull-up 5 uA
     - 0.001 of a step and 0.41 us at tt, 0.74 us at slow_cold, but ten more fingers that don't fit
   * - 5
     - tail 1.33 uA, pull-up 3.5 uA
     - 0.95 us at slow_cold and 0.96 us on 14 to 15
   * - 6
     - tail 1.33 or 1.6 uA with the pull-up unchanged
     - 0.16 to 0.38 of a step on 0 to 1, 0.35 on 0 to 8
   * - 7
     - class-AB helper pMOS from vref with its gate on x
     - 0.29 of a step at tt and 0.42 at slow_cold; a larger one conducts at rest at fast_hot
   * - 8
     - tail 1.67 uA, pull-up 4 uA, MN6 doubled, clamp 0.3 um by 6 um, drawn
     - 0.002 of a step and 0.51 us at tt, but 1.046 us on 14 to 15 at slow_hot
   * - 9
     - tail 2 uA, pull-up 4 uA, drawn
     - 0.08 to 0.10 of a step, 1.002 us at slow_cold
   * - 10
     - tail 1.82 uA, then tail 2 uA with MN6 at four fingers
     - 0.983 us on 14 to 15 at slow_hot; 0.90 us there and 0.94 us on 0 to 1 at slow_cold
   * - 11
     - tail 1.9 uA, pull-up 4 uA, MN6 at four fingers, clamp 0.5 um by 4 um (kept)
     - at most 0.068 of a step from code 0, 0 to 1 in 0.28 to 0.84 us, 14 to 15 in 0.953 us at slow_hot

The step 14 to 15 at slow_hot sits close to its limit, because a larger pull-up slows the last millivolts onto vref and a larger tail brings the overshoot back. The code 0 gate is now 14 to 25 mV instead of 3 to 10 mV, because the clamp's current flows into out.

Steps of the lowest Gray bit
----------------------------

Every step that toggled g0 dipped the tap, and ga went the wrong way by 0.71 of a step at 5 to 4 at tt and 1.29 at fast_cold (every one-code step at the five corners on a scratch deck, extracted leaves). The same circuit simulated from its schematic stayed within 0.007 of a step, so the cause was in the drawing. g0's top bus line ran beside the mux1 tracks and coupled 25.7 fF into the tree and the string, against 13.7 fF for g0b, and each fall of g0 left about 40 fC on the string that took 50 to 100 ns to drain. Slow edges on the 80 fF of the g0 lines and the skew of the 0.6 um bit inverters made it worse. g1 had the same fault on a smaller scale (9.5 against 6.4 fF, 0.22 to 0.37 of a step).

g0 and g0b now come from two equal final inverters (1.5 um nMOS and pMOS) fed by the exclusive-ors, so they switch together and the switches break before they make, and the bit inverters are 1.8 um wide. In the drawing the two lines of each level sit in adjacent bus slots with matched pMOS gate risers, and vss shields run under the tree tracks and the bit band. Extracted, g0 and g0b couple 16.0 and 16.3 fF into the tree, g1 7.76 and 7.82 fF. The attempts, on the same scratch deck:

.. list-table:: Largest excursion of the tree steps (step_excursion at most 0.5 of the step)
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
   * - 0
     - the drawing before, extracted
     - 0.71 at tt, 1.29 at fast_cold
   * - 1
     - schematic with 60 fF on every line, with a final stage on level 0 or on every level
     - 0.15 or less at every corner, the same for both
   * - 2
     - first drawing of the final stage, shield at the tree tracks
     - coupling 16.0 against 12.75 fF; DRC failed on the unused nMOS source pads, which were lengthened
   * - 3
     - bus slots reordered and risers matched
     - 0.59 at tt, because b3b grew to 54 fF and made g2b glitch
   * - 4
     - b3b back to the edge slot
     - 0.23 at tt
   * - 5
     - final inverters 1 um and 2 um
     - 0.24 at tt
   * - 6
     - shield under the bit band
     - 0.18 or less at four corners, 0.55 at fast_cold on 1 to 2
   * - 7
     - bit inverters 1.8 um wide
     - 0.15 or less, but where b0 falls the switches made before breaking and held the tap half a step out for 25 to 31 ns
   * - 8
     - equal final inverters of 2 um
     - 0.094 at tt, but the DAC's operating point at code 11 converged on the whole string at 0 V
   * - 9
     - equal final inverters of 1.5 um (kept)
     - 0.006 to 0.062 at the five corners, settling 0.86 us or less

The DAC configuration now has the 1 Tohm shunt of the element's configuration, so that the string's operating point does not land on the false one of attempt 8.

With both changes the steps bench, over every one-code step up and down and the steps 0 to 8, 0 to 15 and back, gives at the five corners a worst excursion of 0.077 of a step (15 to 14 at fast_hot), a worst one-code settling of 0.949 us (14 to 15 at slow_hot) and a worst multi-code settling of 1.59 us (0 to 15 at slow_cold). The step 0 to 8 overshoots code 8 by 38 mV at tt, 0.047 of that step (``signoff sim signoff/ondalo.toml steps`` at the five corners, extracted leaves).

Operating points with the Gray-coded tree
-----------------------------------------

With the Gray-coded tree, the operating points of some codes failed gmin stepping, with ngspice reporting a singular matrix at nodes of the string, and fell back to a transient of 20 to 50 s each. The steps bench took 124 s a corner instead of 16 s (codes 1 and 8, ``time signoff sim signoff/ondalo.toml steps --corner tt``), the term bench of the core 374 s for three corners, and the sign-off run of the element passed 30 minutes before its model bench had finished (``make check``, stopped). A 1 Tohm shunt on every node (``rshunt=1e12`` in the spice options of signoff/ondalo.toml and signoff/ondalo_core.toml) lets each operating point converge directly. It moves the code 1 level of the steps bench by 0.2 uV and code 15 of the term bench by 0.1 mohm at tt, and the term bench of the element now takes 18 s at tt instead of 55 s.
