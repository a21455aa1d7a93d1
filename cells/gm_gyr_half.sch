v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {half-unit, positive side} -40 -420 0 0 0.3 0.3 {}
T {negative side} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.3u w=46.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source 195 uA, L 0.3 for output resistance} 40 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=fp}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode 130 uA, short L keeps the folding pole high} 40 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=fp}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M3 l=0.25u w=4.03u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, 0.65 mS at 65 uA, L where Vth has fallen} 240 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -330 0 0 {name=l9 lab=fp}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 220 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M4 l=0.13u w=15.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode cascode, 15.6 um for a low Vdsat, since the sink stack has only the node voltage at fast} 40 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=outp}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=0.25u w=5.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode half, 1.3 x input for its lower Vds} 40 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M6 l=0.13u w=15.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross cascode} 240 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -130 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 220 -70 0 0 {name=l23 lab=xp}
C {lab_pin.sym} 220 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M7 l=0.25u w=5.435u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross half, 1.8% above the diode half, which leaves node L slightly lossy} 240 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l25 lab=xp}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M8 l=0.3u w=46.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 520 -270 0 0 {name=l31 lab=fn}
C {lab_pin.sym} 520 -300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M9 l=0.13u w=26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l33 lab=fn}
C {lab_pin.sym} 480 -200 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 520 -170 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 520 -200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=M10 l=0.25u w=4.03u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l37 lab=fn}
C {lab_pin.sym} 680 -300 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 720 -270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M11 l=0.13u w=15.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 480 -100 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 520 -70 0 0 {name=l43 lab=dn}
C {lab_pin.sym} 520 -100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M12 l=0.25u w=5.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 480 0 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 520 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M13 l=0.13u w=15.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 680 -100 0 0 {name=l50 lab=vcn}
C {lab_pin.sym} 720 -70 0 0 {name=l51 lab=xn}
C {lab_pin.sym} 720 -100 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M14 l=0.25u w=5.435u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l53 lab=xn}
C {lab_pin.sym} 680 0 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 720 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l56 lab=vss}
C {ipin.sym} 1000 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} 1000 -280 0 0 {name=p2 lab=inn}
C {ipin.sym} 1000 -260 0 0 {name=p3 lab=vbp}
C {ipin.sym} 1000 -240 0 0 {name=p4 lab=vcp}
C {ipin.sym} 1000 -220 0 0 {name=p5 lab=vcn}
C {iopin.sym} 1000 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 1000 -180 0 0 {name=p7 lab=vss}
C {opin.sym} 1000 -160 0 0 {name=p8 lab=outp}
C {opin.sym} 1000 -140 0 0 {name=p9 lab=outn}
