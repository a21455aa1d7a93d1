* lempf start-up on a supply ramp with pd low under a 10 MHz tone, codes 1 and 5
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
.csparam level={vdd}
vdd vdd 0 pwl(0 {vdd} 1u {vdd})
.param code=1
.include benches/code.spice
vpd pd_b 0 {vdd}
.nodeset v(pd)=0
iinp 0 inp sin(0 25u 10meg)
iinn 0 inn sin(0 -25u 10meg)

.control
let supply = level
set supply = "$&supply"
set wr_singlescale
set wr_vecnames
save outp outn

* the pd and code drivers ride on the ramp too, since the kit inverters are fed from vdd
tran 0.5n 600n
let voutp = v(outp)
let voutn = v(outn)
wrdata reference1.txt voutp voutn
alter @vdd[pwl] = [ 0 0 100n $supply ]
tran 0.5n 1u
let voutp = v(outp)
let voutn = v(outn)
wrdata start1.txt voutp voutn

alter vcode2 dc = 0
alter @vdd[pwl] = [ 0 $supply 1u $supply ]
tran 0.5n 600n
let voutp = v(outp)
let voutn = v(outn)
wrdata reference5.txt voutp voutn
alter @vdd[pwl] = [ 0 0 100n $supply ]
tran 0.5n 1u
let voutp = v(outp)
let voutn = v(outn)
wrdata start5.txt voutp voutn
.endc
.end
