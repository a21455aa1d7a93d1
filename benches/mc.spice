* lempf mismatch bench at the code and pass set by the including deck
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
.csparam settle={settle}
.csparam kick={kick}
.csparam maxstep={maxstep}
vdd vdd 0 {vdd}
.include benches/code.spice
iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac -0.5

* power-down until 20 ns in the settling pass, awake from the start in the other
vpd pd_b 0 pwl(0 {vdd*(1-settle)} 20n {vdd*(1-settle)} 20.05n {vdd})
.nodeset v(pd)={vdd*settle}

* differential kick at 5 ns and common-mode kick at 30 ns into every node
ikdp 0 xdut.nlp pulse(0 {50u*kick} 5n 0.2n 0.2n 5n 1)
ikdn 0 xdut.nln pulse(0 {-50u*kick} 5n 0.2n 0.2n 5n 1)
ik1p 0 inp pulse(0 {50u*kick} 5n 0.2n 0.2n 5n 1)
ik1n 0 inn pulse(0 {-50u*kick} 5n 0.2n 0.2n 5n 1)
ik3p 0 xdut.n3p pulse(0 {50u*kick} 5n 0.2n 0.2n 5n 1)
ik3n 0 xdut.n3n pulse(0 {-50u*kick} 5n 0.2n 0.2n 5n 1)
ikcp 0 xdut.nlp pulse(0 {50u*kick} 30n 0.2n 0.2n 5n 1)
ikcn 0 xdut.nln pulse(0 {50u*kick} 30n 0.2n 0.2n 5n 1)

.control
set wr_singlescale
set wr_vecnames

if settle > 0
  * wake from power-down into the code; its end state seeds the other pass
  option method=trap
  let limit = maxstep
  set limit = "$&limit"
  save outp outn
  tran 1n 500n 0 $limit
  wrnodev state.txt
else
  op
  let offset_mv = 1000*(v(outp) - v(outn))
  let out_cm_mv = 500*(v(outp) + v(outn))
  print offset_mv out_cm_mv > op.txt
  ac dec 50 1meg 10g
  let gain_db = db(i(vsensep) - i(vsensen))
  wrdata ac.txt gain_db
  if kick > 0
    save inp inn xdut.nlp xdut.nln xdut.n3p xdut.n3n
    tran 0.2n 100n
    let v1d = v(inp) - v(inn)
    let vld = v(xdut.nlp) - v(xdut.nln)
    let v3d = v(xdut.n3p) - v(xdut.n3n)
    wrdata kick.txt v1d vld v3d
  end
end
.endc
