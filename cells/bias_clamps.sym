v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=pd dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=nlp dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=nln dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=n3p dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=n3n dir=inout}
T {pd} -75 -54 0 0 0.15 0.15 {}
T {vss} -75 -34 0 0 0.15 0.15 {}
T {nlp} 75 -14 0 1 0.15 0.15 {}
T {nln} 75 6 0 1 0.15 0.15 {}
T {n3p} 75 26 0 1 0.15 0.15 {}
T {n3n} 75 46 0 1 0.15 0.15 {}
T {@symname} -80 -90 0 0 0.2 0.2 {}
T {@name} -80 75 0 0 0.2 0.2 {}
