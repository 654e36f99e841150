# Ondalo

Ondalo is a 90 GHz Through-Load element for the built-in self-test port of a radar transceiver, in IHP SG13G2. It is one two-port that either passes the test signal at about 1.8 dB of loss or terminates both ports close to 50 ohms, and a 4-bit code sets the attenuation between those two states. The control path runs on a few microamps, so the port can idle in mission mode.

A 3-dB backward coupled-line coupler takes the signal at port 1 (coupler port I) and delivers it to port 2 (its isolated port IV) only by reflection from its coupled and direct ports (II and III). Each of those ports is loaded by a common-source sg13_lv_nmos with a shunt drain inductor that resonates the drain capacitance at 90 GHz. With the devices in cutoff both waves are reflected and recombine at port 2, so the element is a through. With the gates near the 1.2 V reference each termination sits a little above 50 ohms, both waves are absorbed, and both ports see a matched load. The technique comes from the Through-Load element paper (sections II and III). Here the gate is set by an on-chip rhigh string DAC and an hv Miller buffer instead of a pad.

## Block diagram

```
   p1 ── I ┌───────────────────┐ IV ── p2        coupler (SPICE model)
        da ┤ II            III ├ db
           └───────────────────┘
   Lda ────┤                   ├──── Ldb         drain inductors (SPICE model), Q 15
   ┌───────┴───────────────────┴──────────────┐
   │ term     MA, MB with rppd source resistors│
   │ gatenet  RGA, RGB to ga, gb; 1 pF on ctl  │  ondalo_core, drawn
   │ buffer   Miller follower, out = ctl       │
   │ dac      b3..b0 select a tap of vref      │
   └───────────────────────────────────────────┘
```

| Cell | Schematic | Layout | Ports |
|---|---|---|---|
| term | cells/term.sch | layout/term.tcl | da db ga gb vss |
| gatenet | cells/gatenet.sch | layout/gatenet.tcl | ctl ga gb vss |
| dac | cells/dac.sch | layout/dac.tcl | vdd vss vref b0 b1 b2 b3 out |
| buffer | cells/buffer.sch | layout/buffer.tcl | vdd vss vref inp inn out |
| ondalo_core | spice/ondalo_core.sp | layout/ondalo_core.tcl | vdd vss vref b0 b1 b2 b3 da db |
| coupler | spice/coupler.sp | model only | pI pII pIII pIV |
| ind_drain | spice/ind_drain.sp | model only | a b |
| ondalo | spice/ondalo.sp | core, coupler and inductors | p1 p2 vdd vss vref b0 b1 b2 b3 |

vdd is 3.0 to 3.6 V, vref is 1.2 V, and the code bits are pins at vdd levels. Code 0 is the through and code 15 the load. The bits drive transistor inverters inside the DAC, so the element has no synthesised logic, RTL or logic flow.

## Results

Every figure below comes from the extracted layout: each bench simulates the flat Magic extraction of the drawn core (leaves and wiring, capacitance only), with the coupler and drain inductor models and the RF access of spice/access.sp outside it, and the steps and loop benches simulate the extracted leaves. They are taken from the sign-off run of commit 57f74e4 ("Design failures: the steps bench at the five corners with the new buffer and tree", 2026-12-23), the CI run of a clean clone, over the five corners of the specification (tt, slow_hot, slow_cold, fast_cold, fast_hot) and 20 mismatch samples at tt. The worst value is given with its corner. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure at every corner.

