* bias and rcomp alone, the line levels of unit 1 and the compensation resistance, codes 1 and 5
.include benches/blocks.spice

* nodes L and 3 exist only for the bias clamps, which are off while pd is low
vtielp nlp mid 0
vtieln nln mid 0
vtie3p n3p mid 0
vtie3n n3n mid 0

* test current into the bottom plate of C1
itest 0 b1p dc 0 ac 1

.control
set num_threads=1
let supply = level
set supply = "$&supply"

* line levels, supply current and iref pin, code 1
op
let vbp1_mv = 1000*v(vbp1)
let vcp1_mv = 1000*v(vcp1)
let vcn1_mv = 1000*v(vcn1)
let vcg1_mv = 1000*v(vcg1)
let vbn_mv = 1000*v(vbn)
let iref_pin_mv = 1000*v(iref)
let i_bias_c1_ua = -1e6*i(vdd)
print vbp1_mv vcp1_mv vcn1_mv vcg1_mv vbn_mv iref_pin_mv i_bias_c1_ua

* compensation resistance, codes 1 and 5
ac lin 1 1meg 1meg
let r_comp_c1_ohm = mag(v(b1p))
alter vcode2 dc = $supply
op
let i_bias_c5_ua = -1e6*i(vdd)
let vcn5_mv = 1000*v(vcn5)
print i_bias_c5_ua vcn5_mv
ac lin 1 1meg 1meg
let r_comp_c5_ohm = mag(v(b1p))
let r_comp_c1_ohm = ac1.r_comp_c1_ohm
print r_comp_c1_ohm r_comp_c5_ohm
.endc
.end
