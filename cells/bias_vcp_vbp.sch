v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vcp and vbp} -100 -320 0 0 0.3 0.3 {}
C {ipin.sym} -100 120 0 0 {name=p1 lab=ngate}
C {ipin.sym} 260 30 0 0 {name=p2 lab=ncasc}
C {ipin.sym} -100 -280 0 0 {name=p3 lab=pd_b}
C {iopin.sym} -60 -240 0 0 {name=p4 lab=vdd}
C {ipin.sym} -60 190 0 0 {name=p5 lab=nsrc}
C {opin.sym} -100 -90 0 0 {name=p6 lab=vcp}
C {opin.sym} 700 -30 0 1 {name=p7 lab=vbp}
C {iopin.sym} -100 250 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
T {short diode in moderate inversion, so vdd - vcp falls with temperature: 0.79 V at fast, 0.87 V at slow} 60 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M2 l=0.25u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -180 0 1 {name=l2 lab=vdd}
T {vcp off} 200 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -180 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=vss}
T {two units, no cascode for vcp at 0.2 V} 60 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -180 0 0 {name=l4 lab=pd_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M4 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l5 lab=vdd}
T {four Mps fingers, 4.17 uA/um} 460 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 30 0 0 {name=M5 l=0.5u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l6 lab=vdd}
T {Mpc at its unit density, 5 uA/um} 460 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -180 0 1 {name=M6 l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
T {unit cascodes} 460 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -90 0 0 {name=M7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l8 lab=vss}
T {four units, 100 uA} 460 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -180 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l9 lab=vdd}
T {vbp off} 640 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -180 0 0 {name=l10 lab=pd_b}
C {lab_pin.sym} 380 120 0 0 {name=l11 lab=ngate}
C {lab_wire.sym} 420 -150 0 0 {name=l12 lab=vbp_fold}
C {lab_wire.sym} 420 60 0 0 {name=l13 lab=vbp_mid}
N -20 -180 -20 -130 {}
N -20 -130 20 -130 {}
N 20 -150 20 -130 {}
N 20 -130 180 -130 {}
N 180 -130 180 -150 {}
N 20 -130 20 -90 {}
N 20 -90 20 90 {}
N -100 -90 20 -90 {}
N -100 120 -20 120 {}
N 20 -90 380 -90 {}
N 260 30 380 30 {}
N 420 -150 420 -120 {}
N 420 -60 420 -30 {}
N 420 -30 420 0 {}
N 420 60 420 90 {}
N 460 -180 500 -180 {}
N 500 -180 500 -30 {}
N 420 -30 500 -30 {}
N 500 -30 620 -30 {}
N 620 -150 620 -30 {}
N 620 -30 700 -30 {}
N 20 -210 20 -240 {}
N 180 -210 180 -240 {}
N 420 -210 420 -240 {}
N 620 -210 620 -240 {}
N -60 -240 20 -240 {}
N 20 -240 180 -240 {}
N 180 -240 420 -240 {}
N 420 -240 620 -240 {}
N 20 150 20 190 {}
N 420 150 420 190 {}
N -60 190 20 190 {}
N 20 190 420 190 {}
