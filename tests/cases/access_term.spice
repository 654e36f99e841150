* Made-up extraction of a termination pair, laid out like Magic's ext2spice output

X0 vss.t9 g vss.t9 vss.t9 sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u
X1 da.t0 ga sa.t0 vss.t9 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X2 sa.t1 ga da.t1 vss.t9 sg13_lv_nmos ad=0.68p pd=4.68u
+ as=0.38p ps=2.38u w=2u l=0.13u
X3 sa.t2 vss.t1 vss.t9 rppd l=0.7u w=5u
X4 db.t0 gb sb.t0 vss.t9 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X5 sb.t1 vss.t2 vss.t9 rppd l=0.7u w=10u
C0 da sa 2.87f
C1 db0 2.9f

* da: terminals 2 and 6 ohm to one node, then 0.5 ohm to the pin (2.0 ohm)
R0 da.t0 da.n0 2
R1 da.t1 da.n0 6
R2 da.n0 da 0.5

* sa: 3 ohm from each terminal, then 0.2 ohm and the 14 head contacts of a 5 um rppd (1.7 ohm)
R3 sa.t0 sa.n0 3
R4 sa.t1 sa.n0 3
R5 sa.n0 sa.t2 1.6285714

* db: 1 and 3 ohm in series (4.0 ohm)
R6 db.t0 db.n0 1
R7 db.n0 db 3

* sb: 0.5 ohm and the 29 head contacts of a 10 um rppd (0.5 ohm)
R8 sb.t0 sb.t1 1.1896552

* returns: 0.3 ohm (RSA) and 0.1 ohm (RSB) past the head contacts, then 0.4 ohm twice
* in parallel to the ground pins (0.5 and 0.3 ohm)
R9 vss.t1 vss.n0 1.7285714
R10 vss.t2 vss.n0 0.7896552
R11 vss.n0 vss 0.4
R12 vss.n0 vss 0.4
