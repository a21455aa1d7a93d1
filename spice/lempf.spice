* lempf filter top level

.subckt lempf inp inn outp outn code0 code1 code2 pd iref vdd vss

* control and bias
xctrl code0 code1 code2 pd en1 en2 en3 en4 en5 en1_b en2_b en3_b en4_b en5_b vdd vss lempf_ctrl
xbias vdd vss iref pd en1 en2 en3 en4 en5 en1_b en2_b en3_b en4_b en5_b
+ vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5 vcg1 vcg2 vcg3 vcg4 vcg5 vbn irc
+ nlp nln n3p n3n bias
xrcomp irc b1p b1n blp bln b3p b3n vss rcomp

* gyrator: node 1 and node 3 into L, L back into 1 and 3
xg1l vdd vss inp inn nln nlp vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcg1 vcg2 vcg3 vcg4 vcg5 gm_gyr
xg3l vdd vss n3p n3n nlp nln vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcg1 vcg2 vcg3 vcg4 vcg5 gm_gyr
xgl1 vdd vss nlp nln inp inn vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcg1 vcg2 vcg3 vcg4 vcg5 gm_gyr
xgl3 vdd vss nlp nln n3n n3p vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcg1 vcg2 vcg3 vcg4 vcg5 gm_gyr

* terminations and the 2 gm output
xt1 vdd vss inp inn inp inn vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5 vbn gm_term
xt3 vdd vss n3p n3n n3p n3n vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5 vbn gm_term
xo1 vdd vss n3p n3n outp outn vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5 vbn gm_term
xo2 vdd vss n3p n3n outp outn vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5 vbn gm_term

* ladder capacitors for 50 MHz at tt with the extracted gm_gyr in place, bottom plates
* of C1, CL and C3 on the compensation resistors
xc1p inp b1p cap_cmim w=53.8u l=53.8u
xc1n inn b1n cap_cmim w=53.8u l=53.8u
xclp nlp blp cap_cmim w=51.85u l=51.85u
xcln nln bln cap_cmim w=51.85u l=51.85u
xc3p n3p b3p cap_cmim w=53.8u l=53.8u
xc3n n3n b3n cap_cmim w=53.8u l=53.8u
xc2p inp n3p cap_cmim w=16.75u l=16.75u
xc2n inn n3n cap_cmim w=16.75u l=16.75u

* estimated wire loads between the blocks, about 150 um of track at 0.13 fF/um a node; the
* gyrator's own wiring comes from its extracted layout, node 3 also reaches the output cells
xw1p inp vss cparasitic c=20f
xw1n inn vss cparasitic c=20f
xwlp nlp vss cparasitic c=20f
xwln nln vss cparasitic c=20f
xw3p n3p vss cparasitic c=30f
xw3n n3n vss cparasitic c=30f
xwop outp vss cparasitic c=30f
xwon outn vss cparasitic c=30f

* gyrator cascode lines, about 150 um from the bias to the four gm_gyr
xwg1 vcg1 vss cparasitic c=20f
xwg2 vcg2 vss cparasitic c=20f
xwg3 vcg3 vss cparasitic c=20f
xwg4 vcg4 vss cparasitic c=20f
xwg5 vcg5 vss cparasitic c=20f

.ends lempf
