* two fingers alike in all but the drain net, which must stay two devices
.subckt split vdd vss inp inn
X0 fp inp vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.25u pre_layout=0
X1 fn inp vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.25u pre_layout=0
X2 vdd vbp fp vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=4u l=0.3u pre_layout=0
X3 vdd vbp fp vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=4u l=0.25u pre_layout=0
.ends split
