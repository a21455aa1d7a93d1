* lempf output noise, code 1
.include spice/lempf.spice
.include build/syn/lempf_ctrl.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
.param code=1
.include benches/code.spice
vpd pd_b 0 {vdd}
.nodeset v(pd)=0
iinp 0 inp dc 0 ac 1

.control
* operating point by source stepping or the power-up transient, as in the ac benches
optran 1 0 1 1n 1u 0

noise v(outp,outn) iinp dec 40 1meg 1g 1
setplot noise1
let onoise = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise

* every device's spectrum; the names hold spaces, which only a raw file keeps
set filetype=binary
write noise_devices.raw
.endc
.end
