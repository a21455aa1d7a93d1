* lempf power at every code, idle
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
.csparam level={vdd}
vdd vdd 0 {vdd}
.param code=5
.include benches/code.spice
vpd pd_b 0 {vdd}
.nodeset v(pd)=0

.control
let supply = level
set supply = "$&supply"

tran 1n 300n
meas tran i_supply avg i(vdd) from=200n to=300n
meas tran i_reference avg i(vsenseref) from=200n to=300n
meas tran v_supply avg v(vdd) from=200n to=300n
* the reference current is charged at the filter supply, as if a mirror on vdd fed it
let p_mw = v_supply*(-i_supply + i_reference)*1000
print p_mw
let p5_mw = p_mw
print p5_mw

* codes 1 to 4, each code bit set by a source at 0 V on its inverter
alter vcode0 dc = 0
alter vcode1 dc = $supply
alter vcode2 dc = $supply
tran 1n 300n
meas tran i_supply avg i(vdd) from=200n to=300n
meas tran i_reference avg i(vsenseref) from=200n to=300n
meas tran v_supply avg v(vdd) from=200n to=300n
let p1_mw = v_supply*(-i_supply + i_reference)*1000
print p1_mw

alter vcode0 dc = $supply
alter vcode1 dc = 0
tran 1n 300n
meas tran i_supply avg i(vdd) from=200n to=300n
meas tran i_reference avg i(vsenseref) from=200n to=300n
meas tran v_supply avg v(vdd) from=200n to=300n
let p2_mw = v_supply*(-i_supply + i_reference)*1000
print p2_mw

alter vcode0 dc = 0
tran 1n 300n
meas tran i_supply avg i(vdd) from=200n to=300n
meas tran i_reference avg i(vsenseref) from=200n to=300n
meas tran v_supply avg v(vdd) from=200n to=300n
let p3_mw = v_supply*(-i_supply + i_reference)*1000
print p3_mw

alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter vcode2 dc = 0
tran 1n 300n
meas tran i_supply avg i(vdd) from=200n to=300n
meas tran i_reference avg i(vsenseref) from=200n to=300n
meas tran v_supply avg v(vdd) from=200n to=300n
let p4_mw = v_supply*(-i_supply + i_reference)*1000
print p4_mw
.endc
.end
