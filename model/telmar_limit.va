`include "disciplines.vams"
`include "constants.vams"

// each inner node carries a differential voltage, driven through 1 S:
// tau dy/dt + y = swing tanh(gain x / swing)
module telmar_limit(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical a1, a2, a3, a4, a5, a6, buffer, filter;

    // gain stages
    parameter real gain1 = 2.75 from (0:inf);
    parameter real gain2 = 2.49 from (0:inf);
    parameter real gain3 = 2.49 from (0:inf);
    parameter real gain4 = 2.49 from (0:inf);
    parameter real gain5 = 2.49 from (0:inf);
    parameter real gain6 = 2.49 from (0:inf);
    parameter real swing1 = 0.5 from (0:inf);
    parameter real swing2 = 0.5 from (0:inf);
    parameter real swing3 = 0.5 from (0:inf);
    parameter real swing4 = 0.5 from (0:inf);
    parameter real swing5 = 0.5 from (0:inf);
    parameter real swing6 = 0.5 from (0:inf);
    parameter real pole1 = 6e9 from (0:inf);
    parameter real pole2 = 4e9 from (0:inf);
    parameter real pole3 = 4e9 from (0:inf);
    parameter real pole4 = 4e9 from (0:inf);
    parameter real pole5 = 4e9 from (0:inf);
    parameter real pole6 = 2.4e9 from (0:inf);

    // output buffer, holding its response into the bench's load
    parameter real buffer_gain = 1.31 from (0:inf);
    parameter real buffer_swing = 0.3 from (0:inf);
    parameter real buffer_pole = 10e9 from (0:inf);
    parameter real output_common = 0.9;

    // input termination, a side
    parameter real termination = 50 from (0:inf);

    // offset loop: filter leg, differential capacitor, transconductor
    parameter real filter_resistance = 6.85e6 from (0:inf);
    parameter real filter_capacitance = 20e-12 from (0:inf);
    parameter real loop_gm = 2e-3 from (0:inf);
    parameter real loop_range = 0.5e-3 from (0:inf);

    // input-referred offset
    parameter real offset = 0;

    analog begin
        I(inp, inn) <+ V(inp, inn) / (2 * termination);
        I(inp, inn) <+ loop_range * tanh(loop_gm * V(filter) / loop_range);

        I(a1) <+ V(a1) - swing1 * tanh(gain1 * (V(inp, inn) + offset) / swing1) + ddt(V(a1)) / (2 * `M_PI * pole1);
        I(a2) <+ V(a2) - swing2 * tanh(gain2 * V(a1) / swing2) + ddt(V(a2)) / (2 * `M_PI * pole2);
        I(a3) <+ V(a3) - swing3 * tanh(gain3 * V(a2) / swing3) + ddt(V(a3)) / (2 * `M_PI * pole3);
        I(a4) <+ V(a4) - swing4 * tanh(gain4 * V(a3) / swing4) + ddt(V(a4)) / (2 * `M_PI * pole4);
        I(a5) <+ V(a5) - swing5 * tanh(gain5 * V(a4) / swing5) + ddt(V(a5)) / (2 * `M_PI * pole5);
        I(a6) <+ V(a6) - swing6 * tanh(gain6 * V(a5) / swing6) + ddt(V(a6)) / (2 * `M_PI * pole6);
        I(buffer) <+ V(buffer) - buffer_swing * tanh(buffer_gain * V(a6) / buffer_swing)
            + ddt(V(buffer)) / (2 * `M_PI * buffer_pole);

        I(filter) <+ V(filter) - V(a6) + 2 * filter_resistance * filter_capacitance * ddt(V(filter));

        V(outp) <+ output_common + V(buffer) / 2;
        V(outn) <+ output_common - V(buffer) / 2;
    end
endmodule
