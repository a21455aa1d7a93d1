v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference and power-down} -360 -520 0 0 0.3 0.3 {}
C {ipin.sym} 80 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -200 -440 0 0 {name=p2 lab=pd}
C {iopin.sym} 640 -260 0 1 {name=p3 lab=vdd}
C {iopin.sym} -100 210 0 0 {name=p4 lab=vss}
C {opin.sym} 260 -300 0 1 {name=p5 lab=ncasc}
C {opin.sym} 600 -120 0 1 {name=p6 lab=pgate}
C {opin.sym} 240 60 0 1 {name=p7 lab=ngate}
C {opin.sym} 400 90 0 1 {name=p8 lab=nsrc}
C {opin.sym} 20 -440 0 1 {name=p9 lab=pd_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 1 {name=M1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives only switch gates} -110 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 1 {name=l1 lab=vss}
T {iref switch, carries it at fast} -300 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 30 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -300 0 0 {name=l2 lab=nwell}
T {iref switch, wide for the low Vsg at slow} 220 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=pd_b}
C {lab_pin.sym} 180 -300 0 1 {name=l4 lab=sgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 30 0 1 {name=M4 l=1u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode gates 0.15 V above the mirror gate} 50 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M6 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
T {reference, two 25 uA units, long L, a plain diode because a cascode on it has no headroom at fast;} -360 20 0 0 0.15 0.15 {}
T {7.5 um, not 8, to make up for its Vds of a whole Vgs against the mirrors} -360 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 30 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
T {footer, 3 mV drop, min L leaks least} -360 140 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 150 0 0 {name=l8 lab=pd_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M8 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l9 lab=vss}
T {mirror off, behind the footer} 120 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 30 0 0 {name=l10 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -180 0 1 {name=M9 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l11 lab=vdd}
T {pmos mirror diode, low Vdsat} 330 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l12 lab=vdd}
T {pmos mirror off} 560 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 20 -180 0 0 {name=R1 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -60 0 1 {name=l13 lab=vss}
T {unit cascode} 360 -90 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -80 -440 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=vss}
T {one unit for the pmos mirror} 360 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 -180 0 0 {name=l15 lab=pd_b}
C {lab_wire.sym} 320 -30 0 0 {name=l17 lab=seed_mid}
T {iref switch gate and n-well at the higher of vdd and the pin, so the bench mirror cannot open the switch in power-down} 760 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l31 lab=iref}
C {lab_pin.sym} 820 -370 0 1 {name=l32 lab=nwell}
C {lab_pin.sym} 820 -400 0 1 {name=l33 lab=nwell}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l34 lab=iref}
C {lab_pin.sym} 940 -400 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 980 -370 0 1 {name=l36 lab=nwell}
C {lab_pin.sym} 980 -400 0 1 {name=l37 lab=nwell}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l38 lab=nwell}
C {lab_pin.sym} 780 -250 0 0 {name=l39 lab=pd_b}
C {lab_pin.sym} 820 -220 0 1 {name=l40 lab=sgate}
C {lab_pin.sym} 820 -250 0 1 {name=l41 lab=nwell}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -250 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -280 0 1 {name=l42 lab=sgate}
C {lab_pin.sym} 940 -250 0 0 {name=l43 lab=pd_b}
C {lab_pin.sym} 980 -220 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 980 -250 0 1 {name=l45 lab=vss}
N -200 -440 -120 -440 {}
N -40 -440 20 -440 {}
N 20 -330 20 -350 {}
N 20 -350 80 -350 {}
N 80 -350 140 -350 {}
N 140 -350 140 -330 {}
N 80 -350 80 -400 {}
N 20 -270 20 -250 {}
N 20 -250 140 -250 {}
N 140 -250 140 -270 {}
N 20 -250 20 -230 {}
N 20 -230 20 -210 {}
N 20 -150 20 -120 {}
N 20 -120 20 -90 {}
N 20 -90 20 0 {}
N 20 60 20 90 {}
N 20 90 20 120 {}
N 20 -230 260 -230 {}
N 260 -230 260 -300 {}
N 20 -120 80 -120 {}
N 80 -120 80 30 {}
N 80 30 60 30 {}
N 80 -120 180 -120 {}
N 180 -120 180 0 {}
N 180 -120 240 -120 {}
N 240 -120 240 30 {}
N 240 30 280 30 {}
N 240 30 240 60 {}
N 260 -230 260 -60 {}
N 260 -60 280 -60 {}
N 360 -180 400 -180 {}
N 400 -180 400 -120 {}
N 320 -150 320 -120 {}
N 320 -120 320 -90 {}
N 320 -120 400 -120 {}
N 400 -120 520 -120 {}
N 520 -150 520 -120 {}
N 520 -120 600 -120 {}
N 320 -30 320 0 {}
N 320 -210 320 -260 {}
N 520 -210 520 -260 {}
N 320 -260 520 -260 {}
N 520 -260 640 -260 {}
N 180 60 180 90 {}
N 320 60 320 90 {}
N 20 90 180 90 {}
N 180 90 320 90 {}
N 320 90 400 90 {}
N 20 180 20 210 {}
N 20 210 -100 210 {}
