`include "constants.vams"
`include "disciplines.vams"

module lempf_gm(inp, inn, outp, outn, ref);
    inout inp, inn, outp, outn, ref;
    electrical inp, inn, outp, outn, ref;
    electrical lagged;

    (*type="instance"*) parameter real gm = 1e-3 from (0:inf);
    (*type="instance"*) parameter real vl = 1 exclude 0;
    (*type="instance"*) parameter real tau = 0 from [0:inf);
    (*type="instance"*) parameter real go = 0;
    (*type="instance"*) parameter real gcm = 0;
    (*type="instance"*) parameter real gmc = 0;
    (*type="instance"*) parameter real k2 = 0;
    (*type="instance"*) parameter real kc = 0;
    (*type="instance"*) parameter real k2o = 0;
    (*type="instance"*) parameter real cin = 0 from [0:inf);
    (*type="instance"*) parameter real cout = 0 from [0:inf);
    (*type="instance"*) parameter real noise = 0 from [0:inf);
    (*type="instance"*) parameter real fcorner = 0 from [0:inf);

    real vd, vc, shaped, vdm, vcm;

    analog begin
        vd = V(inp, inn);
        vc = (V(inp) + V(inn)) / 2 - V(ref);

        // compressed input, its gain moved by the input common mode, then one pole of time
        // constant tau on a unit-conductance node; a negative vl expands instead
        shaped = vd * (1 - vd * vd / (3 * vl * abs(vl))) * (1 + kc * vc);
        I(lagged) <+ V(lagged) - shaped;
        I(lagged) <+ tau * ddt(V(lagged));

        // differential output current, sinking from outp as the input rises
        I(outp, ref) <+ gm * V(lagged) / 2;
        I(outn, ref) <+ -gm * V(lagged) / 2;

        // common-mode output current of the two halves: input common mode and the even order
        I(outp, ref) <+ gmc * vc + k2 * vd * vd;
        I(outn, ref) <+ gmc * vc + k2 * vd * vd;

        // output conductance, differential and common mode, and the common-mode current that
        // the output loads draw from a differential output voltage
        vdm = V(outp, outn);
        vcm = (V(outp) + V(outn)) / 2 - V(ref);
        I(outp, ref) <+ go * vdm / 2 + gcm * vcm + k2o * vdm * vdm;
        I(outn, ref) <+ -go * vdm / 2 + gcm * vcm + k2o * vdm * vdm;

        // capacitance of each pin to ground
        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));
        I(outp) <+ cout * ddt(V(outp));
        I(outn) <+ cout * ddt(V(outn));

        // output noise, noise being the differential density in A/sqrt(Hz), split over the two sides
        I(outp, ref) <+ white_noise(noise * noise / 2, "white");
        I(outn, ref) <+ white_noise(noise * noise / 2, "white");
        I(outp, ref) <+ flicker_noise(noise * noise / 2 * fcorner, 1, "flicker");
        I(outn, ref) <+ flicker_noise(noise * noise / 2 * fcorner, 1, "flicker");
    end
endmodule
