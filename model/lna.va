`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, ls, rfout, vss);
    inout rfin, ls, rfout, vss;
    electrical rfin, ls, rfout, vss;
    electrical x, g, t, o, n;
    branch (t, vss) tank_coil;

    // INPUT NETWORK
    parameter real cpin = 30e-15 from [0:inf);          // RFIN to VSS
    parameter real rg = 5 from (0:inf);                 // series input resistance
    parameter real cgs = 300e-15 from (0:inf);          // gate to LS, Cin in series included
    parameter real gm1 = 30e-3 from [0:inf);            // input stage, its current leaves at LS

    // GAIN
    parameter real gain = 1e-3 from (-inf:inf);         // output current per gate volt at f0, A/V
    parameter real c3 = 0 from (-inf:inf);              // signed cubic, 1/V^2
    parameter real f0 = 2.15e9 from (0:inf);            // tank centre
    parameter real q = 5 from (0:inf);                  // tank quality factor

    // OUTPUT NETWORK
    parameter real rout = 30 from (0:inf);              // follower output resistance
    parameter real cout = 5e-12 from (0:inf);           // series output capacitance

    // NOISE AT RFIN
    parameter real en2 = 1e-19 from [0:inf);            // noise voltage, V^2/Hz
    parameter real inu2 = 1e-24 from [0:inf);           // uncorrelated noise current, A^2/Hz
    parameter real gcor = 0 from (-inf:inf);            // correlation admittance, real part
    parameter real bcor = 0 from (-inf:inf);            // correlation admittance, imaginary part at fnoise
    parameter real fnoise = 2.15e9 from (0:inf);        // where bcor holds

    real vgs, en;

    analog begin
        vgs = V(g, ls);
        en = sqrt(en2);

        // NOISE AT RFIN
        // One unit white source drives both the series voltage and the correlated current, so
        // the two keep their correlation. The imaginary part is a capacitance, exact at fnoise.
        I(n, vss) <+ V(n, vss);
        I(n, vss) <+ white_noise(1, "correlated");
        V(rfin, x) <+ en * V(n, vss);
        I(x, vss) <+ gcor * en * V(n, vss) + bcor / (`M_TWO_PI * fnoise) * en * ddt(V(n, vss));
        I(x, vss) <+ white_noise(inu2, "uncorrelated");

        // INPUT NETWORK
        I(x, vss) <+ cpin * ddt(V(x, vss));
        I(x, g) <+ V(x, g) / rg;
        I(g, ls) <+ cgs * ddt(vgs);
        I(vss, ls) <+ gm1 * vgs;

        // GAIN WITH SIGNED CUBIC
        // The tank is 1 ohm at f0, so V(t) is the output current in amperes.
        I(vss, t) <+ gain * (vgs + c3 * vgs * vgs * vgs);
        I(t, vss) <+ V(t, vss) + q / (`M_TWO_PI * f0) * ddt(V(t, vss));
        V(tank_coil) <+ 1 / (`M_TWO_PI * f0 * q) * ddt(I(tank_coil));

        // OUTPUT NETWORK
        I(vss, o) <+ V(t, vss);
        I(o, vss) <+ V(o, vss) / rout;
        I(o, rfout) <+ cout * ddt(V(o, rfout));
    end
endmodule
