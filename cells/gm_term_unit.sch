v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {positive side} -40 -420 0 0 0.3 0.3 {}
T {negative side} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.3u w=62.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source 260 uA, same density as the gyrator unit} 40 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=fp}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode 130 uA, enough gm to carry the signal from the folding node} 40 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=fp}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M3 l=0.25u w=8.06u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, 1.3 mS at 130 uA} 240 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -330 0 0 {name=l9 lab=fp}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 220 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M4 l=0.13u w=15.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink cascode, switches the unit} 40 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=outp}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=0.5u w=9.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink 130 uA, cascoded because ten units drive the 1 kOhm load} 40 -20 0 0 0.15 0.15 {}
T {9.85 um, not the bias ratio of 10.4 um, so that the unit balances the gyrator at node 3 and the output cells add no common-mode current} 40 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M6 l=0.3u w=62.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 520 -270 0 0 {name=l23 lab=fn}
C {lab_pin.sym} 520 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M7 l=0.13u w=26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l25 lab=fn}
C {lab_pin.sym} 480 -200 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 520 -170 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 520 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=M8 l=0.25u w=8.06u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l29 lab=fn}
C {lab_pin.sym} 680 -300 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 720 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M9 l=0.13u w=15.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 480 -100 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 520 -70 0 0 {name=l35 lab=sn}
C {lab_pin.sym} 520 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M10 l=0.5u w=9.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 480 0 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 520 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l40 lab=vss}
C {ipin.sym} 1000 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} 1000 -280 0 0 {name=p2 lab=inn}
C {ipin.sym} 1000 -260 0 0 {name=p3 lab=vbp}
C {ipin.sym} 1000 -240 0 0 {name=p4 lab=vcp}
C {ipin.sym} 1000 -220 0 0 {name=p5 lab=vcn}
C {ipin.sym} 1000 -200 0 0 {name=p6 lab=vbn}
C {iopin.sym} 1000 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} 1000 -160 0 0 {name=p8 lab=vss}
C {opin.sym} 1000 -140 0 0 {name=p9 lab=outp}
C {opin.sym} 1000 -120 0 0 {name=p10 lab=outn}
