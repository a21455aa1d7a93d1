* lempf ac response, code 5
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
.param code=5
.include benches/code.spice
.include benches/ac.spice
.end
