* gm_gyr in the node 1 to node L position, with the loads of node L, codes 1 and 5
.include build/xschem/bias.spice
.include build/xschem/gm_term.spice
.include build/xschem/rcomp.spice

.include benches/blocks.spice

* device under test, node 1 into node L as xg1l in the filter
xdut vdd 0 n1p n1n nln nlp vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcg1 vcg2 vcg3 vcg4 vcg5 gm_gyr

* the other gyrator cells on node L
xg3l vdd 0 n3p n3n nlp nln vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcg1 vcg2 vcg3 vcg4 vcg5 gm_gyr
xgl1 vdd 0 nlp nln n1p n1n vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcg1 vcg2 vcg3 vcg4 vcg5 gm_gyr
xgl3 vdd 0 nlp nln n3n n3p vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcg1 vcg2 vcg3 vcg4 vcg5 gm_gyr

* terminations, which with the gyrator sinks set every common mode as in the filter
xt1 vdd 0 n1p n1n n1p n1n vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5 vbn gm_term
xt3 vdd 0 n3p n3n n3p n3n vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5 vbn gm_term

* ladder capacitors and wire loads of the top level
xc1p n1p b1p cap_cmim w=53.8u l=53.8u
xc1n n1n b1n cap_cmim w=53.8u l=53.8u
xclp nlp blp cap_cmim w=51.85u l=51.85u
xcln nln bln cap_cmim w=51.85u l=51.85u
xc3p n3p b3p cap_cmim w=53.8u l=53.8u
xc3n n3n b3n cap_cmim w=53.8u l=53.8u
xc2p n1p n3p cap_cmim w=16.75u l=16.75u
xc2n n1n n3n cap_cmim w=16.75u l=16.75u
xw1p n1p 0 cparasitic c=20f
xw1n n1n 0 cparasitic c=20f
xwlp nlp 0 cparasitic c=20f
xwln nln 0 cparasitic c=20f
xw3p n3p 0 cparasitic c=30f
xw3n n3n 0 cparasitic c=30f

* source, 50 kOhm and 100 fF a side
iinp 0 n1p dc 0 ac 0.5
iinn 0 n1n dc 0 ac -0.5
xsrp n1p mid 0 rppd w=0.5u l=96u
xsrn n1n mid 0 rppd w=0.5u l=96u
xscp n1p 0 cap_cmim w=8.2u l=8.2u
xscn n1n 0 cap_cmim w=8.2u l=8.2u

* differential shorts, which leave every common mode where the cells put it
* vnode3 stays in to open the loops through xg3l and xgl3. vshort holds node L
* for the short-circuit current and drives it for the conductance. rshort is
* open for the transconductance and shorts the input for the conductance.
vnode3 n3p n3n 0
vshort nlp nln dc 0 ac 0
rshort n1p n1n 1e12

.control
set num_threads=1
let supply = level
set supply = "$&supply"

* common modes, code 1
op
let n1_cm_mv = 1000*(v(n1p) + v(n1n))/2
let l_cm_mv = 1000*(v(nlp) + v(nln))/2
print n1_cm_mv l_cm_mv

* transconductance, code 1
* The current in vshort over the differential voltage at the input pins. ngspice
* returns one point for lin 2, so lin 3 is run (1, 125.5 and 250 MHz).
ac lin 3 1meg 250meg
let y1 = i(vshort)/(v(n1p) - v(n1n))

* node L conductance, code 1
* The real part of the current drawn from vshort at 100 kHz, with the input shorted.
alter rshort = 1e-3
alter iinp acmag = 0
alter iinn acmag = 0
alter vshort acmag = 1
ac lin 1 100k 100k
let g1 = -real(i(vshort))

* transconductance, code 5
alter rshort = 1e12
alter iinp acmag = 0.5
alter iinn acmag = 0.5
alter iinn acphase = 180
alter vshort acmag = 0
alter vcode2 dc = $supply
ac lin 3 1meg 250meg
let y5 = i(vshort)/(v(n1p) - v(n1n))

* figures
* Excess phase is the lag at 250 MHz against the 1 MHz value, which removes the
* cell's inversion. The conductance is in units of the code 1 transconductance.
let y1 = ac1.y1
let g1 = ac2.g1
let gm1_ms = 1000*mag(y1[0])
let gm_ratio5 = mag(y5[0])/mag(y1[0])
let phase_c1_deg = -180/pi*ph(y1[2]/y1[0])
let phase_c5_deg = -180/pi*ph(y5[2]/y5[0])
let go_l_rel = g1/mag(y1[0])
print gm1_ms gm_ratio5 phase_c1_deg phase_c5_deg go_l_rel
.endc
.end
