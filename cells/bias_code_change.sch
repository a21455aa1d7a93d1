v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {code change, one line} -100 -200 0 0 0.3 0.3 {}
C {iopin.sym} -160 160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 190 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -110 0 0 {name=p3 lab=en_b}
C {ipin.sym} -80 -60 0 0 {name=p4 lab=en}
C {iopin.sym} 720 -120 0 1 {name=p5 lab=timer}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {with the 0.1 pF below, about 1.5 ns} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.1 pF} 30 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 130 0 0 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delayed complement} 170 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l2 lab=vss}
T {restarts the timer on a rising en} 460 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 50 0 1 {name=l3 lab=vss}
T {empties 1 pF within the ns window} 460 70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l4 lab=vss}
T {and on a falling en} 660 -60 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 50 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 620 50 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 380 -50 0 0 {name=l6 lab=en}
C {lab_pin.sym} 580 -50 0 0 {name=l7 lab=en_b}
C {lab_pin.sym} 420 110 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 620 110 0 0 {name=l9 lab=vss}
C {lab_wire.sym} 0 50 0 0 {name=l10 lab=en_slow}
C {lab_wire.sym} 380 50 0 0 {name=l11 lab=en_late_b}
C {lab_wire.sym} 420 -20 0 0 {name=l12 lab=rise}
C {lab_wire.sym} 620 -20 0 0 {name=l13 lab=fall}
N -80 -60 0 -60 {}
N 0 -60 0 -30 {}
N 0 30 0 50 {}
N 0 50 0 70 {}
N 0 50 100 50 {}
N 100 50 160 50 {}
N 100 50 100 200 {}
N 100 200 540 200 {}
N 540 200 540 50 {}
N 240 50 380 50 {}
N 540 50 580 50 {}
N 420 -20 420 20 {}
N 620 -20 620 20 {}
N 420 80 420 110 {}
N 620 80 620 110 {}
N 420 -80 420 -120 {}
N 420 -120 620 -120 {}
N 620 -80 620 -120 {}
N 620 -120 720 -120 {}