| Figure | Limit | Worst | Corner |
|---|---|---|---|
| Range at 90 GHz, code 0 to 15 | at least 9 dB at tt | 14.91 dB | tt |
| Range at 90 GHz, code 0 to 15 | at least 4 dB | 12.55 dB | slow_hot |
| Code 0 insertion loss, 80 to 100 GHz | at most 3 dB | 2.20 dB | slow_hot |
| Code 15 \|S21\|, 80 to 100 GHz | at most -7 dB | -13.49 dB | slow_hot |
| Code 15 \|S21\| at 90 GHz | at most -12 dB (stretch -16 dB) | -16.68 dB | tt |
| Return loss, both ports, every code | at least 10 dB | 18.56 dB (18.61 dB in mismatch) | fast_cold (tt sample 14) |
| Largest rise of \|S21\| per step, codes 0 to 12 | at most 0.05 dB | -0.195 dB (-0.766 dB in mismatch) | slow_cold (tt sample 12) |
| Smallest fall of \|S21\| per step, codes 1 to 15 | at least 0.2 dB at tt | 0.799 dB | tt |
| Code 15 parallel resistance 1/Re(Y), both drains in quadrature | at least 50 ohm | 50.43 ohm | fast_cold |
| Input 1-dB compression, code 0 | at least -3 dBm (stretch +3 dBm) | +6.93 dBm | fast_hot |
| Control-path current | at most 12 uA at tt | 9.51 uA | tt |
| Buffer phase margin, codes 1 to 14 | at least 55 degrees | 83.4 degrees | fast_hot |
| Gate voltage at code 0 | at most 0.15 V | 24.7 mV | fast_hot |
| Code 15 gate below vref | 0 to 20 mV | 0.87 to 7.10 mV | slow_cold to fast_hot |
| Gate peak, power-up included | at most 1.32 V | 1.200 V | slow_cold |
| Start-up error at code 8, 1 us and 10 ms ramps | 0 to 10 mV | 0.057 to 0.149 mV | slow_cold to fast_hot |
| Bare channel at the code 15 gate (printed only) | 30 ohm or more, gates nothing | 36.8 ohm | fast_cold |
| Model \|S21\| at 90 GHz against the extracted element, codes 0 to 12 | at most 0.5 dB, and 0.05 dB (ours) | 0.0013 dB | slow_hot |
| Model \|S21\| at 90 GHz against the extracted element, codes 13 to 15 | at most 1.5 dB, and 0.05 dB (ours) | 0.0016 dB | slow_cold |
| Step excursion, every one-code step and 0 to 8, 0 to 15 and back, bits with 100 ps edges through 1 kohm (ours) | at most 0.5 of a step | 0.077 | fast_hot |
| Settling of a one-code step (ours) | at most 1 us | 0.949 us | slow_hot |
| Settling of 0 to 8, 0 to 15 and back (ours) | at most 10 us | 1.59 us | slow_cold |
| Code 0 gate below code 1's level after vdd reaches 3.0 V, power-up bench's 1 us and 10 ms ramps (ours) | within 10 us | 2.33 us | slow_cold |

The step rows and the code 0 row hold for their benches' bit edges and ramps. A code step passes through no third code when the bits switch together with fast edges, as on the steps bench. With slow edges, such as 100 ns, a step that moves several bits at once (7 to 8) passes through lower codes. On 1 ms ramps with vdd first, at slow_cold, the code 0 gate rises above code 1's level while vref ramps, long after vdd reaches 3.0 V, and is below it once vref is up. Both cases were seen in runs of the steps deck at tt and the power-up deck at slow_cold with only the edges or the ramps changed. No bench runs them, and the datasheet (Switching) gives their cause.

Four planted faults are caught on the extracted core, each a patch that the sign-off run applies to a copy. The control-path fault (b3 and b3b exchanged in the DAC schematic and layout) puts the code 0 gate at 1.19 to 1.20 V. The model fault (the second drain inductor of `spice/ondalo.sp` copied from the first, so both sit on da) moves the element 1.25 to 1.42 dB away from the model, which does not read that file. The access fault (the RF access left out of `spice/ondalo.sp`) moves it 0.70 to 0.77 dB away, against our row of 0.05 dB, because the model's terminations still see the access. The layout fault (MA's source strap drawn across its rppd) takes fast_cold code 15 to 30.9 ohm.

The crossing corners (ss devices with bcs passives, ff devices with wcs passives) are recorded in doc/crossings.rst, and the long records of the model and the 100-sample mismatch run in doc/records.rst.

## Layout

![Core layout](doc/core_layout.png)

