v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {R C on each capacitor cancels about 12 ps of the 32 ps of transconductor excess delay at 250 MHz} -40 -260 0 0 0.2 0.2 {}
T {(2.9 ohm with 4.35 pF on nodes 1 and 3, 4.04 pF on node L, at tt); the output pole takes the rest and trims fc at code 5} -40 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica, 20 uA puts the gates near 0.71 V, low enough for the irc source at 1.08 V} -60 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=irc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=irc}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=640u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.9 ohm in triode at tt (gate at 0.73 V), source at vss, kept low because the output pole already trims fc at code 5} 160 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=b1p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=irc}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=640u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=b1n}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=irc}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=640u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=blp}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=irc}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=640u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=bln}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=irc}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=640u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=b3p}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=irc}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=640u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=b3n}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=irc}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {ipin.sym} 1400 -100 0 0 {name=p1 lab=irc}
C {iopin.sym} 1400 -80 0 0 {name=p2 lab=b1p}
C {iopin.sym} 1400 -60 0 0 {name=p3 lab=b1n}
C {iopin.sym} 1400 -40 0 0 {name=p4 lab=blp}
C {iopin.sym} 1400 -20 0 0 {name=p5 lab=bln}
C {iopin.sym} 1400 0 0 0 {name=p6 lab=b3p}
C {iopin.sym} 1400 20 0 0 {name=p7 lab=b3n}
C {iopin.sym} 1400 40 0 0 {name=p8 lab=vss}
