* lempf power at code 5, idle
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
.param code=5
.include benches/code.spice
vpd pd_b 0 {vdd}
.nodeset v(pd)=0

.control
tran 1n 300n
meas tran i_supply avg i(vdd) from=200n to=300n
meas tran i_reference avg i(vsenseref) from=200n to=300n
meas tran v_supply avg v(vdd) from=200n to=300n
* the reference current is charged at the filter supply, as if a mirror on vdd fed it
let p_mw = v_supply*(-i_supply + i_reference)*1000
print p_mw
.endc
.end
