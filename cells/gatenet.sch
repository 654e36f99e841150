v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate network} -160 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ctl}
C {opin.sym} -240 -80 0 0 {name=p2 lab=ga}
C {opin.sym} -240 -60 0 0 {name=p3 lab=gb}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RGA
w=0.5e-6
l=13.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {40 kohm: the gate floats at 90 GHz (Cg is 70 ohm there)
and the buffer is kept off the RF path} 20 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=ga}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RGB
w=0.5e-6
l=13.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {same as RGA} 320 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -30 0 1 {name=l3 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 300 30 0 1 {name=l4 sig_type=std_logic lab=gb}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CD
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
T {about 1 pF on ctl: decouples the control node,
and the buffer is compensated into it} 20 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 120 0 1 {name=l5 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 0 180 0 1 {name=l6 sig_type=std_logic lab=vss}
