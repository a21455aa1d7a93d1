* lempf bench fixture: source, load, reference, drivers and the filter

* bench supplies, the filter supply and the code and pd sources are the deck's own
vref vddref 0 1.8
vmid mid 0 0.6

* driver of the code and pd pins, kit inverters with 50 ps edges
xcode0 code0 code0_b vdd 0 sg13g2_inv_1
xcode1 code1 code1_b vdd 0 sg13g2_inv_1
xcode2 code2 code2_b vdd 0 sg13g2_inv_1
xpd pd pd_b vdd 0 sg13g2_inv_1

* reference: 50 uA through a PMOS cascode mirror on its own supply, wide so that the output
* cascode stays saturated with the iref pin near 0.65 V
iref0 rd 0 50u
xr1 rg rg vddref vddref sg13_lv_pmos w=40u l=1u ng=4
xr2 rd rd rg vddref sg13_lv_pmos w=40u l=0.5u ng=4
xr3 rm rg vddref vddref sg13_lv_pmos w=40u l=1u ng=4
xr4 irefs rd rm vddref sg13_lv_pmos w=40u l=0.5u ng=4
vsenseref irefs iref 0

* source impedance, 50 kOhm and 100 fF on each side
xsrp inp mid 0 rppd w=0.5u l=96u
xsrn inn mid 0 rppd w=0.5u l=96u
xscp inp 0 cap_cmim w=8.2u l=8.2u
xscn inn 0 cap_cmim w=8.2u l=8.2u

* next stage, 1 kOhm and 100 fF on each side, current read through 0 V sources
vsensep outp loadp 0
vsensen outn loadn 0
xlrp loadp mid 0 rppd w=2u l=7.6u
xlrn loadn mid 0 rppd w=2u l=7.6u
xlcp outp 0 cap_cmim w=8.2u l=8.2u
xlcn outn 0 cap_cmim w=8.2u l=8.2u

xdut inp inn outp outn code0 code1 code2 pd iref vdd 0 lempf
