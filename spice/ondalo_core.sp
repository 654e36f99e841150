* ondalo_core: the drawn core of the Through-Load element

.subckt ondalo_core vdd vss vref b0 b1 b2 b3 da db
xdac vdd vss vref b0 b1 b2 b3 tap dac
xbuf vdd vss vref tap ctl ctl buffer
xgn ctl ga gb vss gatenet
xterm da db ga gb vss term
.ends ondalo_core
