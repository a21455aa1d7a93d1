v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {unit line switches} -100 -260 0 0 0.3 0.3 {}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -160 -110 0 0 {name=p4 lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
T {settles the 2 pF line in a few ns} 80 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 1 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=en_b}
C {ipin.sym} 60 -120 0 0 {name=p5 lab=vbp}
C {opin.sym} 60 200 0 1 {name=p6 lab=vbp_line}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -40 0 1 {name=l5 lab=vdd}
T {unit off within 2 ns} 260 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -40 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {0.2 pF line} 480 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 1 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 540 0 0 1 {name=l11 lab=en_b}
C {ipin.sym} 460 -120 0 0 {name=p7 lab=vcp}
C {opin.sym} 460 200 0 1 {name=p8 lab=vcp_line}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -40 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -40 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 580 -40 0 0 {name=l13 lab=en}
C {lab_pin.sym} 620 -90 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l15 lab=vss}
T {0.1 pF line} 880 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 1 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 0 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=en}
C {lab_pin.sym} 940 0 0 1 {name=l18 lab=en_b}
C {ipin.sym} 860 -120 0 0 {name=p9 lab=vcn}
C {opin.sym} 860 200 0 1 {name=p10 lab=vcn_line}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 110 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 980 110 0 0 {name=l20 lab=en_b}
C {lab_pin.sym} 1020 160 0 1 {name=l21 lab=vss}
N 20 -30 20 -50 {}
N 20 -50 60 -50 {}
N 60 -50 100 -50 {}
N 100 -50 100 -30 {}
N 60 -50 60 -120 {}
N 20 30 20 50 {}
N 20 50 60 50 {}
N 60 50 100 50 {}
N 100 50 100 30 {}
N 60 50 60 200 {}
N 220 -70 220 -90 {}
N 100 50 220 50 {}
N 220 50 220 -10 {}
N 420 -30 420 -50 {}
N 420 -50 460 -50 {}
N 460 -50 500 -50 {}
N 500 -50 500 -30 {}
N 460 -50 460 -120 {}
N 420 30 420 50 {}
N 420 50 460 50 {}
N 460 50 500 50 {}
N 500 50 500 30 {}
N 460 50 460 200 {}
N 620 -70 620 -90 {}
N 500 50 620 50 {}
N 620 50 620 -10 {}
N 820 -30 820 -50 {}
N 820 -50 860 -50 {}
N 860 -50 900 -50 {}
N 900 -50 900 -30 {}
N 860 -50 860 -120 {}
N 820 30 820 50 {}
N 820 50 860 50 {}
N 860 50 900 50 {}
N 900 50 900 30 {}
N 860 50 860 200 {}
N 1020 140 1020 160 {}
N 900 50 1020 50 {}
N 1020 50 1020 80 {}
T {gyrator vcn, as vcn} 1200 -260 0 0 0.3 0.3 {}
C {ipin.sym} 1260 -120 0 0 {name=p11 lab=vcg}
C {opin.sym} 1260 200 0 1 {name=p12 lab=vcg_line}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l22 lab=vcg}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=en}
C {lab_pin.sym} 1220 30 0 1 {name=l24 lab=vcg_line}
C {lab_pin.sym} 1220 0 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l26 lab=vcg}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=en_b}
C {lab_pin.sym} 1420 30 0 1 {name=l28 lab=vcg_line}
C {lab_pin.sym} 1420 0 0 1 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 110 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 80 0 1 {name=l30 lab=vcg_line}
C {lab_pin.sym} 1580 110 0 0 {name=l31 lab=en_b}
C {lab_pin.sym} 1620 140 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1620 110 0 1 {name=l33 lab=vss}
