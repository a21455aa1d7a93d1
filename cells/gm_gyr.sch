v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {five equal units, unit k on with code k or above; each unit is two half-units, so that a common-centroid layout keeps its folding nodes short} -60 -260 0 0 0.3 0.3 {}
C {gm_gyr_half.sym} 0 0 0 0 {name=x1a}
C {lab_pin.sym} -60 -80 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -60 -60 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -60 -20 0 0 {name=l3 lab=vbp1}
C {lab_pin.sym} -60 0 0 0 {name=l4 lab=vcp1}
C {lab_pin.sym} -60 20 0 0 {name=l5 lab=vcn1}
C {lab_pin.sym} -60 60 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -60 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 60 -20 0 1 {name=l8 lab=outp}
C {lab_pin.sym} 60 20 0 1 {name=l9 lab=outn}
C {gm_gyr_half.sym} 300 0 0 0 {name=x2a}
C {lab_pin.sym} 240 -80 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 240 -60 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 240 -20 0 0 {name=l12 lab=vbp2}
C {lab_pin.sym} 240 0 0 0 {name=l13 lab=vcp2}
C {lab_pin.sym} 240 20 0 0 {name=l14 lab=vcn2}
C {lab_pin.sym} 240 60 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 240 80 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 360 -20 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 360 20 0 1 {name=l18 lab=outn}
C {gm_gyr_half.sym} 600 0 0 0 {name=x3a}
C {lab_pin.sym} 540 -80 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 540 -60 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 540 -20 0 0 {name=l21 lab=vbp3}
C {lab_pin.sym} 540 0 0 0 {name=l22 lab=vcp3}
C {lab_pin.sym} 540 20 0 0 {name=l23 lab=vcn3}
C {lab_pin.sym} 540 60 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 540 80 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 660 -20 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 660 20 0 1 {name=l27 lab=outn}
C {gm_gyr_half.sym} 900 0 0 0 {name=x4a}
C {lab_pin.sym} 840 -80 0 0 {name=l28 lab=inp}
C {lab_pin.sym} 840 -60 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 840 -20 0 0 {name=l30 lab=vbp4}
C {lab_pin.sym} 840 0 0 0 {name=l31 lab=vcp4}
C {lab_pin.sym} 840 20 0 0 {name=l32 lab=vcn4}
C {lab_pin.sym} 840 60 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 840 80 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 960 -20 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 960 20 0 1 {name=l36 lab=outn}
C {gm_gyr_half.sym} 1200 0 0 0 {name=x5a}
C {lab_pin.sym} 1140 -80 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 1140 -60 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 1140 -20 0 0 {name=l39 lab=vbp5}
C {lab_pin.sym} 1140 0 0 0 {name=l40 lab=vcp5}
C {lab_pin.sym} 1140 20 0 0 {name=l41 lab=vcn5}
C {lab_pin.sym} 1140 60 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1140 80 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1260 -20 0 1 {name=l44 lab=outp}
C {lab_pin.sym} 1260 20 0 1 {name=l45 lab=outn}
C {gm_gyr_half.sym} 0 300 0 0 {name=x1b}
C {lab_pin.sym} -60 220 0 0 {name=l46 lab=inp}
C {lab_pin.sym} -60 240 0 0 {name=l47 lab=inn}
C {lab_pin.sym} -60 280 0 0 {name=l48 lab=vbp1}
C {lab_pin.sym} -60 300 0 0 {name=l49 lab=vcp1}
C {lab_pin.sym} -60 320 0 0 {name=l50 lab=vcn1}
C {lab_pin.sym} -60 360 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -60 380 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 60 280 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 60 320 0 1 {name=l54 lab=outn}
C {gm_gyr_half.sym} 300 300 0 0 {name=x2b}
C {lab_pin.sym} 240 220 0 0 {name=l55 lab=inp}
C {lab_pin.sym} 240 240 0 0 {name=l56 lab=inn}
C {lab_pin.sym} 240 280 0 0 {name=l57 lab=vbp2}
C {lab_pin.sym} 240 300 0 0 {name=l58 lab=vcp2}
C {lab_pin.sym} 240 320 0 0 {name=l59 lab=vcn2}
C {lab_pin.sym} 240 360 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 240 380 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 360 280 0 1 {name=l62 lab=outp}
C {lab_pin.sym} 360 320 0 1 {name=l63 lab=outn}
C {gm_gyr_half.sym} 600 300 0 0 {name=x3b}
C {lab_pin.sym} 540 220 0 0 {name=l64 lab=inp}
C {lab_pin.sym} 540 240 0 0 {name=l65 lab=inn}
C {lab_pin.sym} 540 280 0 0 {name=l66 lab=vbp3}
C {lab_pin.sym} 540 300 0 0 {name=l67 lab=vcp3}
C {lab_pin.sym} 540 320 0 0 {name=l68 lab=vcn3}
C {lab_pin.sym} 540 360 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 540 380 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 660 280 0 1 {name=l71 lab=outp}
C {lab_pin.sym} 660 320 0 1 {name=l72 lab=outn}
C {gm_gyr_half.sym} 900 300 0 0 {name=x4b}
C {lab_pin.sym} 840 220 0 0 {name=l73 lab=inp}
C {lab_pin.sym} 840 240 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 840 280 0 0 {name=l75 lab=vbp4}
C {lab_pin.sym} 840 300 0 0 {name=l76 lab=vcp4}
C {lab_pin.sym} 840 320 0 0 {name=l77 lab=vcn4}
C {lab_pin.sym} 840 360 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 840 380 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 960 280 0 1 {name=l80 lab=outp}
C {lab_pin.sym} 960 320 0 1 {name=l81 lab=outn}
C {gm_gyr_half.sym} 1200 300 0 0 {name=x5b}
C {lab_pin.sym} 1140 220 0 0 {name=l82 lab=inp}
C {lab_pin.sym} 1140 240 0 0 {name=l83 lab=inn}
C {lab_pin.sym} 1140 280 0 0 {name=l84 lab=vbp5}
C {lab_pin.sym} 1140 300 0 0 {name=l85 lab=vcp5}
C {lab_pin.sym} 1140 320 0 0 {name=l86 lab=vcn5}
C {lab_pin.sym} 1140 360 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1140 380 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1260 280 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1260 320 0 1 {name=l90 lab=outn}
C {iopin.sym} 1500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1500 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} 1500 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} 1500 -240 0 0 {name=p4 lab=inn}
C {opin.sym} 1500 -220 0 0 {name=p5 lab=outp}
C {opin.sym} 1500 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} 1500 -180 0 0 {name=p7 lab=vbp1}
C {ipin.sym} 1500 -160 0 0 {name=p8 lab=vbp2}
C {ipin.sym} 1500 -140 0 0 {name=p9 lab=vbp3}
C {ipin.sym} 1500 -120 0 0 {name=p10 lab=vbp4}
C {ipin.sym} 1500 -100 0 0 {name=p11 lab=vbp5}
C {ipin.sym} 1500 -80 0 0 {name=p12 lab=vcp1}
C {ipin.sym} 1500 -60 0 0 {name=p13 lab=vcp2}
C {ipin.sym} 1500 -40 0 0 {name=p14 lab=vcp3}
C {ipin.sym} 1500 -20 0 0 {name=p15 lab=vcp4}
C {ipin.sym} 1500 0 0 0 {name=p16 lab=vcp5}
C {ipin.sym} 1500 20 0 0 {name=p17 lab=vcn1}
C {ipin.sym} 1500 40 0 0 {name=p18 lab=vcn2}
C {ipin.sym} 1500 60 0 0 {name=p19 lab=vcn3}
C {ipin.sym} 1500 80 0 0 {name=p20 lab=vcn4}
C {ipin.sym} 1500 100 0 0 {name=p21 lab=vcn5}
