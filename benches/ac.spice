* ac response at the code set by the including deck
vpd pd_b 0 {vdd}
.nodeset v(pd)=0
iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac -0.5

.control
* Source stepping first, then a 1 us power-up transient at 1 ns steps where it fails, because
* either method alone loses the operating point at some corner cases; gmin stepping never converges.
optran 1 0 1 1n 1u 0
op
let out_cm_mv = 1000*(v(outp) + v(outn))/2
print out_cm_mv

* every MOS device, for the headroom figure
show n : vds vdss ids vgs vsb > headroom_op.txt

ac dec 50 1meg 10g
let gain_db = db(i(vsensep) - i(vsensen))
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain_db
.endc
