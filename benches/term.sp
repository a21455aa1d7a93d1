* gm_term as the 2 gm output, node 3 into the next stage's load, codes 1 and 5
.include benches/blocks.spice

* device under test, the two output cells xo1 and xo2 of the filter
xo1 vdd 0 n3p n3n outp outn vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5 vbn gm_term
xo2 vdd 0 n3p n3n outp outn vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5 vbn gm_term

* node 3: its termination, which sets the common mode, C3 on rcomp and the wire load
xt3 vdd 0 n3p n3n n3p n3n vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5 vbn gm_term
xc3p n3p b3p cap_cmim w=53.8u l=53.8u
xc3n n3n b3n cap_cmim w=53.8u l=53.8u
xw3p n3p 0 cparasitic c=30f
xw3n n3n 0 cparasitic c=30f
iinp 0 n3p dc 0 ac 0.5
iinn 0 n3n dc 0 ac -0.5

* node L exists only for the bias clamps, which are off while pd is low
vtielp nlp mid 0
vtieln nln mid 0

* next stage, 1 kOhm and 100 fF on each side as in the filter's fixture, and the wire load
vsensep outp loadp 0
vsensen outn loadn 0
xlrp loadp mid 0 rppd w=2u l=7.6u
xlrn loadn mid 0 rppd w=2u l=7.6u
xlcp outp 0 cap_cmim w=8.2u l=8.2u
xlcn outn 0 cap_cmim w=8.2u l=8.2u
xwop outp 0 cparasitic c=30f
xwon outn 0 cparasitic c=30f

* differential short of the outputs, open for the current into the load
rshort outp outn 1e12

.control
set num_threads=1
let supply = level
set supply = "$&supply"

* common modes, code 1
op
let n3_cm_mv = 1000*(v(n3p) + v(n3n))/2
let out_cm_mv = 1000*(v(outp) + v(outn))/2
print n3_cm_mv out_cm_mv

* current into the load and short-circuit current, code 1
* ngspice returns one point for lin 2, so lin 3 is run (1, 125.5 and 250 MHz).
ac lin 3 1meg 250meg
let yload1 = (i(vsensep) - i(vsensen))/2/(v(n3p) - v(n3n))
alter rshort = 1e-3
ac lin 3 1meg 250meg
let yshort1 = (v(outp) - v(outn))/1e-3/(v(n3p) - v(n3n))

* the same at code 5
alter vcode2 dc = $supply
ac lin 3 1meg 250meg
let yshort5 = (v(outp) - v(outn))/1e-3/(v(n3p) - v(n3n))
alter rshort = 1e12
ac lin 3 1meg 250meg
let yload5 = (i(vsensep) - i(vsensen))/2/(v(n3p) - v(n3n))

* figures
* The excess phase is the lag at 250 MHz against the 1 MHz value of the short-circuit
* transconductance. The load loss is the share of the current that the cells' own output
* conductance keeps from the 1 kOhm load at 1 MHz.
let yload1 = ac1.yload1
let yshort1 = ac2.yshort1
let yshort5 = ac3.yshort5
let gm1_ms = 1000*mag(yshort1[0])
let gm_ratio5 = mag(yshort5[0])/mag(yshort1[0])
let phase_c1_deg = -180/pi*ph(yshort1[2]/yshort1[0])
let phase_c5_deg = -180/pi*ph(yshort5[2]/yshort5[0])
let load_loss_c1_db = db(mag(yload1[0])/mag(yshort1[0]))
let load_loss_c5_db = db(mag(yload5[0])/mag(yshort5[0]))
print gm1_ms gm_ratio5 phase_c1_deg phase_c5_deg load_loss_c1_db load_loss_c5_db
.endc
.end
