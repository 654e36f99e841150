v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Termination pair} -160 -260 0 0 0.4 0.4 {}
T {Bare channel at code 15 (term bench): 36.8 ohm at fast_cold, 41.3 at tt, 50.4 at slow_hot.
That is a 1.37x spread, not 2.5x, so the source rppd mainly keeps fast_cold above 55 ohm
and adds its positive tempco. Drawn drain in cutoff, device and wiring: 17.9 fF at slow_hot, within 18 fF.} -160 -220 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=da}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=db}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=ga}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=gb}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {16u in 2u fingers: 41 ohm of channel at tt (term bench),
10.5 fF of drain in cutoff with the gate on vss (term_drain bench)} -150 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=RSA
w=10e-6
l=0.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {25 ohm, about 40 % of code 15 at tt.
Drawn as two parallel halves of 5u, one under each half of MA.} 20 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 90 0 1 {name=l5 sig_type=std_logic lab=sa}
C {lab_pin.sym} 0 150 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {same as MA, common centroid ABBA in layout} 330 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=db}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=gb}
C {lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 120 0 0 {name=RSB
w=10e-6
l=0.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {same as RSA} 320 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 90 0 1 {name=l11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 300 150 0 1 {name=l12 sig_type=std_logic lab=vss}
