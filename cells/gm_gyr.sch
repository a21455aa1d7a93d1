v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {five equal units, unit k on with code k or above} -60 -200 0 0 0.3 0.3 {}
C {gm_gyr_unit.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 -80 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -60 -60 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -60 -20 0 0 {name=l3 lab=vbp1}
C {lab_pin.sym} -60 0 0 0 {name=l4 lab=vcp1}
C {lab_pin.sym} -60 20 0 0 {name=l5 lab=vcn1}
C {lab_pin.sym} -60 60 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -60 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 60 -20 0 1 {name=l8 lab=outp}
C {lab_pin.sym} 60 20 0 1 {name=l9 lab=outn}
C {gm_gyr_unit.sym} 300 0 0 0 {name=x2}
C {lab_pin.sym} 240 -80 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 240 -60 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 240 -20 0 0 {name=l13 lab=vbp2}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=vcp2}
C {lab_pin.sym} 240 20 0 0 {name=l15 lab=vcn2}
C {lab_pin.sym} 240 60 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 240 80 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 360 -20 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 360 20 0 1 {name=l19 lab=outn}
C {gm_gyr_unit.sym} 600 0 0 0 {name=x3}
C {lab_pin.sym} 540 -80 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 540 -60 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 540 -20 0 0 {name=l23 lab=vbp3}
C {lab_pin.sym} 540 0 0 0 {name=l24 lab=vcp3}
C {lab_pin.sym} 540 20 0 0 {name=l25 lab=vcn3}
C {lab_pin.sym} 540 60 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 540 80 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 660 -20 0 1 {name=l28 lab=outp}
C {lab_pin.sym} 660 20 0 1 {name=l29 lab=outn}
C {gm_gyr_unit.sym} 900 0 0 0 {name=x4}
C {lab_pin.sym} 840 -80 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 840 -60 0 0 {name=l32 lab=inn}
C {lab_pin.sym} 840 -20 0 0 {name=l33 lab=vbp4}
C {lab_pin.sym} 840 0 0 0 {name=l34 lab=vcp4}
C {lab_pin.sym} 840 20 0 0 {name=l35 lab=vcn4}
C {lab_pin.sym} 840 60 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 840 80 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 960 -20 0 1 {name=l38 lab=outp}
C {lab_pin.sym} 960 20 0 1 {name=l39 lab=outn}
C {gm_gyr_unit.sym} 1200 0 0 0 {name=x5}
C {lab_pin.sym} 1140 -80 0 0 {name=l41 lab=inp}
C {lab_pin.sym} 1140 -60 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 1140 -20 0 0 {name=l43 lab=vbp5}
C {lab_pin.sym} 1140 0 0 0 {name=l44 lab=vcp5}
C {lab_pin.sym} 1140 20 0 0 {name=l45 lab=vcn5}
C {lab_pin.sym} 1140 60 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1140 80 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1260 -20 0 1 {name=l48 lab=outp}
C {lab_pin.sym} 1260 20 0 1 {name=l49 lab=outn}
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
