v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vcn of the gyrator cascodes} -100 -320 0 0 0.3 0.3 {}
C {ipin.sym} -100 -280 0 0 {name=p1 lab=pgate}
C {ipin.sym} -100 -250 0 0 {name=p2 lab=pd}
C {iopin.sym} -100 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 -190 0 0 {name=p4 lab=vss}
C {opin.sym} -100 -160 0 0 {name=p5 lab=vcg}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M1 l=0.5u w=20.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {65 uA, one sink half of a unit} 40 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -210 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -180 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vcg}
C {sg13g2_pr/rppd.sym} 20 -80 0 0 {name=R1 w=0.5e-6 l=7.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V above the replica node, which holds the sink drains near 0.22 V at every corner} 50 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=vcg}
C {lab_pin.sym} 20 -50 0 1 {name=l6 lab=rep_node}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M2 l=0.13u w=15.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the diode cascode} 40 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=rep_node}
C {lab_pin.sym} -20 20 0 0 {name=l8 lab=vcg}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=rep_drain}
C {lab_pin.sym} 20 20 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 l=0.25u w=5.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the diode half, its gate at the node common mode} 40 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=rep_drain}
C {lab_pin.sym} -20 120 0 0 {name=l12 lab=rep_node}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vcg off} 340 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -10 0 1 {name=l15 lab=vcg}
C {lab_pin.sym} 280 20 0 0 {name=l16 lab=pd}
C {lab_pin.sym} 320 50 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 20 0 1 {name=l18 lab=vss}
