v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=en dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=en_b dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=timer dir=inout}
T {en} -75 -34 0 0 0.15 0.15 {}
T {en_b} -75 -14 0 0 0.15 0.15 {}
T {vdd} -75 6 0 0 0.15 0.15 {}
T {vss} -75 26 0 0 0.15 0.15 {}
T {timer} 75 -34 0 1 0.15 0.15 {}
T {@symname} -80 -70 0 0 0.2 0.2 {}
T {@name} -80 55 0 0 0.2 0.2 {}
