v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4-bit string DAC} -160 -460 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=vref}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=b0}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=b1}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=b2}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=b3}
C {opin.sym} -240 -160 0 0 {name=p8 lab=out}
T {rhigh string: vss is tap 0 and vref is tap 15. It is built of 120 equal units,
w = 0.5u and l = 2.5u (about 8.4 kohm at tt), the same units as in the layout.
Each segment is a series array, so the tap voltages are set by the unit counts alone,
heads included, and every unit draws its own mismatch.
Keep the string at 800 kohm or more at tt. It is 1.01 Mohm at tt and spans
639 kohm (fast_hot) to 1.46 Mohm (slow_cold).} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=RU0[49:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 0, 50 units} 20 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -230 0 1 {name=l1 sig_type=std_logic lab=tap1,u0_[48:0]}
C {lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=u0_[48:0],vss}
C {sg13g2_pr/rhigh.sym} 200 -200 0 0 {name=RU1[5:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 1, 6 units} 220 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -230 0 1 {name=l3 sig_type=std_logic lab=tap2,u1_[4:0]}
C {lab_pin.sym} 200 -170 0 1 {name=l4 sig_type=std_logic lab=u1_[4:0],tap1}
C {sg13g2_pr/rhigh.sym} 400 -200 0 0 {name=RU2[4:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 2, 5 units} 420 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -230 0 1 {name=l5 sig_type=std_logic lab=tap3,u2_[3:0]}
C {lab_pin.sym} 400 -170 0 1 {name=l6 sig_type=std_logic lab=u2_[3:0],tap2}
C {sg13g2_pr/rhigh.sym} 600 -200 0 0 {name=RU3[4:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 3, 5 units} 620 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -230 0 1 {name=l7 sig_type=std_logic lab=tap4,u3_[3:0]}
C {lab_pin.sym} 600 -170 0 1 {name=l8 sig_type=std_logic lab=u3_[3:0],tap3}
C {sg13g2_pr/rhigh.sym} 800 -200 0 0 {name=RU4[3:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 4, 4 units} 820 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -230 0 1 {name=l9 sig_type=std_logic lab=tap5,u4_[2:0]}
C {lab_pin.sym} 800 -170 0 1 {name=l10 sig_type=std_logic lab=u4_[2:0],tap4}
C {sg13g2_pr/rhigh.sym} 1000 -200 0 0 {name=RU5[3:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 5, 4 units} 1020 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 -230 0 1 {name=l11 sig_type=std_logic lab=tap6,u5_[2:0]}
C {lab_pin.sym} 1000 -170 0 1 {name=l12 sig_type=std_logic lab=u5_[2:0],tap5}
C {sg13g2_pr/rhigh.sym} 1200 -200 0 0 {name=RU6[4:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 6, 5 units} 1220 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 -230 0 1 {name=l13 sig_type=std_logic lab=tap7,u6_[3:0]}
C {lab_pin.sym} 1200 -170 0 1 {name=l14 sig_type=std_logic lab=u6_[3:0],tap6}
C {sg13g2_pr/rhigh.sym} 1400 -200 0 0 {name=RU7[3:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 7, 4 units} 1420 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 -230 0 1 {name=l15 sig_type=std_logic lab=tap8,u7_[2:0]}
C {lab_pin.sym} 1400 -170 0 1 {name=l16 sig_type=std_logic lab=u7_[2:0],tap7}
C {sg13g2_pr/rhigh.sym} 1600 -200 0 0 {name=RU8[4:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 8, 5 units} 1620 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 -230 0 1 {name=l17 sig_type=std_logic lab=tap9,u8_[3:0]}
C {lab_pin.sym} 1600 -170 0 1 {name=l18 sig_type=std_logic lab=u8_[3:0],tap8}
C {sg13g2_pr/rhigh.sym} 1800 -200 0 0 {name=RU9[4:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 9, 5 units} 1820 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 -230 0 1 {name=l19 sig_type=std_logic lab=tap10,u9_[3:0]}
C {lab_pin.sym} 1800 -170 0 1 {name=l20 sig_type=std_logic lab=u9_[3:0],tap9}
C {sg13g2_pr/rhigh.sym} 2000 -200 0 0 {name=RU10[3:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 10, 4 units} 2020 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 -230 0 1 {name=l21 sig_type=std_logic lab=tap11,u10_[2:0]}
C {lab_pin.sym} 2000 -170 0 1 {name=l22 sig_type=std_logic lab=u10_[2:0],tap10}
C {sg13g2_pr/rhigh.sym} 2200 -200 0 0 {name=RU11[5:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 11, 6 units} 2220 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -230 0 1 {name=l23 sig_type=std_logic lab=tap12,u11_[4:0]}
C {lab_pin.sym} 2200 -170 0 1 {name=l24 sig_type=std_logic lab=u11_[4:0],tap11}
C {sg13g2_pr/rhigh.sym} 2400 -200 0 0 {name=RU12[4:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 12, 5 units} 2420 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 -230 0 1 {name=l25 sig_type=std_logic lab=tap13,u12_[3:0]}
C {lab_pin.sym} 2400 -170 0 1 {name=l26 sig_type=std_logic lab=u12_[3:0],tap12}
C {sg13g2_pr/rhigh.sym} 2600 -200 0 0 {name=RU13[5:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 13, 6 units} 2620 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 -230 0 1 {name=l27 sig_type=std_logic lab=tap14,u13_[4:0]}
C {lab_pin.sym} 2600 -170 0 1 {name=l28 sig_type=std_logic lab=u13_[4:0],tap13}
C {sg13g2_pr/rhigh.sym} 2800 -200 0 0 {name=RU14[5:0]
w=0.5e-6
l=2.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 14, 6 units} 2820 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2800 -230 0 1 {name=l29 sig_type=std_logic lab=vref,u14_[4:0]}
C {lab_pin.sym} 2800 -170 0 1 {name=l30 sig_type=std_logic lab=u14_[4:0],tap14}
T {level 0, driven by g0} -160 120 0 0 0.15 0.15 {}
T {Gray-coded tree: level i is driven by gi = bi xor b(i+1), and level 3 by b3.
The two gates that feed each odd node (mux1_1, mux1_3, .., mux2_1, mux2_3, mux3_1) are crossed,
so each code still reaches its own tap, while an idle subtree holds the tap next to the
selected one. Between codes 7 and 8, and between 0 and 15, only level 3 switches.} -160 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN0_0A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/0.45 passes 0 to 1.2 V on its own (5 kohm at vref, tt).
The load is a buffer gate, so leakage counts, not resistance} -20 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l32 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} 20 200 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 340 0 0 {name=MP0_0A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same size. Its bulk at vdd lifts Vth to about 1.3 V,
so it is nearly off all the way up to vref} -20 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 310 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 340 0 0 {name=l36 sig_type=std_logic lab=g0}
C {lab_pin.sym} 20 370 0 1 {name=l37 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} 20 340 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 200 0 0 {name=MN0_0B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 250 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 170 0 1 {name=l39 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 200 200 0 0 {name=l40 sig_type=std_logic lab=g0}
C {lab_pin.sym} 240 230 0 1 {name=l41 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} 240 200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 340 0 0 {name=MP0_0B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 250 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 310 0 1 {name=l43 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 200 340 0 0 {name=l44 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 240 370 0 1 {name=l45 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} 240 340 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 200 0 0 {name=MN0_1A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 470 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 170 0 1 {name=l47 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 420 200 0 0 {name=l48 sig_type=std_logic lab=g0}
C {lab_pin.sym} 460 230 0 1 {name=l49 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 460 200 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 340 0 0 {name=MP0_1A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 470 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 310 0 1 {name=l51 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 420 340 0 0 {name=l52 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 460 370 0 1 {name=l53 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 460 340 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 200 0 0 {name=MN0_1B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 690 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 170 0 1 {name=l55 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 640 200 0 0 {name=l56 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 680 230 0 1 {name=l57 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 680 200 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 340 0 0 {name=MP0_1B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 690 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 310 0 1 {name=l59 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 640 340 0 0 {name=l60 sig_type=std_logic lab=g0}
C {lab_pin.sym} 680 370 0 1 {name=l61 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 680 340 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 200 0 0 {name=MN0_2A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 910 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 170 0 1 {name=l63 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 860 200 0 0 {name=l64 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 900 230 0 1 {name=l65 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 900 200 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 340 0 0 {name=MP0_2A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 910 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 310 0 1 {name=l67 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 860 340 0 0 {name=l68 sig_type=std_logic lab=g0}
C {lab_pin.sym} 900 370 0 1 {name=l69 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 900 340 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MN0_2B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 1130 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 170 0 1 {name=l71 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1080 200 0 0 {name=l72 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1120 230 0 1 {name=l73 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 1120 200 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 340 0 0 {name=MP0_2B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 1130 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 310 0 1 {name=l75 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1080 340 0 0 {name=l76 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 1120 370 0 1 {name=l77 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 1120 340 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 200 0 0 {name=MN0_3A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 1350 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 170 0 1 {name=l79 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1300 200 0 0 {name=l80 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1340 230 0 1 {name=l81 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 1340 200 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 340 0 0 {name=MP0_3A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 1350 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 310 0 1 {name=l83 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1300 340 0 0 {name=l84 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 1340 370 0 1 {name=l85 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 1340 340 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 200 0 0 {name=MN0_3B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 1570 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 170 0 1 {name=l87 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1520 200 0 0 {name=l88 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 1560 230 0 1 {name=l89 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 1560 200 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 340 0 0 {name=MP0_3B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 1570 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 310 0 1 {name=l91 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1520 340 0 0 {name=l92 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1560 370 0 1 {name=l93 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 1560 340 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 200 0 0 {name=MN0_4A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 1790 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 170 0 1 {name=l95 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1740 200 0 0 {name=l96 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 1780 230 0 1 {name=l97 sig_type=std_logic lab=mux1_4}
C {lab_pin.sym} 1780 200 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 340 0 0 {name=MP0_4A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 1790 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 310 0 1 {name=l99 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1740 340 0 0 {name=l100 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1780 370 0 1 {name=l101 sig_type=std_logic lab=mux1_4}
C {lab_pin.sym} 1780 340 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 200 0 0 {name=MN0_4B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 2010 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 170 0 1 {name=l103 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 1960 200 0 0 {name=l104 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2000 230 0 1 {name=l105 sig_type=std_logic lab=mux1_4}
C {lab_pin.sym} 2000 200 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 340 0 0 {name=MP0_4B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 2010 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 310 0 1 {name=l107 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 1960 340 0 0 {name=l108 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 2000 370 0 1 {name=l109 sig_type=std_logic lab=mux1_4}
C {lab_pin.sym} 2000 340 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MN0_5A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 2230 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 170 0 1 {name=l111 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 2180 200 0 0 {name=l112 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2220 230 0 1 {name=l113 sig_type=std_logic lab=mux1_5}
C {lab_pin.sym} 2220 200 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 340 0 0 {name=MP0_5A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 2230 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 310 0 1 {name=l115 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 2180 340 0 0 {name=l116 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 2220 370 0 1 {name=l117 sig_type=std_logic lab=mux1_5}
C {lab_pin.sym} 2220 340 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 200 0 0 {name=MN0_5B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 2450 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2440 170 0 1 {name=l119 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 2400 200 0 0 {name=l120 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 2440 230 0 1 {name=l121 sig_type=std_logic lab=mux1_5}
C {lab_pin.sym} 2440 200 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 340 0 0 {name=MP0_5B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 2450 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 2440 310 0 1 {name=l123 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 2400 340 0 0 {name=l124 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2440 370 0 1 {name=l125 sig_type=std_logic lab=mux1_5}
C {lab_pin.sym} 2440 340 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 200 0 0 {name=MN0_6A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 2670 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 170 0 1 {name=l127 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 2620 200 0 0 {name=l128 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 2660 230 0 1 {name=l129 sig_type=std_logic lab=mux1_6}
C {lab_pin.sym} 2660 200 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 340 0 0 {name=MP0_6A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 2670 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 310 0 1 {name=l131 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 2620 340 0 0 {name=l132 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2660 370 0 1 {name=l133 sig_type=std_logic lab=mux1_6}
C {lab_pin.sym} 2660 340 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 200 0 0 {name=MN0_6B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 2890 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2880 170 0 1 {name=l135 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 2840 200 0 0 {name=l136 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2880 230 0 1 {name=l137 sig_type=std_logic lab=mux1_6}
C {lab_pin.sym} 2880 200 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 340 0 0 {name=MP0_6B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 2890 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 2880 310 0 1 {name=l139 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 2840 340 0 0 {name=l140 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 2880 370 0 1 {name=l141 sig_type=std_logic lab=mux1_6}
C {lab_pin.sym} 2880 340 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 200 0 0 {name=MN0_7A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 3110 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 3100 170 0 1 {name=l143 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 3060 200 0 0 {name=l144 sig_type=std_logic lab=g0}
C {lab_pin.sym} 3100 230 0 1 {name=l145 sig_type=std_logic lab=mux1_7}
C {lab_pin.sym} 3100 200 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 340 0 0 {name=MP0_7A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 3110 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 3100 310 0 1 {name=l147 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 3060 340 0 0 {name=l148 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 3100 370 0 1 {name=l149 sig_type=std_logic lab=mux1_7}
C {lab_pin.sym} 3100 340 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 200 0 0 {name=MN0_7B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 3330 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 170 0 1 {name=l151 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3280 200 0 0 {name=l152 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 3320 230 0 1 {name=l153 sig_type=std_logic lab=mux1_7}
C {lab_pin.sym} 3320 200 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 340 0 0 {name=MP0_7B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 3330 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 310 0 1 {name=l155 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3280 340 0 0 {name=l156 sig_type=std_logic lab=g0}
C {lab_pin.sym} 3320 370 0 1 {name=l157 sig_type=std_logic lab=mux1_7}
C {lab_pin.sym} 3320 340 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {level 1, driven by g1} -160 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MN1_0A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 30 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 670 0 1 {name=l159 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} -20 700 0 0 {name=l160 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 20 730 0 1 {name=l161 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} 20 700 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=MP1_0A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 30 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 810 0 1 {name=l163 sig_type=std_logic lab=mux1_0}
C {lab_pin.sym} -20 840 0 0 {name=l164 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 870 0 1 {name=l165 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} 20 840 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 700 0 0 {name=MN1_0B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 250 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 670 0 1 {name=l167 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 200 700 0 0 {name=l168 sig_type=std_logic lab=g1}
C {lab_pin.sym} 240 730 0 1 {name=l169 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} 240 700 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 840 0 0 {name=MP1_0B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 250 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 810 0 1 {name=l171 sig_type=std_logic lab=mux1_1}
C {lab_pin.sym} 200 840 0 0 {name=l172 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 240 870 0 1 {name=l173 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} 240 840 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 700 0 0 {name=MN1_1A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 470 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 670 0 1 {name=l175 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 420 700 0 0 {name=l176 sig_type=std_logic lab=g1}
C {lab_pin.sym} 460 730 0 1 {name=l177 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 460 700 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 840 0 0 {name=MP1_1A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 470 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 810 0 1 {name=l179 sig_type=std_logic lab=mux1_2}
C {lab_pin.sym} 420 840 0 0 {name=l180 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 460 870 0 1 {name=l181 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 460 840 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 700 0 0 {name=MN1_1B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 690 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 670 0 1 {name=l183 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 640 700 0 0 {name=l184 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 680 730 0 1 {name=l185 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 680 700 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 840 0 0 {name=MP1_1B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 690 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 810 0 1 {name=l187 sig_type=std_logic lab=mux1_3}
C {lab_pin.sym} 640 840 0 0 {name=l188 sig_type=std_logic lab=g1}
C {lab_pin.sym} 680 870 0 1 {name=l189 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 680 840 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 700 0 0 {name=MN1_2A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 910 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 670 0 1 {name=l191 sig_type=std_logic lab=mux1_4}
C {lab_pin.sym} 860 700 0 0 {name=l192 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 900 730 0 1 {name=l193 sig_type=std_logic lab=mux2_2}
C {lab_pin.sym} 900 700 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 840 0 0 {name=MP1_2A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 910 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 810 0 1 {name=l195 sig_type=std_logic lab=mux1_4}
C {lab_pin.sym} 860 840 0 0 {name=l196 sig_type=std_logic lab=g1}
C {lab_pin.sym} 900 870 0 1 {name=l197 sig_type=std_logic lab=mux2_2}
C {lab_pin.sym} 900 840 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 700 0 0 {name=MN1_2B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 1130 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 670 0 1 {name=l199 sig_type=std_logic lab=mux1_5}
C {lab_pin.sym} 1080 700 0 0 {name=l200 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1120 730 0 1 {name=l201 sig_type=std_logic lab=mux2_2}
C {lab_pin.sym} 1120 700 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 840 0 0 {name=MP1_2B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 1130 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 810 0 1 {name=l203 sig_type=std_logic lab=mux1_5}
C {lab_pin.sym} 1080 840 0 0 {name=l204 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1120 870 0 1 {name=l205 sig_type=std_logic lab=mux2_2}
C {lab_pin.sym} 1120 840 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 700 0 0 {name=MN1_3A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 1350 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 670 0 1 {name=l207 sig_type=std_logic lab=mux1_6}
C {lab_pin.sym} 1300 700 0 0 {name=l208 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1340 730 0 1 {name=l209 sig_type=std_logic lab=mux2_3}
C {lab_pin.sym} 1340 700 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 840 0 0 {name=MP1_3A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 1350 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 810 0 1 {name=l211 sig_type=std_logic lab=mux1_6}
C {lab_pin.sym} 1300 840 0 0 {name=l212 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1340 870 0 1 {name=l213 sig_type=std_logic lab=mux2_3}
C {lab_pin.sym} 1340 840 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 700 0 0 {name=MN1_3B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 1570 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 670 0 1 {name=l215 sig_type=std_logic lab=mux1_7}
C {lab_pin.sym} 1520 700 0 0 {name=l216 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1560 730 0 1 {name=l217 sig_type=std_logic lab=mux2_3}
C {lab_pin.sym} 1560 700 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 840 0 0 {name=MP1_3B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 1570 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 810 0 1 {name=l219 sig_type=std_logic lab=mux1_7}
C {lab_pin.sym} 1520 840 0 0 {name=l220 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1560 870 0 1 {name=l221 sig_type=std_logic lab=mux2_3}
C {lab_pin.sym} 1560 840 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {level 2, driven by g2} -160 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MN2_0A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 30 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 1 {name=l223 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} -20 1200 0 0 {name=l224 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 20 1230 0 1 {name=l225 sig_type=std_logic lab=mux3_0}
C {lab_pin.sym} 20 1200 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1340 0 0 {name=MP2_0A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 30 1380 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1310 0 1 {name=l227 sig_type=std_logic lab=mux2_0}
C {lab_pin.sym} -20 1340 0 0 {name=l228 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 1370 0 1 {name=l229 sig_type=std_logic lab=mux3_0}
C {lab_pin.sym} 20 1340 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1200 0 0 {name=MN2_0B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 250 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 1170 0 1 {name=l231 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 200 1200 0 0 {name=l232 sig_type=std_logic lab=g2}
C {lab_pin.sym} 240 1230 0 1 {name=l233 sig_type=std_logic lab=mux3_0}
C {lab_pin.sym} 240 1200 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1340 0 0 {name=MP2_0B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 250 1380 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 1310 0 1 {name=l235 sig_type=std_logic lab=mux2_1}
C {lab_pin.sym} 200 1340 0 0 {name=l236 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 240 1370 0 1 {name=l237 sig_type=std_logic lab=mux3_0}
C {lab_pin.sym} 240 1340 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1200 0 0 {name=MN2_1A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 470 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 1170 0 1 {name=l239 sig_type=std_logic lab=mux2_2}
C {lab_pin.sym} 420 1200 0 0 {name=l240 sig_type=std_logic lab=g2}
C {lab_pin.sym} 460 1230 0 1 {name=l241 sig_type=std_logic lab=mux3_1}
C {lab_pin.sym} 460 1200 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1340 0 0 {name=MP2_1A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 470 1380 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 1310 0 1 {name=l243 sig_type=std_logic lab=mux2_2}
C {lab_pin.sym} 420 1340 0 0 {name=l244 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 460 1370 0 1 {name=l245 sig_type=std_logic lab=mux3_1}
C {lab_pin.sym} 460 1340 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1200 0 0 {name=MN2_1B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 690 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 1170 0 1 {name=l247 sig_type=std_logic lab=mux2_3}
C {lab_pin.sym} 640 1200 0 0 {name=l248 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 680 1230 0 1 {name=l249 sig_type=std_logic lab=mux3_1}
C {lab_pin.sym} 680 1200 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1340 0 0 {name=MP2_1B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 690 1380 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 1310 0 1 {name=l251 sig_type=std_logic lab=mux2_3}
C {lab_pin.sym} 640 1340 0 0 {name=l252 sig_type=std_logic lab=g2}
C {lab_pin.sym} 680 1370 0 1 {name=l253 sig_type=std_logic lab=mux3_1}
C {lab_pin.sym} 680 1340 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {level 3, driven by b3} -160 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=MN3_0A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 30 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1670 0 1 {name=l255 sig_type=std_logic lab=mux3_0}
C {lab_pin.sym} -20 1700 0 0 {name=l256 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 20 1730 0 1 {name=l257 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1700 0 1 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1840 0 0 {name=MP3_0A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 30 1880 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1810 0 1 {name=l259 sig_type=std_logic lab=mux3_0}
C {lab_pin.sym} -20 1840 0 0 {name=l260 sig_type=std_logic lab=b3}
C {lab_pin.sym} 20 1870 0 1 {name=l261 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1840 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1700 0 0 {name=MN3_0B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {same as MN0_0A} 250 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 1670 0 1 {name=l263 sig_type=std_logic lab=mux3_1}
C {lab_pin.sym} 200 1700 0 0 {name=l264 sig_type=std_logic lab=b3}
C {lab_pin.sym} 240 1730 0 1 {name=l265 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 1700 0 1 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1840 0 0 {name=MP3_0B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same as MP0_0A} 250 1880 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 1810 0 1 {name=l267 sig_type=std_logic lab=mux3_1}
C {lab_pin.sym} 200 1840 0 0 {name=l268 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 240 1870 0 1 {name=l269 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 1840 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 200 0 0 {name=MPI0
l=0.45u
w=1.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 170 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 200 0 0 {name=l272 sig_type=std_logic lab=b0}
C {lab_pin.sym} 3620 230 0 1 {name=l273 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 3620 200 0 1 {name=l274 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 340 0 0 {name=MNI0
l=0.45u
w=1.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 310 0 1 {name=l275 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 3580 340 0 0 {name=l276 sig_type=std_logic lab=b0}
C {lab_pin.sym} 3620 370 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 340 0 1 {name=l278 sig_type=std_logic lab=vss}
T {1.8/0.45: each inverse must follow its bit closely, because an xor
glitches while it lags and the level 0 final inverters would pass the glitch
to all 16 switches. At 0.6/0.45 the step 1 to 2 took ga 0.55 of a step past
its levels at fast_cold. Static current is leakage only.} 3630 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 200 0 0 {name=MPI1
l=0.45u
w=1.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3840 170 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 200 0 0 {name=l280 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3840 230 0 1 {name=l281 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 3840 200 0 1 {name=l282 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 340 0 0 {name=MNI1
l=0.45u
w=1.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3840 310 0 1 {name=l283 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 3800 340 0 0 {name=l284 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3840 370 0 1 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3840 340 0 1 {name=l286 sig_type=std_logic lab=vss}
T {same as b0} 3850 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 200 0 0 {name=MPI2
l=0.45u
w=1.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4060 170 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 200 0 0 {name=l288 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4060 230 0 1 {name=l289 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 4060 200 0 1 {name=l290 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 340 0 0 {name=MNI2
l=0.45u
w=1.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4060 310 0 1 {name=l291 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 4020 340 0 0 {name=l292 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4060 370 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4060 340 0 1 {name=l294 sig_type=std_logic lab=vss}
T {same as b0} 4070 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 200 0 0 {name=MPI3
l=0.45u
w=1.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4280 170 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4240 200 0 0 {name=l296 sig_type=std_logic lab=b3}
C {lab_pin.sym} 4280 230 0 1 {name=l297 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 4280 200 0 1 {name=l298 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 340 0 0 {name=MNI3
l=0.45u
w=1.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4280 310 0 1 {name=l299 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 4240 340 0 0 {name=l300 sig_type=std_logic lab=b3}
C {lab_pin.sym} 4280 370 0 1 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4280 340 0 1 {name=l302 sig_type=std_logic lab=vss}
T {same as b0} 4290 390 0 0 0.15 0.15 {}
T {x0 = b0 xor b1} 3440 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 700 0 0 {name=MNG0A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 670 0 1 {name=l303 sig_type=std_logic lab=b0}
C {lab_pin.sym} 3580 700 0 0 {name=l304 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 3620 730 0 1 {name=l305 sig_type=std_logic lab=x0}
C {lab_pin.sym} 3620 700 0 1 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 840 0 0 {name=MPG0A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 810 0 1 {name=l307 sig_type=std_logic lab=b0}
C {lab_pin.sym} 3580 840 0 0 {name=l308 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3620 870 0 1 {name=l309 sig_type=std_logic lab=x0}
C {lab_pin.sym} 3620 840 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 700 0 0 {name=MNG0B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3840 670 0 1 {name=l311 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 3800 700 0 0 {name=l312 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3840 730 0 1 {name=l313 sig_type=std_logic lab=x0}
C {lab_pin.sym} 3840 700 0 1 {name=l314 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 840 0 0 {name=MPG0B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3840 810 0 1 {name=l315 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 3800 840 0 0 {name=l316 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 3840 870 0 1 {name=l317 sig_type=std_logic lab=x0}
C {lab_pin.sym} 3840 840 0 1 {name=l318 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 700 0 0 {name=MNG0C
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4060 670 0 1 {name=l319 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 4020 700 0 0 {name=l320 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 4060 730 0 1 {name=l321 sig_type=std_logic lab=x0b}
C {lab_pin.sym} 4060 700 0 1 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 840 0 0 {name=MPG0C
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4060 810 0 1 {name=l323 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 4020 840 0 0 {name=l324 sig_type=std_logic lab=b1}
C {lab_pin.sym} 4060 870 0 1 {name=l325 sig_type=std_logic lab=x0b}
C {lab_pin.sym} 4060 840 0 1 {name=l326 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 700 0 0 {name=MNG0D
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4280 670 0 1 {name=l327 sig_type=std_logic lab=b0}
C {lab_pin.sym} 4240 700 0 0 {name=l328 sig_type=std_logic lab=b1}
C {lab_pin.sym} 4280 730 0 1 {name=l329 sig_type=std_logic lab=x0b}
C {lab_pin.sym} 4280 700 0 1 {name=l330 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 840 0 0 {name=MPG0D
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4280 810 0 1 {name=l331 sig_type=std_logic lab=b0}
C {lab_pin.sym} 4240 840 0 0 {name=l332 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 4280 870 0 1 {name=l333 sig_type=std_logic lab=x0b}
C {lab_pin.sym} 4280 840 0 1 {name=l334 sig_type=std_logic lab=vdd}
T {g1 = b1 xor b2} 3440 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1200 0 0 {name=MNG1A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 1170 0 1 {name=l335 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3580 1200 0 0 {name=l336 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 3620 1230 0 1 {name=l337 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3620 1200 0 1 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1340 0 0 {name=MPG1A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 1310 0 1 {name=l339 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3580 1340 0 0 {name=l340 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3620 1370 0 1 {name=l341 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3620 1340 0 1 {name=l342 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 1200 0 0 {name=MNG1B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3840 1170 0 1 {name=l343 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 3800 1200 0 0 {name=l344 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3840 1230 0 1 {name=l345 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3840 1200 0 1 {name=l346 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 1340 0 0 {name=MPG1B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3840 1310 0 1 {name=l347 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 3800 1340 0 0 {name=l348 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 3840 1370 0 1 {name=l349 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3840 1340 0 1 {name=l350 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 1200 0 0 {name=MNG1C
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4060 1170 0 1 {name=l351 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 4020 1200 0 0 {name=l352 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 4060 1230 0 1 {name=l353 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 4060 1200 0 1 {name=l354 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 1340 0 0 {name=MPG1C
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4060 1310 0 1 {name=l355 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 4020 1340 0 0 {name=l356 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4060 1370 0 1 {name=l357 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 4060 1340 0 1 {name=l358 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 1200 0 0 {name=MNG1D
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4280 1170 0 1 {name=l359 sig_type=std_logic lab=b1}
C {lab_pin.sym} 4240 1200 0 0 {name=l360 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4280 1230 0 1 {name=l361 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 4280 1200 0 1 {name=l362 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 1340 0 0 {name=MPG1D
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4280 1310 0 1 {name=l363 sig_type=std_logic lab=b1}
C {lab_pin.sym} 4240 1340 0 0 {name=l364 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 4280 1370 0 1 {name=l365 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 4280 1340 0 1 {name=l366 sig_type=std_logic lab=vdd}
T {g2 = b2 xor b3} 3440 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1700 0 0 {name=MNG2A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 1670 0 1 {name=l367 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3580 1700 0 0 {name=l368 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 3620 1730 0 1 {name=l369 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3620 1700 0 1 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1840 0 0 {name=MPG2A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 1810 0 1 {name=l371 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3580 1840 0 0 {name=l372 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3620 1870 0 1 {name=l373 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3620 1840 0 1 {name=l374 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 1700 0 0 {name=MNG2B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3840 1670 0 1 {name=l375 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 3800 1700 0 0 {name=l376 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3840 1730 0 1 {name=l377 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3840 1700 0 1 {name=l378 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 1840 0 0 {name=MPG2B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3840 1810 0 1 {name=l379 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 3800 1840 0 0 {name=l380 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 3840 1870 0 1 {name=l381 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3840 1840 0 1 {name=l382 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 1700 0 0 {name=MNG2C
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4060 1670 0 1 {name=l383 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 4020 1700 0 0 {name=l384 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 4060 1730 0 1 {name=l385 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 4060 1700 0 1 {name=l386 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 1840 0 0 {name=MPG2C
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4060 1810 0 1 {name=l387 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 4020 1840 0 0 {name=l388 sig_type=std_logic lab=b3}
C {lab_pin.sym} 4060 1870 0 1 {name=l389 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 4060 1840 0 1 {name=l390 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 1700 0 0 {name=MNG2D
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4280 1670 0 1 {name=l391 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4240 1700 0 0 {name=l392 sig_type=std_logic lab=b3}
C {lab_pin.sym} 4280 1730 0 1 {name=l393 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 4280 1700 0 1 {name=l394 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 1840 0 0 {name=MPG2D
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4280 1810 0 1 {name=l395 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4240 1840 0 0 {name=l396 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 4280 1870 0 1 {name=l397 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 4280 1840 0 1 {name=l398 sig_type=std_logic lab=vdd}
T {0.3/0.45. When both bits of a pair flip, an output glitches for as long as
the inverse lags its bit, which the 1.8 um inverters keep short.} 3440 2000 0 0 0.15 0.15 {}
T {g0 and g0b, one final inverter each} 4480 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 700 0 0 {name=MNF0
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4660 670 0 1 {name=l399 sig_type=std_logic lab=g0}
C {lab_pin.sym} 4620 700 0 0 {name=l400 sig_type=std_logic lab=x0b}
C {lab_pin.sym} 4660 730 0 1 {name=l401 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 700 0 1 {name=l402 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4640 840 0 0 {name=MPF0
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4660 810 0 1 {name=l403 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 840 0 0 {name=l404 sig_type=std_logic lab=x0b}
C {lab_pin.sym} 4660 870 0 1 {name=l405 sig_type=std_logic lab=g0}
C {lab_pin.sym} 4660 840 0 1 {name=l406 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4860 700 0 0 {name=MNF0B
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4880 670 0 1 {name=l407 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 4840 700 0 0 {name=l408 sig_type=std_logic lab=x0}
C {lab_pin.sym} 4880 730 0 1 {name=l409 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4880 700 0 1 {name=l410 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4860 840 0 0 {name=MPF0B
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4880 810 0 1 {name=l411 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4840 840 0 0 {name=l412 sig_type=std_logic lab=x0}
C {lab_pin.sym} 4880 870 0 1 {name=l413 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 4880 840 0 1 {name=l414 sig_type=std_logic lab=vdd}
T {1.5/0.45 for both. g0 and g0b come from equal stages, so the switches of
level 0 that turn off and those that turn on change together, and the charge
that the first leave on the tree is taken back by the others. Each stage drives
16 switch gates and about 85 fF of bus. The pMOS is no wider than the nMOS, so
a line falls faster than its partner rises and the switches break before they
make. With a wider pMOS they made first, which shorts neighbouring taps through
the tree and left the string 30 ns to recover.} 4480 920 0 0 0.15 0.15 {}
