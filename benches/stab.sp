* lempf kicks at every node, codes 1 and 5
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
.param code=1
.include benches/code.spice
vpd pd_b 0 {vdd}
.nodeset v(pd)=0

* differential kicks at nodes 1, L and 3, 250 fC each
ik1p 0 inp pulse(0 50u 50n 0.2n 0.2n 5n 1)
ik1n 0 inn pulse(0 -50u 50n 0.2n 0.2n 5n 1)
iklp 0 xdut.nlp pulse(0 50u 150n 0.2n 0.2n 5n 1)
ikln 0 xdut.nln pulse(0 -50u 150n 0.2n 0.2n 5n 1)
ik3p 0 xdut.n3p pulse(0 50u 250n 0.2n 0.2n 5n 1)
ik3n 0 xdut.n3n pulse(0 -50u 250n 0.2n 0.2n 5n 1)

* common-mode kicks at the same nodes
ic1p 0 inp pulse(0 50u 350n 0.2n 0.2n 5n 1)
ic1n 0 inn pulse(0 50u 350n 0.2n 0.2n 5n 1)
iclp 0 xdut.nlp pulse(0 50u 450n 0.2n 0.2n 5n 1)
icln 0 xdut.nln pulse(0 50u 450n 0.2n 0.2n 5n 1)
ic3p 0 xdut.n3p pulse(0 50u 550n 0.2n 0.2n 5n 1)
ic3n 0 xdut.n3n pulse(0 50u 550n 0.2n 0.2n 5n 1)

* common-mode step into node L for the overshoot
islp 0 xdut.nlp pwl(0 0 700n 0 700.2n 20u)
isln 0 xdut.nln pwl(0 0 700n 0 700.2n 20u)

.control
op
save inp inn xdut.nlp xdut.nln xdut.n3p xdut.n3n
tran 0.5n 1u
let v1d = v(inp) - v(inn)
let vld = v(xdut.nlp) - v(xdut.nln)
let v3d = v(xdut.n3p) - v(xdut.n3n)
let vlcm = (v(xdut.nlp) + v(xdut.nln))/2
set wr_singlescale
set wr_vecnames
wrdata stab1.txt v1d vld v3d vlcm

* code 5: the code pins are driven through inverters, so a source at 0 V sets its bit
alter vcode0 dc = 0
alter vcode2 dc = 0
tran 0.5n 1u
let v1d = v(inp) - v(inn)
let vld = v(xdut.nlp) - v(xdut.nln)
let v3d = v(xdut.n3p) - v(xdut.n3n)
let vlcm = (v(xdut.nlp) + v(xdut.nln))/2
wrdata stab5.txt v1d vld v3d vlcm
.endc
.end
