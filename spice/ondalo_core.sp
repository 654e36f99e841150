* ondalo_core: the drawn core of the Through-Load element

.subckt ondalo_core vdd vss vref b0 b1 b2 b3 da db
xdac vdd vss vref b0 b1 b2 b3 tap dac
xbuf vdd vss vref tap ctl ctl buffer
xgn ctl ga gb vss gatenet
xterm da db ga gb vss term

* inter-leaf wiring
* Estimated until the core is drawn: 4 fF for each drain run to the core edge,
* where the inductors and the coupler land, and short hops between the leaves.
xwda da vss cparasitic C=4f
xwdb db vss cparasitic C=4f
xwga ga vss cparasitic C=1f
xwgb gb vss cparasitic C=1f
xwctl ctl vss cparasitic C=2f
xwtap tap vss cparasitic C=2f
.ends ondalo_core
