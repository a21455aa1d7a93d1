v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pgate dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pd dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vcg dir=out}
T {pgate} -75 -44 0 0 0.15 0.15 {}
T {pd} -75 -24 0 0 0.15 0.15 {}
T {vdd} -75 -4 0 0 0.15 0.15 {}
T {vss} -75 16 0 0 0.15 0.15 {}
T {vcg} 75 -44 0 1 0.15 0.15 {}
T {@symname} -80 -80 0 0 0.2 0.2 {}
T {@name} -80 65 0 0 0.2 0.2 {}
