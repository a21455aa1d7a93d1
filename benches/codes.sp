* lempf ac response at codes 1 to 5
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
.csparam level={vdd}
vdd vdd 0 {vdd}
.param code=1
.include benches/code.spice
vpd pd_b 0 {vdd}
.nodeset v(pd)=0
iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac -0.5

.control
* code bits through inverters: a source at 0 V sets its bit
let supply = level
set supply = "$&supply"
op
let out_cm = 1000*(v(outp) + v(outn))/2
ac dec 50 1meg 10g
let gain1 = db(i(vsensep) - i(vsensen))
alter vcode0 dc = $supply
alter vcode1 dc = 0
op
let out_cm = 1000*(v(outp) + v(outn))/2
ac dec 50 1meg 10g
let gain2 = db(i(vsensep) - i(vsensen))
alter vcode0 dc = 0
op
let out_cm = 1000*(v(outp) + v(outn))/2
ac dec 50 1meg 10g
let gain3 = db(i(vsensep) - i(vsensen))
alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter vcode2 dc = 0
op
let out_cm = 1000*(v(outp) + v(outn))/2
ac dec 50 1meg 10g
let gain4 = db(i(vsensep) - i(vsensen))
alter vcode0 dc = 0
op
let out_cm = 1000*(v(outp) + v(outn))/2
ac dec 50 1meg 10g
let gain5 = db(i(vsensep) - i(vsensen))
let gain1 = ac1.gain1
let gain2 = ac2.gain2
let gain3 = ac3.gain3
let gain4 = ac4.gain4
set wr_singlescale
set wr_vecnames
wrdata codes.txt gain1 gain2 gain3 gain4 gain5

* output common mode at each code, from the operating point before its sweep
let out_cm1_mv = op1.out_cm
let out_cm2_mv = op2.out_cm
let out_cm3_mv = op3.out_cm
let out_cm4_mv = op4.out_cm
let out_cm5_mv = op5.out_cm
print out_cm1_mv out_cm2_mv out_cm3_mv out_cm4_mv out_cm5_mv
.endc
.end
