* Ondalo RF access: drain series resistance and the shared RF return of the drawn core

* The values are worked out from the drawn term cell in the layout document, at the
* high-corner via and sheet resistances of the kit's extraction rules, and are held at
* every corner. r_da and r_db are the via arrays and metal from each drain to its pin,
* r_return the larger of the two rppd returns to the ground pins, and l_return the
* larger return inductance, from the straps' partial inductance less the mutual with
* the drain path. da and db are where the coupler and the drain inductors land, gnd is
* the RF ground they return to, and the core's own pins are core_da, core_db and
* core_vss. Both terminations return through r_return and l_return, so the return
* couples them.
.subckt access da db gnd core_da core_db core_vss r_da=3.36 r_db=3.40 r_return=0.53 l_return=5.9p
r_drain_a da core_da {r_da}
r_drain_b db core_db {r_db}
r_return core_vss return {r_return}
l_return return gnd {l_return}
.ends access
