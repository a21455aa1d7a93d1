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
B 5 -82.5 -52.5 -77.5 -47.5 {name=ngate dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ncasc dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=nsrc dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=pd_b dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=vdd dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=vss dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=vcp dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=vbp dir=out}
T {ngate} -75 -54 0 0 0.15 0.15 {}
T {ncasc} -75 -34 0 0 0.15 0.15 {}
T {nsrc} -75 -14 0 0 0.15 0.15 {}
T {pd_b} -75 6 0 0 0.15 0.15 {}
T {vdd} -75 26 0 0 0.15 0.15 {}
T {vss} -75 46 0 0 0.15 0.15 {}
T {vcp} 75 -54 0 1 0.15 0.15 {}
T {vbp} 75 -34 0 1 0.15 0.15 {}
T {@symname} -80 -90 0 0 0.2 0.2 {}
T {@name} -80 75 0 0 0.2 0.2 {}
