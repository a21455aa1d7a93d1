* lempf distortion of a 10 MHz tone at 300 mVpp output, code 1
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
.param code=1
.include benches/code.spice
vpd pd_b 0 {vdd}
.nodeset v(pd)=0
iinp 0 inp dc 0 ac 0.5 sin(0 10u 10meg)
iinn 0 inn dc 0 ac -0.5 sin(0 -10u 10meg)

.control
* operating point by source stepping or the power-up transient, as in the ac benches
optran 1 0 1 1n 1u 0

* drive set from the gain at this corner, so the output is 300 mVpp or a little more whatever the load resistor
ac lin 1 10meg 10meg
let zout = abs(v(outp) - v(outn))
let drive = 0.153/zout/2
let drive_n = -drive
alter @iinp[sin] = [ 0 $&drive 10meg ]
alter @iinn[sin] = [ 0 $&drive_n 10meg ]

op
show n : vds vdss ids vgs vsb > headroom_rest.txt
save outp outn
tran 0.25n 700n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vout

* headroom of every MOS device at six phases of one tone period, so each node's peak
* is caught within 15 degrees; a tran cannot be paused in batch mode, so each phase is a run of its own
save outp
foreach phase 0 1 2 3 4 5
  let stop = 150e-9 + $phase*100e-9/6
  tran 0.5n $&stop
  show n : vds vdss ids vgs vsb > headroom_phase{$phase}.txt
end
.endc
.end
