Long records
============

These records take too long for CI, so they run from make targets and are kept here. Each names the run that made it. All of them simulate the extracted core, or read a run that did.

Model over the gate voltage and the band
----------------------------------------

``make records`` runs the taps bench and the model bench at the five corners (``signoff sim signoff/ondalo.toml model --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --out build/records``) and prints the tables below with ``python3 -m ondalo.records model``. The run was made on 2026-12-23 in the clean clone of the final sign-off run, at commit 76c2879 ("Datasheet from the sign-off run of commit 57f74e4, with the plots drawn again"), whose sign-off figures equal those of 57f74e4. The taps bench of this run holds the RF access, as the element does.

The first table sweeps both gates together in 1 mV steps from the code 0 gate to the code 15 gate and evaluates the model's \|S21\| at 90 GHz. Between the codes the model interpolates each termination's R and C (monotone cubic in log R and in C), so the sweep shows that the interpolation never turns \|S21\| upwards. The largest rise is the largest change from one step to the next, so a negative value means that \|S21\| falls at every step. The last column compares the model at each string unit (vref/120) with the taps bench, which simulates the extracted termination and gate network alone. The two agree within 0.08 dB above the model, and the largest differences (0.33 dB at tt, 0.49 dB at fast_hot, model below the taps bench) sit between code 0 and code 1, at gates of 0.3 to 0.4 V, where the model has no code to lean on for half a volt. No code sits there, so no row is touched, but the model's AM slope is not to be trusted in that gap.

::

   Model gate sweep at 90 GHz (1 mV steps) and the model against the taps bench

   =========  ===============  ==============  ===============  ===================
   Corner     Span (V)         Largest rise    Steepest         Model - taps (dB)
   =========  ===============  ==============  ===============  ===================
   tt         0.019 to 1.199   -0.0002 dB       -23.7 dB/V     -0.33 to +0.07
   slow_hot   0.021 to 1.198   -0.0001 dB       -19.7 dB/V     -0.26 to +0.06
   slow_cold  0.014 to 1.199   -0.0000 dB       -25.9 dB/V     -0.09 to +0.04
   fast_cold  0.018 to 1.199   -0.0002 dB       -26.3 dB/V     -0.44 to +0.08
   fast_hot   0.025 to 1.198   -0.0012 dB       -20.4 dB/V     -0.49 to +0.02
   =========  ===============  ==============  ===============  ===================

   Worst |model - element| of |S21| over 80 to 100 GHz, dB

   =========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
   Corner         0      1      2      3      4      5      6      7      8      9     10     11     12     13     14     15
   =========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
   tt          0.05   0.05   0.04   0.03   0.02   0.02   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01
   slow_hot    0.05   0.05   0.04   0.03   0.03   0.02   0.02   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01
   slow_cold   0.05   0.05   0.05   0.04   0.03   0.03   0.02   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.02
   fast_cold   0.05   0.05   0.04   0.03   0.02   0.02   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01
   fast_hot    0.05   0.03   0.03   0.02   0.02   0.02   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01   0.01
   =========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====


The second table compares the model with the element simulated in the same bench over the whole band, code by code. The agreement at 90 GHz is what the rows model_low and model_high judge. Over 80 to 100 GHz the largest difference is 0.05 dB, at the low codes, where a parallel RC fitted over the whole band departs most from the termination.

No record of this run failed.

Mismatch on the extracted core
------------------------------

``make mismatch`` runs the sparam bench on the extracted core at tt with 100 mismatch samples (``signoff sim signoff/ondalo.toml sparam --corner tt --samples 100 --out build/mismatch``, fixed seeds) and prints the spread of each figure over the samples with ``python3 -m ondalo.records mismatch``. The run was made on 2026-12-23 at the same commit as the records above, in the same clone. The sign-off run draws the same first 20 samples and holds them to the rows rl_min_mismatch and rise_max_mismatch (rl_min_db and rise_max_db of samples 1 to 5 were compared between the two runs and agree to the last printed digit).

::

   Mismatch run of the sparam bench at tt, extracted core

   ==================  =========  =========  =========  =======
   Figure              Lowest     Median     Highest    Samples
   ==================  =========  =========  =========  =======
   fall_min_db             0.691      0.794      0.825      100
   il_code0_db             2.152      2.154      2.156      100
   range_db               14.710     14.856     14.987      100
   rise_max_db            -0.845     -0.798     -0.749      100
   rl_min_db              18.588     18.723     18.794      100
   s21_code15_90_db      -16.765    -16.635    -16.489      100
   s21_code15_db         -15.566    -15.455    -15.332      100
   ==================  =========  =========  =========  =======


Every sample meets every row that the sparam bench prints. The worst return loss is 18.59 dB (sample 69) against 10 dB, and the largest rise over codes 0 to 12 is -0.75 dB (sample 88), so \|S21\| still falls by at least 0.75 dB at every step of every sample. Code 15 at 90 GHz spreads over 0.28 dB, from -16.77 to -16.49 dB, and the -16 dB stretch row is met in every sample.
