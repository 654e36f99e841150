* ondalo: coupler, drain inductors, the RF access and the core

.include ondalo_core.sp
.include access.sp
.include coupler.sp
.include ind_drain.sp

* Coupler port I is p1 and its isolated port IV is p2, so p2 sees only
* what the two terminations reflect (plus the coupler's own leak).
* The coupler, the inductors and the ports return to node 0, the RF ground.
* vss is the core's own ground, which reaches node 0 only through the access
* return, so a bench references its supplies and bits to vss.
.subckt ondalo p1 p2 vdd vss vref b0 b1 b2 b3
xcore vdd vss vref b0 b1 b2 b3 core_da core_db ondalo_core
xaccess da db 0 core_da core_db vss access
xcoupler p1 da db p2 coupler

* drain inductors at their design value
xla da 0 ind_drain
xlb db 0 ind_drain
.ends ondalo
