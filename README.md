# Ondalo

Ondalo is a 90 GHz Through-Load element for the built-in self-test port of a radar transceiver, in IHP SG13G2. It is one two-port that either passes the test signal at about 1.3 dB of loss or terminates both ports close to 50 ohms, and a 4-bit code sets the attenuation between those two states. The control path runs on a few microamps, so the port can idle in mission mode.

A 3-dB backward coupled-line coupler takes the signal at port 1 (coupler port I) and delivers it to port 2 (its isolated port IV) only by reflection from its coupled and direct ports (II and III). Each of those ports is loaded by a common-source sg13_lv_nmos with a shunt drain inductor that resonates the drain capacitance at 90 GHz. With the devices in cutoff both waves are reflected and recombine at port 2, so the element is a through. With the gates near the 1.2 V reference each termination sits a little above 50 ohms, both waves are absorbed, and both ports see a matched load. The technique comes from the Through-Load element paper (sections II and III). Here the gate is set by an on-chip rhigh string DAC and an hv Miller buffer instead of a pad.

## Block diagram

```
   p1 ── I ┌───────────────────┐ IV ── p2        coupler (SPICE model)
        da ┤ II            III ├ db
           └───────────────────┘
   Lda ────┤                   ├──── Ldb         drain inductors (SPICE model), Q 15
   ┌───────┴───────────────────┴──────────────┐
   │ term     MA, MB with rppd source resistors│
   │ gatenet  RGA, RGB to ga, gb; 1 pF on ctl  │  ondalo_core
   │ buffer   Miller follower, out = ctl       │
   │ dac      b3..b0 select a tap of vref      │
   └───────────────────────────────────────────┘
```

| Cell | Source | Ports |
|---|---|---|
| term | cells/term.sch | da db ga gb vss |
| gatenet | cells/gatenet.sch | ctl ga gb vss |
| dac | cells/dac.sch | vdd vss vref b0 b1 b2 b3 out |
| buffer | cells/buffer.sch | vdd vss vref inp inn out |
| ondalo_core | spice/ondalo_core.sp | vdd vss vref b0 b1 b2 b3 da db |
| coupler | spice/coupler.sp | pI pII pIII pIV |
| ind_drain | spice/ind_drain.sp | a b |
| ondalo | spice/ondalo.sp | p1 p2 vdd vss vref b0 b1 b2 b3 |

vdd is 3.0 to 3.6 V, vref is 1.2 V, and the code bits are pins at vdd levels. Code 0 is the through and code 15 the load.

## Results

Every figure below is from the schematic (no layout is drawn yet), taken from the sign-off run of `.ci/run` on 2026-12-22 over the five corners of the specification (tt, slow_hot, slow_cold, fast_cold, fast_hot) and 20 mismatch samples at tt. The worst value is given with its corner.

| Figure | Limit | Worst | Corner |
|---|---|---|---|
| Range at 90 GHz, code 0 to 15 | at least 9 dB at tt | 15.88 dB | tt |
| Range at 90 GHz, code 0 to 15 | at least 4 dB | 12.94 dB | slow_hot |
| Code 0 insertion loss, 80 to 100 GHz | at most 3 dB | 1.36 dB | slow_hot |
| Code 15 \|S21\|, 80 to 100 GHz | at most -7 dB | -13.52 dB | slow_hot |
| Code 15 \|S21\| at 90 GHz | at most -12 dB (stretch -16 dB) | -17.03 dB | tt |
| Return loss, both ports, every code | at least 10 dB | 26.44 dB (25.96 dB in mismatch) | slow_cold (tt sample 3) |
| Largest rise of \|S21\| per step, codes 0 to 12 | at most 0.05 dB | -0.165 dB | slow_cold |
| Smallest fall of \|S21\| per step, codes 1 to 15 | at least 0.2 dB at tt | 0.885 dB | tt |
| Code 15 parallel resistance 1/Re(Y) | at least 50 ohm | 58.4 ohm | fast_cold |
| Input 1-dB compression, code 0 | at least -3 dBm (stretch +3 dBm) | +7.2 dBm | fast_hot |
| Control-path current | at most 12 uA at tt | 7.11 uA | tt |
| Buffer phase margin, codes 1 to 14 | at least 55 degrees | 68.8 degrees | fast_hot |
| Gate voltage at code 0 | at most 0.15 V | 9.8 mV | fast_hot |
| Code 15 gate below vref | 0 to 20 mV | 2.09 mV | fast_hot |
| Gate peak, power-up included | at most 1.32 V | 1.202 V | fast_cold |
| Start-up error at code 8, 1 us and 10 ms ramps | 0 to 10 mV | 0.037 mV | fast_hot |
| Model against the transistors | 0.5 dB and 1.5 dB | not built yet | |

The model rows and the layout are not built yet; signoff/pending lists them with every other open part.

## Using it

The project needs ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

| Command | What it does |
|---|---|
| `make sim` | netlists the cells, installs the Python packages, runs the sparam bench at tt over all 16 codes and prints the code table |
| `make test` | netlists the cells, installs the Python packages and runs pytest |
| `make check` | the test command: pytest, then `signoff run signoff/ondalo.toml` whole, then prints signoff/pending |

`.ci/run` runs `make check` on every landing. The whole of it took 6 to 7 minutes on 8 cores on 2026-12-22.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and symbols |
| spice/ | ondalo_core, ondalo, coupler and inductor models |
| benches/ | ngspice testbenches, one per bench of signoff/ondalo.toml |
| ondalo/ | Python post scripts of the benches and the loaded-coupler reduction |
| tests/ | pytest, with tests/cases/ and the planted fault under tests/faults/ |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | design review and design failures |
