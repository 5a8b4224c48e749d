// Micora complex filter and master VCO, continuous-time model of the tuning law

`include "constants.vams"
`include "disciplines.vams"

// Unit transconductor on V_TUNE: the triode degeneration conducts g = kp ov, with a smooth
// overdrive, and a degenerated pair of gm1 gives Gm = gm1 / (2 + gm1 / g). The bias block's
// boost raises every tail, and gm1 with it, by boost (1 + tanh((V_TUNE - vboost) / vwidth)) / 2.
// The softplus is split at zero so that exp never overflows during Newton steps far from the
// operating point.
`define UNIT_LAW \
    analog function real unit_gm; \
        input vtune, gm1, kp, vth, vs, boost, vboost, vwidth; \
        real vtune, gm1, kp, vth, vs, boost, vboost, vwidth, x, overdrive, g, gm1v; \
        begin \
            x = (vtune - vth) / vs; \
            if (x > 0) \
                overdrive = vs * (x + ln(1 + exp(-x))); \
            else \
                overdrive = vs * ln(1 + exp(x)); \
            g = kp * overdrive; \
            gm1v = gm1 * (1 + boost * (1 + tanh((vtune - vboost) / vwidth)) / 2); \
            unit_gm = gm1v * g / (2 * g + gm1v); \
        end \
    endfunction

`define UNIT_PARAMETERS \
    parameter real gm1 = 100e-6 from (0:inf); \
    parameter real kp = 115e-6 from (0:inf); \
    parameter real vth = 0.95; \
    parameter real vs = 0.02 from (0:inf); \
    parameter real boost = 0 from [0:inf); \
    parameter real vboost = 1.5; \
    parameter real vwidth = 0.05 from (0:inf);

