* Ondalo RF access: drain series resistance and the shared RF return of the drawn core

* The values are held at every corner. da and db are where the coupler
* and the drain inductors land, gnd is the RF ground they return to, and the core's own
* pins are core_da, core_db and core_vss. Both terminations return through r_return and
* l_return, so the return couples them.
.subckt access da db gnd core_da core_db core_vss r_da=3 r_db=3 r_return=1 l_return=10p
r_drain_a da core_da {r_da}
r_drain_b db core_db {r_db}
r_return core_vss return {r_return}
l_return return gnd {l_return}
.ends access
