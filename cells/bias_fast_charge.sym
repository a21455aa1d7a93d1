v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vbp dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vcp dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vcn dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ngate dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=pgate dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=fast dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=fast_b dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {vbp} -75 -84 0 0 0.15 0.15 {}
T {vcp} -75 -64 0 0 0.15 0.15 {}
T {vcn} -75 -44 0 0 0.15 0.15 {}
T {ngate} -75 -24 0 0 0.15 0.15 {}
T {pgate} -75 -4 0 0 0.15 0.15 {}
T {fast} -75 16 0 0 0.15 0.15 {}
T {fast_b} -75 36 0 0 0.15 0.15 {}
T {vdd} -75 56 0 0 0.15 0.15 {}
T {vss} -75 76 0 0 0.15 0.15 {}
T {@symname} -80 -120 0 0 0.2 0.2 {}
T {@name} -80 105 0 0 0.2 0.2 {}