module micora_filter(inp_i, inn_i, inp_q, inn_q, outp_i, outn_i, outp_q, outn_q, vtune, vcm);
    inout inp_i, inn_i, inp_q, inn_q, outp_i, outn_i, outp_q, outn_q, vtune, vcm;
    electrical inp_i, inn_i, inp_q, inn_q, outp_i, outn_i, outp_q, outn_q, vtune, vcm;

    // differential node voltages
    electrical n1_i, n2_i, n3_i, n1_q, n2_q, n3_q;

    `UNIT_PARAMETERS
    parameter real go0 = 0.1e-6 from [0:inf);
    parameter real go1 = 0;
    parameter real vref_go = 1.3;
    // a unit's excess delay, lag positive; the lead capacitor across its degeneration makes it negative
    parameter real tau = 0;
    // a unit delivers gu vl tanh(u / vl); the default of 1 V is all but linear at the filter's levels
    parameter real vl = 1 from (0:inf);
    parameter real cin = 17.3e-15 from [0:inf);
    parameter real cout = 6.8e-15 from [0:inf);
    parameter real c1 = 17.77e-12 from (0:inf);
    parameter real c2 = 8.835e-12 from (0:inf);
    parameter real c3 = 17.58e-12 from (0:inf);
    parameter real cload = 0.267e-12 from [0:inf);

    // cell gain errors, named after the netlist's instances
    parameter real d_in_i = 0, d_t1_i = 0, d_21_i = 0, d_12_i = 0, d_32_i = 0, d_23_i = 0, d_t3_i = 0;
    parameter real d_in_q = 0, d_t1_q = 0, d_21_q = 0, d_12_q = 0, d_32_q = 0, d_23_q = 0, d_t3_q = 0;
    parameter real d_x1_i = 0, d_x1_q = 0, d_x2_i = 0, d_x2_q = 0, d_x3_i = 0, d_x3_q = 0;

    // node capacitor errors
    parameter real e_c1_i = 0, e_c1_q = 0, e_c2_i = 0, e_c2_q = 0, e_c3_i = 0, e_c3_q = 0;

    // unit counts
    localparam real input_units = 6;
    localparam real ladder_units = 3;
    localparam real shift1_units = 10;
    localparam real shift2_units = 5;
    localparam real shift3_units = 10;

    real gu, go;
    real cn1_i, cn2_i, cn3_i, cn1_q, cn2_q, cn3_q;
    real u_in_i, u_in_q, u1_i, u1_q, u2_i, u2_q, u3_i, u3_q;
    real drive1_i, drive1_q, drive2_i, drive2_q, drive3_i, drive3_q;

    `UNIT_LAW

    analog begin
        gu = unit_gm(V(vtune), gm1, kp, vth, vs, boost, vboost, vwidth);
        go = go0 + go1 * (V(vtune) - vref_go);

        // node loads: 22 outputs and 16 inputs on node 1, 11 and 11 on node 2, 16 and 16 on node 3
        cn1_i = c1 * (1 + e_c1_i) + 16 * cin + 22 * cout;
        cn1_q = c1 * (1 + e_c1_q) + 16 * cin + 22 * cout;
        cn2_i = c2 * (1 + e_c2_i) + 11 * cin + 11 * cout;
        cn2_q = c2 * (1 + e_c2_q) + 11 * cin + 11 * cout;
        cn3_i = c3 * (1 + e_c3_i) + 16 * cin + 16 * cout + cload;
        cn3_q = c3 * (1 + e_c3_q) + 16 * cin + 16 * cout + cload;

        // limited cell inputs
        u_in_i = vl * tanh(V(inp_i, inn_i) / vl);
        u_in_q = vl * tanh(V(inp_q, inn_q) / vl);
        u1_i = vl * tanh(V(n1_i) / vl);
        u1_q = vl * tanh(V(n1_q) / vl);
        u2_i = vl * tanh(V(n2_i) / vl);
        u2_q = vl * tanh(V(n2_q) / vl);
        u3_i = vl * tanh(V(n3_i) / vl);
        u3_q = vl * tanh(V(n3_q) / vl);

        // cell currents into each node, in units of gu
        drive1_i = input_units * (1 + d_in_i) * u_in_i - ladder_units * (1 + d_t1_i) * u1_i
            - ladder_units * (1 + d_21_i) * u2_i - shift1_units * (1 + d_x1_i) * u1_q;
        drive1_q = input_units * (1 + d_in_q) * u_in_q - ladder_units * (1 + d_t1_q) * u1_q
            - ladder_units * (1 + d_21_q) * u2_q + shift1_units * (1 + d_x1_q) * u1_i;
        drive2_i = ladder_units * (1 + d_12_i) * u1_i - ladder_units * (1 + d_32_i) * u3_i
            - shift2_units * (1 + d_x2_i) * u2_q;
        drive2_q = ladder_units * (1 + d_12_q) * u1_q - ladder_units * (1 + d_32_q) * u3_q
            + shift2_units * (1 + d_x2_q) * u2_i;
        drive3_i = ladder_units * (1 + d_23_i) * u2_i - ladder_units * (1 + d_t3_i) * u3_i
            - shift3_units * (1 + d_x3_i) * u3_q;
        drive3_q = ladder_units * (1 + d_23_q) * u2_q - ladder_units * (1 + d_t3_q) * u3_q
            + shift3_units * (1 + d_x3_q) * u3_i;

        // input cells
        I(inp_i, inn_i) <+ ddt(input_units * cin * V(inp_i, inn_i));
        I(inp_q, inn_q) <+ ddt(input_units * cin * V(inp_q, inn_q));

        // Each cell's excess delay is applied to its limited current, as a charge tau gu drive. A ddt
        // inside tanh becomes an implicit equation, on which ngspice's transient fails at the first
        // step. The two agree to first order in tau, and exactly in small signal.
        I(n1_i) <+ ddt(cn1_i * V(n1_i)) + 22 * go * V(n1_i) - gu * drive1_i + ddt(tau * gu * drive1_i);
        I(n1_q) <+ ddt(cn1_q * V(n1_q)) + 22 * go * V(n1_q) - gu * drive1_q + ddt(tau * gu * drive1_q);
        I(n2_i) <+ ddt(cn2_i * V(n2_i)) + 11 * go * V(n2_i) - gu * drive2_i + ddt(tau * gu * drive2_i);
        I(n2_q) <+ ddt(cn2_q * V(n2_q)) + 11 * go * V(n2_q) - gu * drive2_q + ddt(tau * gu * drive2_q);
        I(n3_i) <+ ddt(cn3_i * V(n3_i)) + 16 * go * V(n3_i) - gu * drive3_i + ddt(tau * gu * drive3_i);
        I(n3_q) <+ ddt(cn3_q * V(n3_q)) + 16 * go * V(n3_q) - gu * drive3_q + ddt(tau * gu * drive3_q);

        // outputs about vcm
        V(outp_i) <+ V(vcm) + V(n3_i) / 2;
        V(outn_i) <+ V(vcm) - V(n3_i) / 2;
        V(outp_q) <+ V(vcm) + V(n3_q) / 2;
        V(outn_q) <+ V(vcm) - V(n3_q) / 2;
    end
endmodule

module micora_master(vtune, trim0, trim1, trim2, trim3, vdd);
    inout vtune, trim0, trim1, trim2, trim3, vdd;
    electrical vtune, trim0, trim1, trim2, trim3, vdd;

    `UNIT_PARAMETERS
    parameter real cm8 = 9.1e-12 from (0:inf);
    parameter real cm_step = 0.01 from [0:0.1];
    parameter real d_master = 0;
    parameter real e_master = 0;
    parameter real fref = 2e6 from (0:inf);
    parameter real gloop = 1e-3 from (0:inf);
    parameter real cloop = 1e-12 from (0:inf);

    real code, gu, frequency;

    `UNIT_LAW

    analog begin
        // The trim pins are static, so a plain threshold reads them.
        code = (V(trim0) > V(vdd) / 2 ? 1 : 0) + (V(trim1) > V(vdd) / 2 ? 2 : 0)
            + (V(trim2) > V(vdd) / 2 ? 4 : 0) + (V(trim3) > V(vdd) / 2 ? 8 : 0);

        gu = unit_gm(V(vtune), gm1, kp, vth, vs, boost, vboost, vwidth);
        frequency = 5 * gu * (1 + d_master)
            / (2 * `M_PI * cm8 * (1 + e_master) * (1 + cm_step * (code - 8)));

        // The loop is a current into vtune that vanishes at lock, so the operating point is the
        // locked V_TUNE and a transient settles there.
        I(vtune) <+ gloop * (frequency - fref) / fref + ddt(cloop * V(vtune));
    end
endmodule
