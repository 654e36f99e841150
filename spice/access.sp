* Ondalo RF access: series resistance of each termination and the shared RF return of the drawn core

* The values are worked out from the drawn term cell in the layout document, at the
* high-corner contact, via and sheet resistances of the kit's extraction rules, and are
* held at every corner. r_da and r_db run from each termination's diffusion contacts to
* its pin, r_return is the larger of the two rppd returns to the ground pins, and
* l_return the larger loop inductance, with the drain and source run between the pins
* and the rppd. da and db are where the coupler and the drain inductors land, gnd is the
* RF ground they return to, and the core's own pins are core_da, core_db and core_vss.
* Both terminations return through r_return and l_return, so the return couples them.

* r_da and r_db also hold the source side, contacts and Metal1 down to the rppd head.
* The sg13_lv model has no series resistance, and at the code 15 gate, with no DC drain
* current, a source resistance adds to the channel just as a drain one does.
.subckt access da db gnd core_da core_db core_vss r_da=5.18 r_db=5.34 r_return=0.53 l_return=12.7p
r_drain_a da core_da {r_da}
r_drain_b db core_db {r_db}
r_return core_vss return {r_return}
l_return return gnd {l_return}
.ends access
