v {xschem version=3.4.8RC file_version=1.3}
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
B 5 -62.5 -82.5 -57.5 -77.5 {name=inp dir=in}
B 5 -62.5 -62.5 -57.5 -57.5 {name=inn dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vbp dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=vcp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=vcn dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=vdd dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=outp dir=out}
B 5 57.5 17.5 62.5 22.5 {name=outn dir=out}
T {inp} -55 -86 0 0 0.15 0.15 {}
T {inn} -55 -66 0 0 0.15 0.15 {}
T {vbp} -55 -26 0 0 0.15 0.15 {}
T {vcp} -55 -6 0 0 0.15 0.15 {}
T {vcn} -55 14 0 0 0.15 0.15 {}
T {vdd} -55 54 0 0 0.15 0.15 {}
T {vss} -55 74 0 0 0.15 0.15 {}
T {outp} 25 -26 0 0 0.15 0.15 {}
T {outn} 25 14 0 0 0.15 0.15 {}
T {@symname} -40 -120 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
