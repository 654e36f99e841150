* ondalo: coupler, drain inductors and the core

.include ondalo_core.sp
.include coupler.sp
.include ind_drain.sp

* Coupler port I is p1 and its isolated port IV is p2, so p2 sees only
* what the two terminations reflect (plus the coupler's own leak).
.subckt ondalo p1 p2 vdd vss vref b0 b1 b2 b3
xcore vdd vss vref b0 b1 b2 b3 da db ondalo_core
xcoupler p1 da db p2 coupler

* drain inductors at their design value
xla da vss ind_drain
xlb db vss ind_drain
.ends ondalo