The core is drawn in Magic from the kit's device generators, one Tcl script a cell, and is 15,868 um² (sign-off figure ondalo_core.area_um2). The termination pair sits on the RF edge at the top, with da and db on TopMetal1 pins on that edge, each 7.19 um from an RF ground pin, and their via arrays and source sides in spice/access.sp. The pair is an ABBA common centroid of four-finger halves with dummies at both ends inside one substrate ring, and each drain is wired symmetrically about the pair's centre. The gate network below it is turned upside down, so each 40 kohm gate resistor ends 1 um below its gate pin and the node that floats at 90 GHz stays short. The buffer (input pair and mirrors interdigitated) and the DAC (one row of 120 equal rhigh units with two dummies at each end, over its transmission-gate tree) sit away from the RF edge, with the supply and code pins on the bottom edge.

Each drawn cell has its own configuration of kind analog, with DRC in the kit's KLayout deck, LVS with Magic and netgen, a capacitance-only extraction, and one row of its own on the extracted cell at tt, slow_hot and fast_cold.

| Configuration | Own row | Limit |
|---|---|---|
| signoff/term.toml | drain capacitance in cutoff, each drain | at most 18 fF |
| signoff/gatenet.toml | each gate resistor, ctl to its gate | 20 to 60 kohm |
| signoff/dac.toml | smallest step of the output from one code to the next | at least 1 mV |
| signoff/buffer.toml | phase margin into 1 pF at four input levels | at least 55 degrees |
| signoff/ondalo_core.toml | code 15 resistance with the drain inductors | at least 50 ohm |

## Using it

The project needs ngspice, xschem, Magic, netgen, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

On a fresh machine with those tools, two commands set the project up: the first installs the Python packages, the second netlists the schematics and draws the cells into build/.

```
python3 -m pip install -r requirements.txt
make netlist layout
```

The test command, which CI runs, is `make check`.

| Command | What it does |
|---|---|
| `make sim` | netlists and draws the cells, installs the Python packages, runs the sparam bench at tt over all 16 codes and prints the code table |
| `make test` | netlists the cells, installs the Python packages and runs pytest |
| `make layout` | runs the Magic scripts into build/layout and adds the resistor layers that Magic leaves out of its GDS |
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make picture` | draws doc/core_layout.png from build/layout with KLayout |
| `make taps` | sweeps the gate voltage at the five corners on the extracted termination and proposes the DAC taps (equal dB steps at tt, checked for rises at every corner) |
| `make crossings` | runs each block's benches at the four crossing corners, outside CI, and prints the table of doc/crossings.rst |
| `make plots` | draws the datasheet's PNGs in doc/ from the last sign-off run in build/signoff/ondalo |
| `make records` | runs the model bench at the five corners and prints the model's fine gate sweep and spectra for doc/records.rst, outside CI |
| `make mismatch` | runs the sparam bench with 100 mismatch samples at tt and prints its summary for doc/records.rst, outside CI |
| `make access` | sweeps the drain resistance and the return inductance to four times the values of spice/access.sp at tt and slow_hot and prints code 0 and code 15 at 90 GHz, outside CI |
| `make access-check` | runs Magic's resistance extraction of the term cell into build/access-check and prints each drain's, source side's and return's resistance beside the values of spice/access.sp, outside CI |

`.ci/run` installs what CI needs (make and patch from Debian when missing, and the Python packages), checks that the EDA tools and the kit are there, and runs `make check` on every landing. On a clean clone with an empty HOME it took 10.3 minutes on 8 cores and 56.3 CPU-minutes (the user time of `time .ci/run`; 2026-12-23, commit 57f74e4), most of it ngspice on the extracted core, and every figure of its ondalo run equals those of the results table above. The same run at commit 76c2879, which changed only documents and the taps bench, gave the same figures and faults in 10.9 minutes and 57.7 CPU-minutes. The CPU time of each bench at tt is given in signoff/ondalo.toml. On a machine of 2 cores that CPU time would take about half an hour, which was not run.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and symbols |
| spice/ | ondalo_core, ondalo, coupler and inductor models |
| layout/ | Magic Tcl scripts, one a cell, and the GDS post-step and picture scripts |
| benches/ | ngspice testbenches of the configurations in signoff/ |
| ondalo/ | Python post scripts of the benches, the loaded-coupler reduction and model, the model bench, the noise readers, the tap choice, the crossings configuration, the long records and the plots |
| tests/ | pytest, with tests/cases/ and the planted faults under tests/faults/ |
| signoff/ | the configurations, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design failures, crossings, long records, and the PNGs of the datasheet |
