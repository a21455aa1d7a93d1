`include "constants.vams"
`include "disciplines.vams"

module lempf_cap(p, n);
    inout p, n;
    electrical p, n;

    (*type="instance"*) parameter real c = 1e-12 from [0:inf);

    analog I(p, n) <+ c * ddt(V(p, n));
endmodule
