v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vref dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {vdd} -30 -55 0 0 0.2 0.2 {}
T {vref} 10 -55 0 0 0.2 0.2 {}
T {inp} -55 -25 0 0 0.2 0.2 {}
T {inn} -55 15 0 0 0.2 0.2 {}
T {out} 55 -5 0 1 0.2 0.2 {}
T {vss} -10 40 0 0 0.2 0.2 {}
T {@symname} -20 -80 0 0 0.2 0.2 {}
T {@name} -20 65 0 0 0.2 0.2 {}
