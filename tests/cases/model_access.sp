* RF access with values unlike the project's, split over continuation lines
.subckt access da db gnd core_da core_db core_vss r_da=2.5
+ r_db=2.7 r_return=0.45 l_return=6p
r_drain_a da core_da {r_da}
r_drain_b db core_db {r_db}
r_return core_vss return {r_return}
l_return return gnd {l_return}
.ends access
