`include "constants.vams"
`include "disciplines.vams"

module ifcs_model(y1, y2, p, n, ref);
    inout y1, y2, p, n, ref;
    electrical y1, y2, p, n, ref;

    parameter real gm_p = 250e-6 from (0:inf);      // S, at P: (g3 + g4) / 2
    parameter real gm_n = 250e-6 from (0:inf);      // S, at N: (g1 + g2) / 2
    parameter real i_lim_p = 25e-6 from (0:inf);    // A, limit of the P current, set by the tails
    parameter real i_lim_n = 25e-6 from (0:inf);    // A
    parameter real g_out_p = 2e-6 from [0:inf);     // S
    parameter real g_out_n = 2e-6 from [0:inf);     // S
    parameter real c_out_p = 50e-15 from [0:inf);   // F
    parameter real c_out_n = 50e-15 from [0:inf);   // F
    parameter real c_in = 50e-15 from [0:inf);      // F, at each input

    real v_in;

    analog begin
        v_in = V(y1, y2);

        // OUTPUT CURRENTS
        // I_P = gm_p v_in leaves P and I_N = -gm_n v_in leaves N, each limited by tanh
        I(ref, p) <+ i_lim_p * tanh(gm_p * v_in / i_lim_p);
        I(ref, n) <+ -i_lim_n * tanh(gm_n * v_in / i_lim_n);

        // OUTPUT RESISTANCE AND CAPACITANCE
        I(p, ref) <+ g_out_p * V(p, ref) + c_out_p * ddt(V(p, ref));
        I(n, ref) <+ g_out_n * V(n, ref) + c_out_n * ddt(V(n, ref));

        // INPUT CAPACITANCE
        I(y1, ref) <+ c_in * ddt(V(y1, ref));
        I(y2, ref) <+ c_in * ddt(V(y2, ref));
    end
endmodule
