v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate-drive buffer} -160 -300 0 0 0.4 0.4 {}
T {Unity-gain follower from the DAC tap to ctl, two stages, Miller compensated into the 1 pF on ctl.
The pull-up runs from vref, so no DC path lifts the output above vref, open loop or at power-up.
Only a kick through CC does, about 19 mV on a code 1 to 14 step.} -160 -260 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=vref}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=inn}
C {opin.sym} -240 0 0 0 {name=p6 lab=out}
T {Bias} -20 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB
l=4u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode at 1 uA,
top of the RB reference} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RB[23:0]
w=0.5e-6
l=22e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 1 {name=l5 sig_type=std_logic lab=pbias,rb[22:0]}
C {lab_pin.sym} 0 230 0 1 {name=l6 sig_type=std_logic lab=rb[22:0],nbias}
T {24 units of 22u in series, 528u in all,
because one straight 528u bar does not fit the cell.
About 1.7 Mohm, 1 uA at tt.
A resistor reference has no zero-current
state, so there is no start-up circuit} -20 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNB
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 400 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l10 sig_type=std_logic lab=vss}
T {bias diode, reference
for the pull-up bias MN9} -20 445 0 0 0.15 0.15 {}
T {Input stage} 380 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPT
l=4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {3.8 x MPD, 1.9 uA tail} 380 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MP1
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l16 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 230 0 1 {name=l17 sig_type=std_logic lab=mir}
C {lab_pin.sym} 420 200 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {pMOS pair, so the input range
reaches vss at code 0.
Wide for weak inversion at 1 uA} 380 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MP2
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 200 0 0 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 230 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 200 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {same as MP1} 780 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN3
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 1 {name=l23 sig_type=std_logic lab=mir}
C {lab_pin.sym} 380 400 0 0 {name=l24 sig_type=std_logic lab=mir}
C {lab_pin.sym} 420 430 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l26 sig_type=std_logic lab=vss}
T {same current density as MN6, so x rests
where MN6 carries the pull-up current} 380 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MN4
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 1 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 400 0 0 {name=l28 sig_type=std_logic lab=mir}
C {lab_pin.sym} 820 430 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l30 sig_type=std_logic lab=vss}
T {same as MN3} 780 445 0 0 0.15 0.15 {}
T {Output stage} 1180 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP8
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l31 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1180 0 0 0 {name=l32 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 30 0 1 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 0 0 1 {name=l34 sig_type=std_logic lab=vref}
T {pull-up bias diode at 0.5 uA.
|Vgs| is 0.83 V at slow_cold, which leaves
0.37 V on pb for MN9} 1180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP7
l=2u
w=32u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l35 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1580 0 0 0 {name=l36 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1620 30 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 0 0 1 {name=l38 sig_type=std_logic lab=vref}
T {8 x MP8, about 4 uA, 2.1 x the tail.
On an upward step the tail slews x through CC, and the pull-up
has to charge ctl and CC together at that rate. At 2.4 uA x falls
to vss and ctl overshoots by half a step. A larger pull-up slows
the last millivolts of the settling onto vref at code 15.
Source and well sit on vref, not vdd,
because the termination gates are thin oxide} 1580 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MN9
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 1 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 400 0 0 {name=l40 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 430 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l42 sig_type=std_logic lab=vss}
T {half of MNB, 0.5 uA into MP8} 1180 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MN6
l=2u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 1 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 400 0 0 {name=l44 sig_type=std_logic lab=x}
C {lab_pin.sym} 1620 430 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l46 sig_type=std_logic lab=vss}
T {5 x MN3 for the pull-up current,
so both run at the same current density} 1580 445 0 0 0.15 0.15 {}
T {Compensation} 1980 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CC
model=cap_cmim
w=24e-6
l=24e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2000 -30 0 1 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 2000 30 0 1 {name=l48 sig_type=std_logic lab=cz}
T {about 0.87 pF against the 1 pF on ctl,
unity gain 0.88 to 4.7 MHz over corners} 1980 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2000 200 0 0 {name=RZ
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 170 0 1 {name=l49 sig_type=std_logic lab=cz}
C {lab_pin.sym} 2000 230 0 1 {name=l50 sig_type=std_logic lab=out}
T {about 65 kohm, above 1/gm of MN6 at every
corner, so the zero is in the left half plane.
Phase margin 83 to 101 deg into the gate network (loop bench, extracted)} 1980 245 0 0 0.15 0.15 {}
T {Tail bias} 2380 -160 0 0 0.25 0.25 {}
T {The tail is mirrored from a copy of the pull-up bias, not from pbias.
While vref ramps up from 0 V, both stages then gain their current together,
so the second-stage pole never falls far below the unity-gain frequency.} 2380 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPR
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=l51 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2380 0 0 0 {name=l52 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2420 30 0 1 {name=l53 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2420 0 0 1 {name=l54 sig_type=std_logic lab=vref}
T {copy of MP8: carries what the pull-up can,
0.5 uA at tt} 2380 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MNR
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 370 0 1 {name=l55 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2380 400 0 0 {name=l56 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2420 430 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l58 sig_type=std_logic lab=vss}
T {replica diode, 1:1 with MNX} 2380 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MNX
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 370 0 1 {name=l59 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2780 400 0 0 {name=l60 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2820 430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 400 0 1 {name=l62 sig_type=std_logic lab=vss}
T {same as MNR} 2780 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPD
l=4u
w=2.63u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -30 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l64 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2820 30 0 1 {name=l65 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2820 0 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {tail reference, 1/3.8 of MPT.
A larger tail outruns the pull-up (see MP7),
a smaller one slows the settling onto vref at code 15} 2780 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MNC
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 770 0 1 {name=l67 sig_type=std_logic lab=x}
C {lab_pin.sym} 1580 800 0 0 {name=l68 sig_type=std_logic lab=x}
C {lab_pin.sym} 1620 830 0 1 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 800 0 1 {name=l70 sig_type=std_logic lab=vss}
T {Clamp: x at most one Vgs above out.
At code 0 x would otherwise climb to about 1.3 V, and every
step out of code 0 would first wait about 0.3 us for it to come down.
Off at codes 1 to 15, where x sits below out.
1/80 of MN6, so ctl stays within 25 mV of vss at code 0} 1580 845 0 0 0.15 0.15 {}
