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
