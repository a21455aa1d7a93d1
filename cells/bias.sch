v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -150 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -125 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -100 0 0 {name=p3 lab=iref}
C {ipin.sym} -500 -75 0 0 {name=p4 lab=pd}
C {ipin.sym} -500 -50 0 0 {name=p5 lab=en1}
C {ipin.sym} -500 -25 0 0 {name=p6 lab=en2}
C {ipin.sym} -500 0 0 0 {name=p7 lab=en3}
C {ipin.sym} -500 25 0 0 {name=p8 lab=en4}
C {ipin.sym} -500 50 0 0 {name=p9 lab=en5}
C {ipin.sym} -500 75 0 0 {name=p10 lab=en1_b}
C {ipin.sym} -500 100 0 0 {name=p11 lab=en2_b}
C {ipin.sym} -500 125 0 0 {name=p12 lab=en3_b}
C {ipin.sym} -500 150 0 0 {name=p13 lab=en4_b}
C {ipin.sym} -500 175 0 0 {name=p14 lab=en5_b}
C {opin.sym} -500 200 0 0 {name=p15 lab=vbp1}
C {opin.sym} -500 225 0 0 {name=p16 lab=vbp2}
C {opin.sym} -500 250 0 0 {name=p17 lab=vbp3}
C {opin.sym} -500 275 0 0 {name=p18 lab=vbp4}
C {opin.sym} -500 300 0 0 {name=p19 lab=vbp5}
C {opin.sym} -500 325 0 0 {name=p20 lab=vcp1}
C {opin.sym} -500 350 0 0 {name=p21 lab=vcp2}
C {opin.sym} -500 375 0 0 {name=p22 lab=vcp3}
C {opin.sym} -500 400 0 0 {name=p23 lab=vcp4}
C {opin.sym} -500 425 0 0 {name=p24 lab=vcp5}
C {opin.sym} -500 450 0 0 {name=p25 lab=vcn1}
C {opin.sym} -500 475 0 0 {name=p26 lab=vcn2}
C {opin.sym} -500 500 0 0 {name=p27 lab=vcn3}
C {opin.sym} -500 525 0 0 {name=p28 lab=vcn4}
C {opin.sym} -500 550 0 0 {name=p29 lab=vcn5}
C {opin.sym} -700 450 0 0 {name=p38 lab=vcg1}
C {opin.sym} -700 475 0 0 {name=p39 lab=vcg2}
C {opin.sym} -700 500 0 0 {name=p40 lab=vcg3}
C {opin.sym} -700 525 0 0 {name=p41 lab=vcg4}
C {opin.sym} -700 550 0 0 {name=p42 lab=vcg5}
C {opin.sym} -500 575 0 0 {name=p30 lab=vbn}
C {opin.sym} -500 600 0 0 {name=p31 lab=irc}
C {iopin.sym} -500 675 0 0 {name=p34 lab=nlp}
C {iopin.sym} -500 700 0 0 {name=p35 lab=nln}
C {iopin.sym} -500 725 0 0 {name=p36 lab=n3p}
C {iopin.sym} -500 750 0 0 {name=p37 lab=n3n}
T {bias generators} -60 -200 0 0 0.3 0.3 {}
T {unit lines} -60 250 0 0 0.3 0.3 {}
T {code change, one for each line} -60 600 0 0 0.3 0.3 {}
C {bias_reference.sym} 0 0 0 0 {name=xr}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=pd}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 80 -40 0 1 {name=l5 lab=pd_b}
C {lab_pin.sym} 80 -20 0 1 {name=l6 lab=ncasc}
C {lab_pin.sym} 80 0 0 1 {name=l7 lab=ngate}
C {lab_pin.sym} 80 20 0 1 {name=l8 lab=nsrc}
C {lab_pin.sym} 80 40 0 1 {name=l9 lab=pgate}
C {bias_vcp_vbp.sym} 500 0 0 0 {name=xp}
C {lab_pin.sym} 420 -50 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=ncasc}
C {lab_pin.sym} 420 -10 0 0 {name=l12 lab=nsrc}
C {lab_pin.sym} 420 10 0 0 {name=l13 lab=pd_b}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 420 50 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 580 -50 0 1 {name=l16 lab=vcp}
C {lab_pin.sym} 580 -30 0 1 {name=l17 lab=vbp}
C {bias_vcn_vbn_irc.sym} 1000 0 0 0 {name=xn}
C {lab_pin.sym} 920 -50 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 920 -30 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 920 -10 0 0 {name=l20 lab=vcp}
C {lab_pin.sym} 920 10 0 0 {name=l21 lab=pd}
C {lab_pin.sym} 920 30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 920 50 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1080 -50 0 1 {name=l24 lab=vcn}
C {lab_pin.sym} 1080 -30 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 1080 -10 0 1 {name=l26 lab=irc}
C {bias_fast_charge.sym} 1500 0 0 0 {name=xf}
C {lab_pin.sym} 1420 -80 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 1420 -60 0 0 {name=l28 lab=vcp}
C {lab_pin.sym} 1420 -40 0 0 {name=l29 lab=vcn}
C {lab_pin.sym} 1420 -20 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 1420 0 0 0 {name=l31 lab=pgate}
C {lab_pin.sym} 1420 20 0 0 {name=l32 lab=fast}
C {lab_pin.sym} 1420 40 0 0 {name=l33 lab=fast_b}
C {lab_pin.sym} 1420 60 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1420 80 0 0 {name=l35 lab=vss}
C {bias_clamps.sym} 2000 0 0 0 {name=xk}
C {lab_pin.sym} 1920 -50 0 0 {name=l36 lab=pd}
C {lab_pin.sym} 1920 -30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2080 -10 0 1 {name=l40 lab=nlp}
C {lab_pin.sym} 2080 10 0 1 {name=l41 lab=nln}
C {lab_pin.sym} 2080 30 0 1 {name=l42 lab=n3p}
C {lab_pin.sym} 2080 50 0 1 {name=l43 lab=n3n}
C {bias_line.sym} 0 400 0 0 {name=xl1}
C {lab_pin.sym} -80 340 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} -80 360 0 0 {name=l45 lab=vcp}
C {lab_pin.sym} -80 380 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} -80 400 0 0 {name=l47 lab=en1}
C {lab_pin.sym} -80 420 0 0 {name=l48 lab=en1_b}
C {lab_pin.sym} -80 440 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -80 460 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 80 340 0 1 {name=l51 lab=vbp1}
C {lab_pin.sym} 80 360 0 1 {name=l52 lab=vcp1}
C {lab_pin.sym} 80 380 0 1 {name=l53 lab=vcn1}
C {bias_line.sym} 500 400 0 0 {name=xl2}
C {lab_pin.sym} 420 340 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 420 360 0 0 {name=l55 lab=vcp}
C {lab_pin.sym} 420 380 0 0 {name=l56 lab=vcn}
C {lab_pin.sym} 420 400 0 0 {name=l57 lab=en2}
C {lab_pin.sym} 420 420 0 0 {name=l58 lab=en2_b}
C {lab_pin.sym} 420 440 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 460 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 580 340 0 1 {name=l61 lab=vbp2}
C {lab_pin.sym} 580 360 0 1 {name=l62 lab=vcp2}
C {lab_pin.sym} 580 380 0 1 {name=l63 lab=vcn2}
C {bias_line.sym} 1000 400 0 0 {name=xl3}
C {lab_pin.sym} 920 340 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 920 360 0 0 {name=l65 lab=vcp}
C {lab_pin.sym} 920 380 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 920 400 0 0 {name=l67 lab=en3}
C {lab_pin.sym} 920 420 0 0 {name=l68 lab=en3_b}
C {lab_pin.sym} 920 440 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 920 460 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1080 340 0 1 {name=l71 lab=vbp3}
C {lab_pin.sym} 1080 360 0 1 {name=l72 lab=vcp3}
C {lab_pin.sym} 1080 380 0 1 {name=l73 lab=vcn3}
C {bias_line.sym} 1500 400 0 0 {name=xl4}
C {lab_pin.sym} 1420 340 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 1420 360 0 0 {name=l75 lab=vcp}
C {lab_pin.sym} 1420 380 0 0 {name=l76 lab=vcn}
C {lab_pin.sym} 1420 400 0 0 {name=l77 lab=en4}
C {lab_pin.sym} 1420 420 0 0 {name=l78 lab=en4_b}
C {lab_pin.sym} 1420 440 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1420 460 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1580 340 0 1 {name=l81 lab=vbp4}
C {lab_pin.sym} 1580 360 0 1 {name=l82 lab=vcp4}
C {lab_pin.sym} 1580 380 0 1 {name=l83 lab=vcn4}
C {bias_line.sym} 2000 400 0 0 {name=xl5}
C {lab_pin.sym} 1920 340 0 0 {name=l84 lab=vbp}
C {lab_pin.sym} 1920 360 0 0 {name=l85 lab=vcp}
C {lab_pin.sym} 1920 380 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} 1920 400 0 0 {name=l87 lab=en5}
C {lab_pin.sym} 1920 420 0 0 {name=l88 lab=en5_b}
C {lab_pin.sym} 1920 440 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1920 460 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2080 340 0 1 {name=l91 lab=vbp5}
C {lab_pin.sym} 2080 360 0 1 {name=l92 lab=vcp5}
C {lab_pin.sym} 2080 380 0 1 {name=l93 lab=vcn5}
C {bias_code_change.sym} 0 700 0 0 {name=x1}
C {lab_pin.sym} -80 670 0 0 {name=l94 lab=en1}
C {lab_pin.sym} -80 690 0 0 {name=l95 lab=en1_b}
C {lab_pin.sym} -80 710 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} -80 730 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 80 670 0 1 {name=l98 lab=timer}
C {bias_code_change.sym} 500 700 0 0 {name=x2}
C {lab_pin.sym} 420 670 0 0 {name=l99 lab=en2}
C {lab_pin.sym} 420 690 0 0 {name=l100 lab=en2_b}
C {lab_pin.sym} 420 710 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 420 730 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 580 670 0 1 {name=l103 lab=timer}
C {bias_code_change.sym} 1000 700 0 0 {name=x3}
C {lab_pin.sym} 920 670 0 0 {name=l104 lab=en3}
C {lab_pin.sym} 920 690 0 0 {name=l105 lab=en3_b}
C {lab_pin.sym} 920 710 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 920 730 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1080 670 0 1 {name=l108 lab=timer}
C {bias_code_change.sym} 1500 700 0 0 {name=x4}
C {lab_pin.sym} 1420 670 0 0 {name=l109 lab=en4}
C {lab_pin.sym} 1420 690 0 0 {name=l110 lab=en4_b}
C {lab_pin.sym} 1420 710 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1420 730 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1580 670 0 1 {name=l113 lab=timer}
C {bias_code_change.sym} 2000 700 0 0 {name=x5}
C {lab_pin.sym} 1920 670 0 0 {name=l114 lab=en5}
C {lab_pin.sym} 1920 690 0 0 {name=l115 lab=en5_b}
C {lab_pin.sym} 1920 710 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1920 730 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2080 670 0 1 {name=l118 lab=timer}
T {pulse timer} 2400 300 0 0 0.3 0.3 {}
T {the timer stays on this sheet, because ngspice show cuts device names at 21 characters} 2400 340 0 0 0.15 0.15 {}
T {and one level further down the two nmos of the nor gate would print the same name} 2400 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 460 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 460 0 1 {name=l119 lab=vdd}
T {long L for low leakage in power-down} 2620 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 680 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {with C1 sets the pulse, about 45 ns at tt} 2610 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2580 550 0 0 {name=R1 w=0.5e-6 l=85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 pF} 2610 670 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2580 680 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 680 0 1 {name=l120 lab=vss}
T {holds the timer in power-down} 2740 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 460 0 0 {name=l121 lab=pd}
C {lab_pin.sym} 2660 680 0 0 {name=l122 lab=pd}
C {lab_pin.sym} 2580 410 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2500 620 0 0 {name=l124 lab=timer}
C {lab_pin.sym} 2580 740 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2700 740 0 1 {name=l126 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2820 620 0 0 {name=xt1 VDD=vdd VSS=vss prefix=sg13g2_}
T {threshold about vdd/2} 2790 570 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2940 620 0 0 {name=xt2 VDD=vdd VSS=vss prefix=sg13g2_}
T {sharpens the slow edge} 2910 570 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3080 640 0 0 {name=xt3 VDD=vdd VSS=vss prefix=sg13g2_}
T {no pulse in power-down} 3050 590 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3240 640 0 0 {name=xt4 VDD=vdd VSS=vss prefix=sg13g2_}
T {buffer} 3210 590 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3360 640 0 0 {name=xt5 VDD=vdd VSS=vss prefix=sg13g2_}
T {drives the n switches} 3330 590 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3500 640 0 0 {name=xt6 VDD=vdd VSS=vss prefix=sg13g2_}
T {drives the p switches} 3470 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 660 0 0 {name=l127 lab=pd}
C {lab_pin.sym} 3420 700 0 1 {name=l128 lab=fast}
C {lab_pin.sym} 3540 640 0 1 {name=l129 lab=fast_b}
C {lab_wire.sym} 2580 490 0 0 {name=l130 lab=timer_top}
C {lab_wire.sym} 2900 620 0 0 {name=l131 lab=timer_b}
C {lab_wire.sym} 3020 620 0 0 {name=l132 lab=timer_hi}
C {lab_wire.sym} 3200 640 0 0 {name=l133 lab=fast_n}
C {lab_wire.sym} 3320 640 0 0 {name=l134 lab=fast_bb}
N 2580 430 2580 410 {}
N 2580 490 2580 520 {}
N 2580 580 2580 620 {}
N 2580 620 2580 650 {}
N 2500 620 2580 620 {}
N 2580 620 2700 620 {}
N 2700 620 2700 650 {}
N 2580 710 2580 740 {}
N 2700 710 2700 740 {}
N 2700 620 2780 620 {}
N 2860 620 2900 620 {}
N 2980 620 3020 620 {}
N 3140 640 3200 640 {}
N 3280 640 3320 640 {}
N 3400 640 3420 640 {}
N 3420 640 3460 640 {}
N 3420 640 3420 700 {}
C {lab_pin.sym} -80 480 0 0 {name=l135 lab=vcg}
C {lab_pin.sym} 80 480 0 1 {name=l136 lab=vcg1}
C {lab_pin.sym} 420 480 0 0 {name=l137 lab=vcg}
C {lab_pin.sym} 580 480 0 1 {name=l138 lab=vcg2}
C {lab_pin.sym} 920 480 0 0 {name=l139 lab=vcg}
C {lab_pin.sym} 1080 480 0 1 {name=l140 lab=vcg3}
C {lab_pin.sym} 1420 480 0 0 {name=l141 lab=vcg}
C {lab_pin.sym} 1580 480 0 1 {name=l142 lab=vcg4}
C {lab_pin.sym} 1920 480 0 0 {name=l143 lab=vcg}
C {lab_pin.sym} 2080 480 0 1 {name=l144 lab=vcg5}
C {bias_vcn_gyrator.sym} 2500 0 0 0 {name=xg}
C {lab_pin.sym} 2420 -40 0 0 {name=l145 lab=pgate}
C {lab_pin.sym} 2420 -20 0 0 {name=l146 lab=pd}
C {lab_pin.sym} 2420 0 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2420 20 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 2580 -40 0 1 {name=l149 lab=vcg}
