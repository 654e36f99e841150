Long records
============

These records take too long for CI, so they run from make targets and are kept here. Each names the run that made it. All of them simulate the extracted core, or read a run that did.

Model over the gate voltage and the band
----------------------------------------

``make records`` runs the taps bench and the model bench at the five corners (``signoff sim signoff/ondalo.toml model --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --out build/records``) and prints the tables below with ``python3 -m ondalo.records model``. The run was made on 2026-12-23 at commit "Loaded-coupler model, its command bench with the control path's noise, and the model fault".

The first table sweeps both gates together in 1 mV steps from the code 0 gate to the code 15 gate and evaluates the model's \|S21\| at 90 GHz. Between the codes the model interpolates each termination's R and C (monotone cubic in log R and in C), so the sweep shows that the interpolation never turns \|S21\| upwards. The largest rise is the largest change from one step to the next, so a negative value means that \|S21\| falls at every step. The last column compares the model at each string unit (vref/120) with the taps bench, which simulates the extracted termination and gate network alone. At the codes' own gates the two agree within 0.03 dB at tt and fast_hot, so the core's wiring, which the taps bench lacks, moves little. The largest differences (0.34 dB at tt, 0.51 dB at fast_hot) sit between code 0 and code 1, at gates of 0.3 to 0.4 V, where the model has no code to lean on for half a volt. No code sits there, so no row is touched, but the model's AM slope is not to be trusted in that gap.

::

   Model gate sweep at 90 GHz (1 mV steps) and the model against the taps bench

   =========  ===============  ==============  ===============  ===================
   Corner     Span (V)         Largest rise    Steepest         Model - taps (dB)
   =========  ===============  ==============  ===============  ===================
   tt         0.005 to 1.199   -0.0000 dB       -23.3 dB/V     -0.34 to +0.05
   slow_hot   0.007 to 1.198   -0.0000 dB       -19.1 dB/V     -0.27 to +0.04
   slow_cold  0.003 to 1.199   -0.0000 dB       -25.6 dB/V     -0.10 to +0.02
   fast_cold  0.005 to 1.199   -0.0001 dB       -26.1 dB/V     -0.44 to +0.06
   fast_hot   0.010 to 1.198   -0.0010 dB       -19.7 dB/V     -0.51 to +0.01
   =========  ===============  ==============  ===============  ===================

   Worst |model - element| of |S21| over 80 to 100 GHz, dB

   =========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
   Corner         0      1      2      3      4      5      6      7      8      9     10     11     12     13     14     15
   =========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
   tt          0.06   0.06   0.05   0.05   0.04   0.03   0.03   0.02   0.02   0.02   0.01   0.01   0.01   0.01   0.01   0.01
   slow_hot    0.06   0.06   0.06   0.05   0.04   0.04   0.03   0.03   0.02   0.02   0.02   0.02   0.02   0.02   0.01   0.01
   slow_cold   0.07   0.07   0.07   0.06   0.05   0.04   0.04   0.03   0.02   0.02   0.02   0.01   0.01   0.01   0.01   0.01
   fast_cold   0.06   0.06   0.05   0.04   0.04   0.03   0.03   0.02   0.02   0.02   0.01   0.01   0.01   0.01   0.02   0.03
   fast_hot    0.06   0.05   0.04   0.04   0.03   0.03   0.03   0.02   0.02   0.02   0.02   0.01   0.01   0.01   0.01   0.01
   =========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====


The second table compares the model with the element simulated in the same bench over the whole band, code by code. The agreement at 90 GHz is what the rows model_low and model_high judge. Over 80 to 100 GHz the largest difference is 0.07 dB, at the low codes. At tt and fast_hot it sits at 80 GHz for code 0, where a parallel RC fitted over the whole band departs most from the termination.

No record of this run failed.

Mismatch on the extracted core
------------------------------

``make mismatch`` runs the sparam bench on the extracted core at tt with 100 mismatch samples (``signoff sim signoff/ondalo.toml sparam --corner tt --samples 100 --out build/mismatch``, fixed seeds) and prints the spread of each figure over the samples with ``python3 -m ondalo.records mismatch``. The run was made on 2026-12-23 at the same commit as the records above. The sign-off run draws the same first 20 samples and holds them to the rows rl_min_mismatch and rise_max_mismatch (the figures of samples 1 to 5 were compared between the two runs and agree).

::

   Mismatch run of the sparam bench at tt, extracted core

   ==================  =========  =========  =========  =======
   Figure              Lowest     Median     Highest    Samples
   ==================  =========  =========  =========  =======
   fall_min_db             0.789      0.841      0.890      100
   il_code0_db             1.461      1.464      1.466      100
   range_db               14.941     15.172     15.339      100
   rise_max_db            -0.890     -0.841     -0.789      100
   rl_min_db              23.033     23.690     24.172      100
   s21_code15_90_db      -16.617    -16.452    -16.220      100
   s21_code15_db         -15.637    -15.499    -15.303      100
   ==================  =========  =========  =========  =======


Every sample meets every row that the sparam bench prints. The worst return loss is 23.03 dB (sample 96) against 10 dB, and the largest rise over codes 0 to 12 is -0.79 dB (sample 30), so \|S21\| still falls by at least 0.79 dB at every step of every sample. Code 15 at 90 GHz spreads over 0.4 dB, from -16.62 to -16.22 dB, and the -16 dB stretch row is met in every sample.
