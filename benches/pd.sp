* lempf supply current in power-down
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
.param code=5
.include benches/code.spice
vpd pd_b 0 0
.nodeset v(pd)={vdd}

* 0 V sources in series with the input pins, whose current no row reads
.probe i(xdut,1) i(xdut,2)

.control
tran 1n 400n
meas tran i_supply avg i(vdd) from=300n to=400n
meas tran i_reference avg i(vsenseref) from=300n to=400n
let i_pd_ua = (-i_supply + i_reference)*1e6
print i_pd_ua

* input pins in power-down, current into the filter
meas tran i_inp avg i(xdut:inp) from=300n to=400n
meas tran i_inn avg i(xdut:inn) from=300n to=400n
meas tran v_inp avg v(inp) from=300n to=400n
meas tran v_inn avg v(inn) from=300n to=400n
let i_inp_ua = i_inp*1e6
let i_inn_ua = i_inn*1e6
let v_inp_mv = v_inp*1e3
let v_inn_mv = v_inn*1e3
print i_inp_ua i_inn_ua v_inp_mv v_inn_mv
.endc
.end
