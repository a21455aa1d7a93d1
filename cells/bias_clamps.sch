v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clamps, nodes L and 3 to ground in power-down} -60 -200 0 0 0.3 0.3 {}
T {node 1 has no clamp, because its source holds it and a clamp would draw current from a live source} -60 -160 0 0 0.15 0.15 {}
C {ipin.sym} -120 -80 0 0 {name=p1 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 1 {name=l3 lab=vss}
C {iopin.sym} 340 -50 0 1 {name=p4 lab=nlp}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 1 {name=l4 lab=vss}
C {iopin.sym} 500 -50 0 1 {name=p5 lab=nln}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 0 0 1 {name=l5 lab=vss}
C {iopin.sym} 660 -50 0 1 {name=p6 lab=n3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l6 lab=vss}
C {iopin.sym} 820 -50 0 1 {name=p7 lab=n3n}
C {iopin.sym} -60 60 0 0 {name=p8 lab=vss}
T {small, every one loads a filter node} -60 100 0 0 0.15 0.15 {}
N -120 -80 -20 -80 {}
N -20 -80 140 -80 {}
N 20 60 180 60 {}
N 340 -30 340 -50 {}
N 300 0 300 -80 {}
N 140 -80 300 -80 {}
N 340 30 340 60 {}
N 180 60 340 60 {}
N 500 -30 500 -50 {}
N 460 0 460 -80 {}
N 300 -80 460 -80 {}
N 500 30 500 60 {}
N 340 60 500 60 {}
N 660 -30 660 -50 {}
N 620 0 620 -80 {}
N 460 -80 620 -80 {}
N 660 30 660 60 {}
N 500 60 660 60 {}
N 820 -30 820 -50 {}
N 780 0 780 -80 {}
N 620 -80 780 -80 {}
N 820 30 820 60 {}
N 660 60 820 60 {}
N 20 60 -60 60 {}
