* lempf wake-up from power-down under a 10 MHz tone, codes 1 and 5, and code steps from 1 to 5 and from 3 to 4
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
.csparam level={vdd}
vdd vdd 0 {vdd}
vcode0 code0_b 0 pwl(0 0 1u 0)
vcode1 code1_b 0 pwl(0 {vdd} 1u {vdd})
vcode2 code2_b 0 pwl(0 {vdd} 1u {vdd})
vpd pd_b 0 pwl(0 {vdd} 1u {vdd})
.nodeset v(code0)={vdd} v(code1)=0 v(code2)=0 v(pd)=0
iinp 0 inp sin(0 25u 10meg)
iinn 0 inn sin(0 -25u 10meg)

.control
let supply = level
set supply = "$&supply"
set wr_singlescale
set wr_vecnames
save outp outn

* references start awake from the operating point; pd falls at 100 ns in the others
tran 0.5n 600n
let voutp = v(outp)
let voutn = v(outn)
wrdata reference1.txt voutp voutn
alter @vpd[pwl] = [ 0 0 100n 0 100.05n $supply ]
tran 0.5n 1u
let voutp = v(outp)
let voutn = v(outn)
wrdata wake1.txt voutp voutn

alter @vcode2[pwl] = [ 0 0 1u 0 ]
alter @vpd[pwl] = [ 0 $supply 1u $supply ]
tran 0.5n 600n
let voutp = v(outp)
let voutn = v(outn)
wrdata reference5.txt voutp voutn
alter @vpd[pwl] = [ 0 0 100n 0 100.05n $supply ]
tran 0.5n 1u
let voutp = v(outp)
let voutn = v(outn)
wrdata wake5.txt voutp voutn

* code step from 1 to 5 at 100 ns
alter @vpd[pwl] = [ 0 $supply 1u $supply ]
alter @vcode2[pwl] = [ 0 $supply 100n $supply 100.05n 0 ]
tran 0.5n 1u
let voutp = v(outp)
let voutn = v(outn)
wrdata step.txt voutp voutn

* reference at code 4
alter @vcode0[pwl] = [ 0 $supply 1u $supply ]
alter @vcode1[pwl] = [ 0 $supply 1u $supply ]
alter @vcode2[pwl] = [ 0 0 1u 0 ]
tran 0.5n 600n
let voutp = v(outp)
let voutn = v(outn)
wrdata reference4.txt voutp voutn

* code step from 3 to 4 at 100 ns with code2 first and the low bits one allowed pin skew later,
* which passes code 7 on the way
alter @vcode0[pwl] = [ 0 0 100.5n 0 100.55n $supply ]
alter @vcode1[pwl] = [ 0 0 100.5n 0 100.55n $supply ]
alter @vcode2[pwl] = [ 0 $supply 100n $supply 100.05n 0 ]
tran 0.5n 1u
let voutp = v(outp)
let voutn = v(outn)
wrdata step34.txt voutp voutn
.endc
.end
