v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fast charge} -160 -320 0 0 0.3 0.3 {}
C {iopin.sym} -160 -10 0 0 {name=p1 lab=vbp}
C {iopin.sym} 240 -10 0 0 {name=p2 lab=vcp}
C {iopin.sym} 640 -10 0 0 {name=p3 lab=vcn}
C {ipin.sym} 700 -180 0 0 {name=p4 lab=pgate}
C {ipin.sym} -160 -300 0 0 {name=p5 lab=ngate}
C {ipin.sym} -160 -270 0 0 {name=p6 lab=pd}
C {iopin.sym} -60 -240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -60 210 0 0 {name=p8 lab=vss}
C {iopin.sym} -60 560 0 0 {name=p9 lab=timer}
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
T {pulse timer} -160 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 400 0 1 {name=l23 lab=vdd}
T {long L for low leakage in power-down} 60 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 620 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {with C1 sets the pulse, about 45 ns at tt} 50 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 20 490 0 0 {name=R1 w=0.5e-6 l=85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 pF} 50 610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 20 620 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 620 0 1 {name=l24 lab=vss}
T {holds the timer in power-down} 180 650 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=pd}
C {lab_pin.sym} 100 620 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 680 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 140 680 0 1 {name=l29 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 560 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
T {threshold about vdd/2} 230 510 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 380 560 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
T {sharpens the slow edge} 350 510 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 520 580 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
T {no pulse in power-down} 490 530 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 680 580 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
T {buffer} 650 530 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 580 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
T {drives the n switches} 770 530 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 940 580 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
T {drives the p switches} 910 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 600 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 860 640 0 1 {name=l31 lab=fast}
C {lab_pin.sym} 980 580 0 1 {name=l32 lab=fast_b}
C {lab_wire.sym} 20 -110 0 0 {name=l33 lab=vbp_boost}
C {lab_wire.sym} 20 90 0 0 {name=l34 lab=vbp_sink}
C {lab_wire.sym} 420 -150 0 0 {name=l35 lab=vcp_boost}
C {lab_wire.sym} 420 90 0 0 {name=l36 lab=vcp_sink}
C {lab_wire.sym} 820 -150 0 0 {name=l37 lab=vcn_feed}
C {lab_wire.sym} 820 90 0 0 {name=l38 lab=vcn_boost}
C {lab_wire.sym} 20 430 0 0 {name=l39 lab=timer_top}
C {lab_wire.sym} 340 560 0 0 {name=l40 lab=timer_b}
C {lab_wire.sym} 460 560 0 0 {name=l41 lab=timer_hi}
C {lab_wire.sym} 640 580 0 0 {name=l42 lab=fast_n}
C {lab_wire.sym} 760 580 0 0 {name=l43 lab=fast_bb}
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
N 20 370 20 350 {}
N 20 430 20 460 {}
N 20 520 20 560 {}
N 20 560 20 590 {}
N -60 560 20 560 {}
N 20 560 140 560 {}
N 140 560 140 590 {}
N 20 650 20 680 {}
N 140 650 140 680 {}
N 140 560 220 560 {}
N 300 560 340 560 {}
N 420 560 460 560 {}
N 580 580 640 580 {}
N 720 580 760 580 {}
N 840 580 860 580 {}
N 860 580 900 580 {}
N 860 580 860 640 {}
