* ondalo: coupler, drain inductors and the core

.include ondalo_core.sp
.include coupler.sp
.include ind_drain.sp

* Coupler port I is p1 and its isolated port IV is p2, so p2 sees only
* what the two terminations reflect (plus the coupler's own leak).
.subckt ondalo p1 p2 vdd vss vref b0 b1 b2 b3
xcore vdd vss vref b0 b1 b2 b3 da db ondalo_core
xcoupler p1 da db p2 coupler

* 210 pH resonates the 15 fF of drain in cutoff (device, leaf and core wiring) at 90 GHz
xla da vss ind_drain l=210p
xlb db vss ind_drain l=210p
.ends ondalo
