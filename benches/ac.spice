* ac response at the code set by the including deck
vpd pd_b 0 {vdd}
.nodeset v(pd)=0
iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac -0.5

.control
op
let out_cm_mv = 1000*(v(outp) + v(outn))/2
print out_cm_mv

* headroom of unit 1 in every cell, both sides
let headroom_mv = 1000
foreach dev xg1l xg3l xgl1 xgl3
  foreach m xm1 xm2 xm8 xm9
    let margin = 1000*(@n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vds] - @n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vdss])
    if margin < headroom_mv
      let headroom_mv = margin
    end
  end
  foreach m xm3 xm4 xm5 xm6 xm7 xm10 xm11 xm12 xm13 xm14
    let margin = 1000*(@n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vds] - @n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vdss])
    if margin < headroom_mv
      let headroom_mv = margin
    end
  end
end
foreach dev xt1 xt3 xo1 xo2
  foreach m xm1 xm2 xm6 xm7
    let margin = 1000*(@n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vds] - @n.xdut.{$dev}.x1.{$m}.nsg13_lv_pmos[vdss])
    if margin < headroom_mv
      let headroom_mv = margin
    end
  end
  foreach m xm3 xm4 xm5 xm8 xm9 xm10
    let margin = 1000*(@n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vds] - @n.xdut.{$dev}.x1.{$m}.nsg13_lv_nmos[vdss])
    if margin < headroom_mv
      let headroom_mv = margin
    end
  end
end
print headroom_mv

ac dec 50 1meg 10g
let gain_db = db(i(vsensep) - i(vsensen))
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain_db
.endc
