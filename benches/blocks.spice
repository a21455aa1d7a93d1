* surroundings of one block under test: supplies, pins, reference, control, bias and rcomp
.include build/syn/lempf_ctrl.spice

* supplies
.csparam level={vdd}
vdd vdd 0 {vdd}
vref vddref 0 1.8
vmid mid 0 0.6

* code and pd pins straight from sources, code 1 to start with, so that the code change
* needs no .nodeset on the pins, whose hints would go stale at code 5
vcode0 code0 0 {vdd}
vcode1 code1 0 0
vcode2 code2 0 0
vpd pd 0 0

* reference, 50 uA through the PMOS cascode mirror of the filter's fixture
iref0 rd 0 50u
xr1 rg rg vddref vddref sg13_lv_pmos w=40u l=1u ng=4
xr2 rd rd rg vddref sg13_lv_pmos w=40u l=0.5u ng=4
xr3 rm rg vddref vddref sg13_lv_pmos w=40u l=1u ng=4
xr4 iref rd rm vddref sg13_lv_pmos w=40u l=0.5u ng=4

* control and bias, clamps on the bench's nodes L and 3
xctrl code0 code1 code2 pd en1 en2 en3 en4 en5 en1_b en2_b en3_b en4_b en5_b vdd 0 lempf_ctrl
xbias vdd 0 iref pd en1 en2 en3 en4 en5 en1_b en2_b en3_b en4_b en5_b
+ vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5 vcg1 vcg2 vcg3 vcg4 vcg5 vbn irc
+ nlp nln n3p n3n bias
xrcomp irc b1p b1n blp bln b3p b3n 0 rcomp

* wire loads of the gyrator cascode lines, as in the top level
xwg1 vcg1 0 cparasitic c=20f
xwg2 vcg2 0 cparasitic c=20f
xwg3 vcg3 0 cparasitic c=20f
xwg4 vcg4 0 cparasitic c=20f
xwg5 vcg5 0 cparasitic c=20f
