v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=ctl dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=ga dir=out}
B 5 57.5 17.5 62.5 22.5 {name=gb dir=out}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {ctl} -55 -5 0 0 0.2 0.2 {}
T {ga} 55 -25 0 1 0.2 0.2 {}
T {gb} 55 15 0 1 0.2 0.2 {}
T {vss} -10 20 0 0 0.2 0.2 {}
T {@symname} -20 -60 0 0 0.2 0.2 {}
T {@name} -20 45 0 0 0.2 0.2 {}
