* lempf ac response, code 1
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
.param code=1
.include benches/code.spice
.include benches/ac.spice
.end
