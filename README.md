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

RESULTS

## Using it

The project needs ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

| Command | What it does |
|---|---|
| `make sim` | netlists the cells, installs the Python packages, runs the sparam bench at tt over all 16 codes and prints the code table |
| `make test` | netlists the cells, installs the Python packages and runs pytest |
| `make check` | the test command: pytest, then `signoff run signoff/ondalo.toml` whole, then prints signoff/pending |

`.ci/run` runs `make check` on every landing. A sign-off run takes about RUNTIME on 8 cores.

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
