v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vref dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=b0 dir=in}
B 5 -62.5 2.5 -57.5 7.5 {name=b1 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=b2 dir=in}
B 5 -62.5 52.5 -57.5 57.5 {name=b3 dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {vref} -55 -85 0 0 0.2 0.2 {}
T {b0} -55 -25 0 0 0.2 0.2 {}
T {b1} -55 0 0 0 0.2 0.2 {}
T {b2} -55 25 0 0 0.2 0.2 {}
T {b3} -55 50 0 0 0.2 0.2 {}
T {out} 55 -5 0 1 0.2 0.2 {}
T {@symname} -20 -120 0 0 0.2 0.2 {}
T {@name} -20 105 0 0 0.2 0.2 {}
