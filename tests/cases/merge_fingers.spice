* three fingers of one input device, one lone diode half, and two capacitors
.subckt pair vdd vss inp outp
X0 fp inp vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=4u w=2u l=0.25u pre_layout=0
X1 vss inp fp vss sg13_lv_nmos ad=0.7p pd=3.5u as=0.5p ps=3u w=2u l=0.25u pre_layout=0
X2 fp inp vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=4u w=2u l=0.25u pre_layout=0
X3 outp vcn fp vss sg13_lv_nmos ad=0.4p pd=2.6u as=0.4p ps=2.6u w=1.5u l=0.13u pre_layout=0
C0 fp vss 1.5e-15
C1 outp inp 2e-16
.ends pair
