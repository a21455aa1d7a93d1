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
* drive set from the gain at this corner, so the output is 300 mVpp or a little more whatever the load resistor
ac lin 1 10meg 10meg
let zout = abs(v(outp) - v(outn))
let drive = 0.153/zout/2
let drive_n = -drive
alter @iinp[sin] = [ 0 $&drive 10meg ]
alter @iinn[sin] = [ 0 $&drive_n 10meg ]

* headroom of unit 1 in every cell over the record
foreach dev xg1l xg3l xgl1 xgl3 xt1 xt3 xo1 xo2
  foreach m xm1 xm2
    save @n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vds] @n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vdss]
  end
end
foreach dev xg1l xg3l xgl1 xgl3
  foreach m xm8 xm9
    save @n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vds] @n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vdss]
  end
  foreach m xm4 xm5 xm6 xm7 xm11 xm12 xm13 xm14
    save @n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vds] @n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vdss]
  end
end
foreach dev xt1 xt3 xo1 xo2
  foreach m xm6 xm7
    save @n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vds] @n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vdss]
  end
  foreach m xm4 xm5 xm9 xm10
    save @n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vds] @n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vdss]
  end
end
save outp outn
tran 0.25n 700n

let headroom_mv = 1000
foreach dev xg1l xg3l xgl1 xgl3 xt1 xt3 xo1 xo2
  foreach m xm1 xm2
    let margin = 1000*vecmin(@n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vds] - @n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vdss])
    if margin < headroom_mv
      let headroom_mv = margin
    end
  end
end
foreach dev xg1l xg3l xgl1 xgl3
  foreach m xm8 xm9
    let margin = 1000*vecmin(@n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vds] - @n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vdss])
    if margin < headroom_mv
      let headroom_mv = margin
    end
  end
  foreach m xm4 xm5 xm6 xm7 xm11 xm12 xm13 xm14
    let margin = 1000*vecmin(@n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vds] - @n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vdss])
    if margin < headroom_mv
      let headroom_mv = margin
    end
  end
end
foreach dev xt1 xt3 xo1 xo2
  foreach m xm6 xm7
    let margin = 1000*vecmin(@n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vds] - @n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vdss])
    if margin < headroom_mv
      let headroom_mv = margin
    end
  end
  foreach m xm4 xm5 xm9 xm10
    let margin = 1000*vecmin(@n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vds] - @n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vdss])
    if margin < headroom_mv
      let headroom_mv = margin
    end
  end
end
print headroom_mv

let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vout
.endc
.end
