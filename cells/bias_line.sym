v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 100 80 100 {}
L 4 -80 -80 -80 100 {}
L 4 80 -80 80 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vbp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vcp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcn dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=en_b dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=vbp_line dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=vcp_line dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=vcn_line dir=out}
B 5 -82.5 77.5 -77.5 82.5 {name=vcg dir=in}
B 5 77.5 77.5 82.5 82.5 {name=vcg_line dir=out}
T {vbp} -75 -64 0 0 0.15 0.15 {}
T {vcp} -75 -44 0 0 0.15 0.15 {}
T {vcn} -75 -24 0 0 0.15 0.15 {}
T {en} -75 -4 0 0 0.15 0.15 {}
T {en_b} -75 16 0 0 0.15 0.15 {}
T {vdd} -75 36 0 0 0.15 0.15 {}
T {vss} -75 56 0 0 0.15 0.15 {}
T {vbp_line} 75 -64 0 1 0.15 0.15 {}
T {vcp_line} 75 -44 0 1 0.15 0.15 {}
T {vcn_line} 75 -24 0 1 0.15 0.15 {}
T {vcg} -75 76 0 0 0.15 0.15 {}
T {vcg_line} 75 76 0 1 0.15 0.15 {}
T {@symname} -80 -100 0 0 0.2 0.2 {}
T {@name} -80 105 0 0 0.2 0.2 {}
