v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fast charge} -160 -340 0 0 0.3 0.3 {}
C {iopin.sym} -160 -10 0 0 {name=p1 lab=vbp}
C {iopin.sym} 240 -10 0 0 {name=p2 lab=vcp}
C {iopin.sym} 640 -10 0 0 {name=p3 lab=vcn}
C {ipin.sym} 700 -180 0 0 {name=p4 lab=pgate}
C {ipin.sym} -160 -300 0 0 {name=p5 lab=ngate}
C {ipin.sym} -160 -270 0 0 {name=p6 lab=fast}
C {ipin.sym} -160 -240 0 0 {name=p7 lab=fast_b}
C {iopin.sym} -60 -240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -60 210 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M1 l=0.3u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
T {20 Mps fingers as a plain diode} 60 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 1 {name=M3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -60 0 0 {name=l3 lab=vdd}
T {diode switches, 500 uA} 140 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M4 l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
T {sink switch, 500 uA} 60 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=vss}
T {20 units, 500 uA} 60 120 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=fast}
C {lab_pin.sym} 140 -60 0 1 {name=l7 lab=fast_b}
C {lab_pin.sym} -20 60 0 0 {name=l8 lab=fast}
C {lab_pin.sym} -20 150 0 0 {name=l9 lab=ngate}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=M6 l=1u w=19.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l10 lab=vdd}
T {8 vcp diode segments} 460 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 1 {name=l11 lab=vss}
T {diode switch at low voltage} 460 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M8 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 1 {name=l12 lab=vss}
T {sink switch at low voltage} 460 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l13 lab=vss}
T {8 units, 200 uA} 460 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 -60 0 0 {name=l14 lab=fast}
C {lab_pin.sym} 380 60 0 0 {name=l15 lab=fast}
C {lab_pin.sym} 380 150 0 0 {name=l16 lab=ngate}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M10 l=0.35u w=1.92u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l17 lab=vdd}
T {8 feed units, 200 uA} 860 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 2 1 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -60 0 1 {name=l18 lab=vdd}
T {feed switch near vdd} 860 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=M12 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 60 0 1 {name=l19 lab=vdd}
T {diode switch near vdd} 860 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l20 lab=vss}
T {8 vcn diode segments} 860 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 -60 0 0 {name=l21 lab=fast_b}
C {lab_pin.sym} 780 60 0 0 {name=l22 lab=fast_b}
C {lab_wire.sym} 20 -110 0 0 {name=l23 lab=vbp_boost}
C {lab_wire.sym} 20 90 0 0 {name=l24 lab=vbp_sink}
C {lab_wire.sym} 420 -150 0 0 {name=l25 lab=vcp_boost}
C {lab_wire.sym} 420 90 0 0 {name=l26 lab=vcp_sink}
C {lab_wire.sym} 820 -150 0 0 {name=l27 lab=vcn_feed}
C {lab_wire.sym} 820 90 0 0 {name=l28 lab=vcn_boost}
N 20 -150 20 -110 {}
N 20 -110 20 -90 {}
N 20 -110 100 -110 {}
N 100 -110 100 -90 {}
N 20 -30 20 -10 {}
N 20 -10 100 -10 {}
N 100 -10 100 -30 {}
N 20 -10 20 30 {}
N 20 90 20 120 {}
N -20 -180 -100 -180 {}
N -100 -180 -100 -10 {}
N -160 -10 -100 -10 {}
N -100 -10 20 -10 {}
N 420 -150 420 -90 {}
N 420 -30 420 -10 {}
N 420 -10 420 30 {}
N 420 90 420 120 {}
N 380 -180 300 -180 {}
N 300 -180 300 -10 {}
N 240 -10 300 -10 {}
N 300 -10 420 -10 {}
N 700 -180 780 -180 {}
N 820 -150 820 -90 {}
N 820 -30 820 -10 {}
N 820 -10 820 30 {}
N 820 90 820 120 {}
N 780 150 700 150 {}
N 700 150 700 -10 {}
N 640 -10 700 -10 {}
N 700 -10 820 -10 {}
N 20 -210 20 -240 {}
N 420 -210 420 -240 {}
N 820 -210 820 -240 {}
N -60 -240 20 -240 {}
N 20 -240 420 -240 {}
N 420 -240 820 -240 {}
N 20 180 20 210 {}
N 420 180 420 210 {}
N 820 180 820 210 {}
N -60 210 20 210 {}
N 20 210 420 210 {}
N 420 210 820 210 {}
