* the second device has lost its model and parameters
.subckt garbled vdd vss inp
X0 fp inp vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.25u pre_layout=0
X1 fp inp vss
C0 fp vss 1e-15
.ends garbled
