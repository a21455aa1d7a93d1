`include "constants.vams"
`include "disciplines.vams"

module lempf_gm(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical lagged;

    (*type="instance"*) parameter real gm = 1e-3 from (0:inf);
    (*type="instance"*) parameter real vl = 1 exclude 0;
    (*type="instance"*) parameter real tau = 0 from [0:inf);
    (*type="instance"*) parameter real go = 0;
    (*type="instance"*) parameter real gcm = 0;
    (*type="instance"*) parameter real cin = 0 from [0:inf);
    (*type="instance"*) parameter real cout = 0 from [0:inf);
    (*type="instance"*) parameter real noise = 0 from [0:inf);
    (*type="instance"*) parameter real fcorner = 0 from [0:inf);

    real vd, shaped, vdm, vcm;

    analog begin
        // compressed input, then one pole of time constant tau on a unit-conductance node;
        // a negative vl gives the expanding characteristic that some cells show
        vd = V(inp, inn);
        shaped = vd * (1 - vd * vd / (3 * vl * abs(vl)));
        I(lagged) <+ V(lagged) - shaped;
        I(lagged) <+ tau * ddt(V(lagged));

        // differential output current, sinking from outp as the input rises
        I(outp) <+ gm * V(lagged) / 2;
        I(outn) <+ -gm * V(lagged) / 2;

        // output conductance, differential and common mode
        vdm = V(outp, outn);
        vcm = (V(outp) + V(outn)) / 2;
        I(outp) <+ go * vdm / 2 + gcm * vcm;
        I(outn) <+ -go * vdm / 2 + gcm * vcm;

        // capacitance of each pin to ground
        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));
        I(outp) <+ cout * ddt(V(outp));
        I(outn) <+ cout * ddt(V(outn));

        // output noise, noise being the differential density in A/sqrt(Hz), split over the two sides
        I(outp) <+ white_noise(noise * noise / 2, "white");
        I(outn) <+ white_noise(noise * noise / 2, "white");
        I(outp) <+ flicker_noise(noise * noise / 2 * fcorner, 1, "flicker");
        I(outn) <+ flicker_noise(noise * noise / 2 * fcorner, 1, "flicker");
    end
endmodule
