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
B 5 -62.5 -42.5 -57.5 -37.5 {name=da dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=db dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=ga dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=gb dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {da} -55 -45 0 0 0.2 0.2 {}
T {db} 55 -45 0 1 0.2 0.2 {}
T {ga} -55 -5 0 0 0.2 0.2 {}
T {gb} 55 -5 0 1 0.2 0.2 {}
T {vss} -10 40 0 0 0.2 0.2 {}
T {@symname} -20 -80 0 0 0.2 0.2 {}
T {@name} -20 65 0 0 0.2 0.2 {}
