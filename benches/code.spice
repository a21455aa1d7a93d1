* code sources from the parameter code, each through a kit inverter, so a source at 0 V sets its bit
vcode0 code0_b 0 {vdd*(1-(code-2*floor(code/2)))}
vcode1 code1_b 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vcode2 code2_b 0 {vdd*(1-floor(code/4))}

* the operating point of the kit cells at the slow corner needs these hints
.nodeset v(code0)={vdd*(code-2*floor(code/2))} v(code1)={vdd*(floor(code/2)-2*floor(code/4))} v(code2)={vdd*floor(code/4)}
