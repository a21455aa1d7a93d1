v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vcn, vbn and irc} -100 -320 0 0 0.3 0.3 {}
C {ipin.sym} -100 -180 0 0 {name=p1 lab=pgate}
C {ipin.sym} 300 -180 0 0 {name=p2 lab=vbp}
C {ipin.sym} 300 -90 0 0 {name=p3 lab=vcp}
C {ipin.sym} -100 -280 0 0 {name=p4 lab=pd}
C {iopin.sym} -60 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -60 190 0 0 {name=p6 lab=vss}
C {opin.sym} -100 -30 0 0 {name=p7 lab=vcn}
C {opin.sym} 1000 -30 0 1 {name=p8 lab=vbn}
C {opin.sym} 1120 20 0 1 {name=p9 lab=irc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
T {25 uA, low Vdsat for the small headroom} 60 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 120 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 120 0 1 {name=l3 lab=vss}
T {vcn off} 180 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 120 0 0 {name=l4 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=M4 l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l5 lab=vdd}
T {two Mps fingers, 50 uA} 460 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -90 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l6 lab=vdd}
T {Mpc at its unit density} 460 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 30 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
T {term sink cascode at its unit density,} 520 0 0 0 0.15 0.15 {}
T {so the replica sink sees the unit drain voltage} 520 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 120 0 1 {name=M7 l=0.5u w=4.135u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l8 lab=vss}
T {one Msn finger, half the Mps density, 4.135 um centres the output common mode of codes 1 to 5 between slow and fast} 520 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l9 lab=vss}
T {vbn off} 960 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 120 0 0 {name=l10 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -180 0 0 {name=M9 l=0.3u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l11 lab=vdd}
T {20 uA at the Mps density, no cascode, since the replica diode of rcomp sits near 0.8 V at 1.08 V and hot} 1160 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -180 0 0 {name=l13 lab=vbp}
C {lab_wire.sym} 420 -150 0 0 {name=l15 lab=vbn_fold}
C {lab_wire.sym} 420 60 0 0 {name=l16 lab=vbn_src}
N -100 -180 -20 -180 {}
N 20 -150 20 -30 {}
N 20 -30 20 30 {}
N 20 30 20 60 {}
N -100 -30 20 -30 {}
N 160 90 160 60 {}
N 160 60 20 60 {}
N 300 -180 380 -180 {}
N 300 -90 380 -90 {}
N 20 30 380 30 {}
N 420 -150 420 -120 {}
N 420 -60 420 -30 {}
N 420 -30 420 0 {}
N 420 60 420 90 {}
N 460 120 500 120 {}
N 500 120 500 -30 {}
N 420 -30 500 -30 {}
N 500 -30 920 -30 {}
N 920 90 920 -30 {}
N 920 -30 1000 -30 {}
N 1120 -150 1120 -120 {}
N 1120 -120 1120 20 {}
N 20 -210 20 -240 {}
N 420 -210 420 -240 {}
N 1120 -210 1120 -240 {}
N -60 -240 20 -240 {}
N 20 -240 420 -240 {}
N 420 -240 1120 -240 {}
N 160 150 160 190 {}
N 420 150 420 190 {}
N 920 150 920 190 {}
N -60 190 20 190 {}
N 20 190 160 190 {}
N 160 190 420 190 {}
N 420 190 920 190 {}
C {sg13g2_pr/rppd.sym} 20 290 0 0 {name=R1 w=0.5e-6 l=23.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V above the replica node, which holds the term sink drains near 0.24 V at every corner} 50 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=vcn}
C {lab_pin.sym} 20 320 0 1 {name=l19 lab=term_node}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the term sink cascode, unit density} 40 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l20 lab=term_node}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 20 430 0 1 {name=l22 lab=term_drain}
C {lab_pin.sym} 20 400 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M11 l=0.5u w=1.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the term sink at the Msn density, a diode through its cascode} 40 480 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 1 {name=l24 lab=term_drain}
C {lab_pin.sym} -20 500 0 0 {name=l25 lab=term_node}
C {lab_pin.sym} 20 530 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l27 lab=vss}
