// Bias generator behavioural model
`include "constants.vams"
`include "disciplines.vams"

module bias_gen(VDD, VSS, EN, OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, GATE);
    inout VDD, VSS, EN, OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, GATE;
    electrical VDD, VSS, EN, OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, GATE;

    // elapsed enabled time in microseconds, and the enable state from 0 to 1
    electrical elapsed, state;

    // sink currents at 0.9 V and their slope
    parameter real I0 = 10e-6 from [0:inf);
    parameter real I1 = 10e-6 from [0:inf);
    parameter real I2 = 10e-6 from [0:inf);
    parameter real I3 = 10e-6 from [0:inf);
    parameter real I4 = 10e-6 from [0:inf);
    parameter real I5 = 10e-6 from [0:inf);
    parameter real I6 = 10e-6 from [0:inf);
    parameter real I7 = 10e-6 from [0:inf);
    parameter real lambda = 0.0;

    // gate line
    parameter real vg = 0.69 from [0:inf);
    parameter real rg = 1e3 from (0:inf);

    // enable timing
    parameter real t_dead = 0.3e-6 from [0:inf);
    parameter real tau_on = 0.1e-6 from (0:inf);
    parameter real tau_off = 5e-9 from (0:inf);

    // fixed smoothing widths
    localparam real w_en = 0.02;
    localparam real w_dead = 5e-9;
    localparam real t_reset = 1e-9;

    // scale of the internal node equations, so that they read as currents
    localparam real c_node = 1e-12;

    real en, go, target, s;

    analog begin
        // EN against half the supply
        en = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / w_en));

        // count enabled time, and clear the count fast in power-down
        I(elapsed) <+ c_node * (ddt(V(elapsed)) - 1e6 * en + (1 - en) * V(elapsed) / t_reset);

        // release the state once the count passes the dead time
        go = 0.5 * (1 + tanh((1e-6 * V(elapsed) - t_dead) / w_dead));
        target = en * go;

        // rise with tau_on, fall with tau_off
        s = V(state);
        I(state) <+ c_node * (ddt(V(state)) - target * (1 - s) / tau_on + (1 - target) * s / tau_off);

        // sink outputs
        I(OUT0, VSS) <+ I0 * (1 + lambda * (V(OUT0, VSS) - 0.9)) * s;
        I(OUT1, VSS) <+ I1 * (1 + lambda * (V(OUT1, VSS) - 0.9)) * s;
        I(OUT2, VSS) <+ I2 * (1 + lambda * (V(OUT2, VSS) - 0.9)) * s;
        I(OUT3, VSS) <+ I3 * (1 + lambda * (V(OUT3, VSS) - 0.9)) * s;
        I(OUT4, VSS) <+ I4 * (1 + lambda * (V(OUT4, VSS) - 0.9)) * s;
        I(OUT5, VSS) <+ I5 * (1 + lambda * (V(OUT5, VSS) - 0.9)) * s;
        I(OUT6, VSS) <+ I6 * (1 + lambda * (V(OUT6, VSS) - 0.9)) * s;
        I(OUT7, VSS) <+ I7 * (1 + lambda * (V(OUT7, VSS) - 0.9)) * s;

        // gate line, held at VSS while the state is zero
        I(GATE, VSS) <+ (V(GATE, VSS) - vg * s) / rg;
    end
endmodule
