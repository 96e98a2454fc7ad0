// Bias generator behavioural model
`include "constants.vams"
`include "disciplines.vams"

module bias_gen(VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TEST_EN, STROBE,
                OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, GATE, PAD);
    inout VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TEST_EN, STROBE;
    inout OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, GATE, PAD;
    electrical VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TEST_EN, STROBE;
    electrical OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, GATE, PAD;

    // elapsed enabled time in microseconds, and the states of the outputs and of the gate line from 0 to 1
    electrical elapsed, state, drive;

    // Sequencer states as node voltages: 0 is NONE, 1 to 8 are OUT0 to OUT7, 9 is GATE.
    // ahead and lead form the rising-edge register, follow copies lead while STROBE is low.
    electrical ahead, lead, follow;

    // sink currents at code 32 and 0.9 V, and their slope
    parameter real I0 = 10e-6 from [0:inf);
    parameter real I1 = 10e-6 from [0:inf);
    parameter real I2 = 10e-6 from [0:inf);
    parameter real I3 = 10e-6 from [0:inf);
    parameter real I4 = 10e-6 from [0:inf);
    parameter real I5 = 10e-6 from [0:inf);
    parameter real I6 = 10e-6 from [0:inf);
    parameter real I7 = 10e-6 from [0:inf);
    parameter real lambda = 0.0;

    // trim gain at codes 0 and 63 against code 32
    parameter real gain_low = 0.68 from (0:1);
    parameter real gain_high = 1.31 from (1:inf);

    // gate line at codes 32, 0 and 63
    parameter real vg = 0.69 from [0:inf);
    parameter real vg_low = 0.69 from [0:inf);
    parameter real vg_high = 0.69 from [0:inf);
    parameter real rg = 1e3 from (0:inf);

    // enable timing at codes 32, 0 and 63
    parameter real t_dead = 0.3e-6 from [0:inf);
    parameter real t_dead_low = 0.3e-6 from [0:inf);
    parameter real t_dead_high = 0.3e-6 from [0:inf);
    parameter real tau_on = 0.1e-6 from (0:inf);
    parameter real tau_on_low = 0.1e-6 from (0:inf);
    parameter real tau_on_high = 0.1e-6 from (0:inf);
    parameter real t_gate = 0.6e-6 from [0:inf);
    parameter real t_gate_low = 0.6e-6 from [0:inf);
    parameter real t_gate_high = 0.6e-6 from [0:inf);
    parameter real tau_gate = 0.1e-6 from (0:inf);
    parameter real tau_gate_low = 0.1e-6 from (0:inf);
    parameter real tau_gate_high = 0.1e-6 from (0:inf);
    parameter real tau_off = 5e-9 from (0:inf);
    parameter real tau_off_low = 5e-9 from (0:inf);
    parameter real tau_off_high = 5e-9 from (0:inf);

    // test path from GATE to PAD
    parameter real r_pad = 1e3 from (0:inf);

    // fixed smoothing widths and time constants
    localparam real w_en = 0.02;
    localparam real w_dead = 5e-9;
    localparam real t_reset = 1e-9;
    localparam real w_state = 0.05;
    localparam real tau_step = 2e-9;
    localparam real tau_least = 1e-12;

    // Level the count off at 1 ms, so that a netlist that starts with EN high has an operating point.
    localparam real count_limit = 1e3;

    // sink knee at VSS, and PAD's leak while it is open
    localparam real v_knee = 0.05;
    localparam real g_open = 1e-12;

    // scale of the internal node equations, so that they read as currents
    localparam real c_node = 1e-12;

    real half, en, go, target, s, go_gate, target_gate, d;
    real code, gain, vg_code, t_dead_code, tau_on_code, t_gate_code, tau_gate_code, tau_off_code;
    real test, strobe, next, sel_gate;
    real sel[0:7];
    real pin[0:7];
    real sink[0:7];
    real pad_sink;

    analog function real high;
        input v, threshold, width;
        real v, threshold, width;
        high = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    // quadratic in the gain through the values at codes 0, 32 and 63
    analog function real through;
        input g, g_low, g_high, at_low, at_middle, at_high;
        real g, g_low, g_high, at_low, at_middle, at_high;
        through = at_low * (g - 1) * (g - g_high) / ((g_low - 1) * (g_low - g_high))
                + at_middle * (g - g_low) * (g - g_high) / ((1 - g_low) * (1 - g_high))
                + at_high * (g - g_low) * (g - 1) / ((g_high - g_low) * (g_high - 1));
    endfunction

    // one when both registers hold the given state
    analog function real holds;
        input x, y, number, width;
        real x, y, number, width;
        holds = (high(x, number - 0.5, width) - high(x, number + 0.5, width))
              * (high(y, number - 0.5, width) - high(y, number + 0.5, width));
    endfunction

    // pull towards the nearest whole state, so a register holds its value
    analog function real settle;
        input x;
        real x;
        settle = -sin(2 * `M_PI * x) / (2 * `M_PI);
    endfunction

    analog begin
        // digital inputs against half the supply
        half = 0.5 * V(VDD, VSS);
        en = high(V(EN, VSS), half, w_en);
        test = high(V(TEST_EN, VSS), half, w_en);
        strobe = high(V(STROBE, VSS), half, w_en);

        // trim code, and the DAC's gain linear in the code on each side of 32
        code = high(V(TRIM0, VSS), half, w_en) + 2 * high(V(TRIM1, VSS), half, w_en)
             + 4 * high(V(TRIM2, VSS), half, w_en) + 8 * high(V(TRIM3, VSS), half, w_en)
             + 16 * high(V(TRIM4, VSS), half, w_en) + 32 * high(V(TRIM5, VSS), half, w_en);
        gain = 1 + (gain_low - 1) * max(0, 32 - code) / 32 + (gain_high - 1) * max(0, code - 32) / 31;

        // gate voltage and timing through their three fitted codes
        vg_code = through(gain, gain_low, gain_high, vg_low, vg, vg_high);
        t_dead_code = max(0, through(gain, gain_low, gain_high, t_dead_low, t_dead, t_dead_high));
        tau_on_code = max(tau_least, through(gain, gain_low, gain_high, tau_on_low, tau_on, tau_on_high));
        t_gate_code = max(0, through(gain, gain_low, gain_high, t_gate_low, t_gate, t_gate_high));
        tau_gate_code = max(tau_least, through(gain, gain_low, gain_high, tau_gate_low, tau_gate, tau_gate_high));
        tau_off_code = max(tau_least, through(gain, gain_low, gain_high, tau_off_low, tau_off, tau_off_high));

        // count enabled time, and clear the count fast in power-down
        I(elapsed) <+ c_node * (ddt(V(elapsed)) - 1e6 * en * (1 - V(elapsed) / count_limit) + (1 - en) * V(elapsed) / t_reset);

        // release the outputs' state once the count passes the dead time, then rise with tau_on
        go = high(1e-6 * V(elapsed), t_dead_code, w_dead);
        target = en * go;
        s = V(state);
        I(state) <+ c_node * (ddt(V(state)) - target * (1 - s) / tau_on_code + (1 - target) * s / tau_off_code);

        // Release the gate line's state after t_gate, then rise with tau_gate. The
        // amplifier holds GATE low after enable, so the PA starts later than the outputs.
        go_gate = high(1e-6 * V(elapsed), t_gate_code, w_dead);
        target_gate = en * go_gate;
        d = V(drive);
        I(drive) <+ c_node * (ddt(V(drive)) - target_gate * (1 - d) / tau_gate_code + (1 - target_gate) * d / tau_off_code);

        // step from NONE or GATE to OUT0, else to the next branch
        next = V(lead) + 1 - 9 * high(V(lead), 8.5, w_state);

        // ahead takes the next state while STROBE is low, lead takes ahead while it is high
        I(ahead) <+ c_node * (ddt(V(ahead)) - test * ((1 - strobe) * (next - V(ahead)) + strobe * settle(V(ahead))) / tau_step
                              + (1 - test) * V(ahead) / t_reset);
        I(lead) <+ c_node * (ddt(V(lead)) - test * (strobe * (V(ahead) - V(lead)) + (1 - strobe) * settle(V(lead))) / tau_step
                             + (1 - test) * V(lead) / t_reset);

        // follow takes lead while STROBE is low, so no branch is selected while it is high
        I(follow) <+ c_node * (ddt(V(follow)) - test * ((1 - strobe) * (V(lead) - V(follow)) + strobe * settle(V(follow))) / tau_step
                               + (1 - test) * V(follow) / t_reset);

        // selects
        sel[0] = test * holds(V(lead), V(follow), 1, w_state);
        sel[1] = test * holds(V(lead), V(follow), 2, w_state);
        sel[2] = test * holds(V(lead), V(follow), 3, w_state);
        sel[3] = test * holds(V(lead), V(follow), 4, w_state);
        sel[4] = test * holds(V(lead), V(follow), 5, w_state);
        sel[5] = test * holds(V(lead), V(follow), 6, w_state);
        sel[6] = test * holds(V(lead), V(follow), 7, w_state);
        sel[7] = test * holds(V(lead), V(follow), 8, w_state);
        sel_gate = test * holds(V(lead), V(follow), 9, w_state);

        // Sink currents at 0.9 V. Each stops as its pin reaches VSS, as a mirror
        // output does, so that a pin or PAD left on a capacitor settles there.
        sink[0] = I0 * gain * s;
        sink[1] = I1 * gain * s;
        sink[2] = I2 * gain * s;
        sink[3] = I3 * gain * s;
        sink[4] = I4 * gain * s;
        sink[5] = I5 * gain * s;
        sink[6] = I6 * gain * s;
        sink[7] = I7 * gain * s;
        pin[0] = V(OUT0, VSS);
        pin[1] = V(OUT1, VSS);
        pin[2] = V(OUT2, VSS);
        pin[3] = V(OUT3, VSS);
        pin[4] = V(OUT4, VSS);
        pin[5] = V(OUT5, VSS);
        pin[6] = V(OUT6, VSS);
        pin[7] = V(OUT7, VSS);

        // each output on its own pin, or on PAD while it is selected
        I(OUT0, VSS) <+ (1 - sel[0]) * sink[0] * (1 + lambda * (pin[0] - 0.9)) * tanh(pin[0] / v_knee);
        I(OUT1, VSS) <+ (1 - sel[1]) * sink[1] * (1 + lambda * (pin[1] - 0.9)) * tanh(pin[1] / v_knee);
        I(OUT2, VSS) <+ (1 - sel[2]) * sink[2] * (1 + lambda * (pin[2] - 0.9)) * tanh(pin[2] / v_knee);
        I(OUT3, VSS) <+ (1 - sel[3]) * sink[3] * (1 + lambda * (pin[3] - 0.9)) * tanh(pin[3] / v_knee);
        I(OUT4, VSS) <+ (1 - sel[4]) * sink[4] * (1 + lambda * (pin[4] - 0.9)) * tanh(pin[4] / v_knee);
        I(OUT5, VSS) <+ (1 - sel[5]) * sink[5] * (1 + lambda * (pin[5] - 0.9)) * tanh(pin[5] / v_knee);
        I(OUT6, VSS) <+ (1 - sel[6]) * sink[6] * (1 + lambda * (pin[6] - 0.9)) * tanh(pin[6] / v_knee);
        I(OUT7, VSS) <+ (1 - sel[7]) * sink[7] * (1 + lambda * (pin[7] - 0.9)) * tanh(pin[7] / v_knee);
        pad_sink = sel[0] * sink[0] + sel[1] * sink[1] + sel[2] * sink[2] + sel[3] * sink[3]
                 + sel[4] * sink[4] + sel[5] * sink[5] + sel[6] * sink[6] + sel[7] * sink[7];
        I(PAD, VSS) <+ pad_sink * (1 + lambda * (V(PAD, VSS) - 0.9)) * tanh(V(PAD, VSS) / v_knee);

        // gate line, held at VSS while its state is zero, and onto PAD while selected
        I(GATE, VSS) <+ (V(GATE, VSS) - vg_code * d) / rg;
        I(PAD, GATE) <+ sel_gate * V(PAD, GATE) / r_pad;

        // PAD is open when no branch is selected
        I(PAD, VSS) <+ g_open * V(PAD, VSS);
    end
endmodule
