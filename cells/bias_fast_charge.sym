v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vbp dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vcp dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vcn dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ngate dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=pgate dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=pd dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=vdd dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=vss dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=timer dir=inout}
T {vbp} -75 -74 0 0 0.15 0.15 {}
T {vcp} -75 -54 0 0 0.15 0.15 {}
T {vcn} -75 -34 0 0 0.15 0.15 {}
T {ngate} -75 -14 0 0 0.15 0.15 {}
T {pgate} -75 6 0 0 0.15 0.15 {}
T {pd} -75 26 0 0 0.15 0.15 {}
T {vdd} -75 46 0 0 0.15 0.15 {}
T {vss} -75 66 0 0 0.15 0.15 {}
T {timer} 75 -74 0 1 0.15 0.15 {}
T {@symname} -80 -110 0 0 0.2 0.2 {}
T {@name} -80 95 0 0 0.2 0.2 {}
