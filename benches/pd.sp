* lempf supply current in power-down
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
.param code=5
.include benches/code.spice
vpd pd_b 0 0
.nodeset v(pd)={vdd}

.control
tran 1n 400n
meas tran i_supply avg i(vdd) from=300n to=400n
meas tran i_reference avg i(vsenseref) from=300n to=400n
let i_pd_ua = (-i_supply + i_reference)*1e6
print i_pd_ua
.endc
.end
