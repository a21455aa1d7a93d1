* lempf mismatch sample: ac at codes 1 and 5, and one kick per code
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
.param code=1
.include benches/code.spice
vpd pd_b 0 {vdd}
.nodeset v(pd)=0
iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac -0.5

* differential kick at 5 ns and common-mode kick at 30 ns into every node
ikdp 0 xdut.nlp pulse(0 50u 5n 0.2n 0.2n 5n 1)
ikdn 0 xdut.nln pulse(0 -50u 5n 0.2n 0.2n 5n 1)
ik1p 0 inp pulse(0 50u 5n 0.2n 0.2n 5n 1)
ik1n 0 inn pulse(0 -50u 5n 0.2n 0.2n 5n 1)
ik3p 0 xdut.n3p pulse(0 50u 5n 0.2n 0.2n 5n 1)
ik3n 0 xdut.n3n pulse(0 -50u 5n 0.2n 0.2n 5n 1)
ikcp 0 xdut.nlp pulse(0 50u 30n 0.2n 0.2n 5n 1)
ikcn 0 xdut.nln pulse(0 50u 30n 0.2n 0.2n 5n 1)

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1meg 10g
let gain_db = db(i(vsensep) - i(vsensen))
wrdata ac1.txt gain_db
save inp inn xdut.nlp xdut.nln xdut.n3p xdut.n3n
tran 0.1n 100n
let v1d = v(inp) - v(inn)
let vld = v(xdut.nlp) - v(xdut.nln)
let v3d = v(xdut.n3p) - v(xdut.n3n)
wrdata kick1.txt v1d vld v3d

* code 5: a source at 0 V sets its bit, since the code pins are driven through inverters
alter vcode2 dc = 0
save all
ac dec 50 1meg 10g
let gain_db = db(i(vsensep) - i(vsensen))
wrdata ac5.txt gain_db
save inp inn xdut.nlp xdut.nln xdut.n3p xdut.n3n
tran 0.1n 100n
let v1d = v(inp) - v(inn)
let vld = v(xdut.nlp) - v(xdut.nln)
let v3d = v(xdut.n3p) - v(xdut.n3n)
wrdata kick5.txt v1d vld v3d
.endc
