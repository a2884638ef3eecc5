// aalwaveletfilter: behavioural model of the sixth-order gauss1 wavelet gm-C filter

`include "disciplines.vams"

// One Delta-gm cell. It drives G per volt of differential input into each
// side of its output pair, soft-limited, less the gate-drain feedthrough that
// its drain regulation passes on (cx), and loads each output side with go.
// Capacitances and feedthroughs are written as charges: OpenVAF turns a
// capacitance times ddt() into an implicit equation, whose time step stalled
// at ff_hot. A range change therefore keeps each node's charge.
`define CELL(in_p, in_n, out_p, out_n, g30, g120, cx30, cx120, vl30, vl120, go30, go120) \
    I(out_n, out_p) <+ mix(g30, g120, select) * limit(V(in_p, in_n), mix(vl30, vl120, select)) \
                       - ddt(mix(cx30, cx120, select) * V(in_p, in_n)); \
    I(out_p, vcm) <+ mix(go30, go120, select) * V(out_p, vcm); \
    I(out_n, vcm) <+ mix(go30, go120, select) * V(out_n, vcm);

// One state node pair: its differential capacitance and a common-mode hold on vcm
`define NODE(xp, xn, c30, c120) \
    I(xp, xn) <+ ddt(mix(c30, c120, select) * V(xp, xn)); \
    I(xp, vss) <+ g_cm * ((V(xp, vss) + V(xn, vss)) / 2 - V(vcm, vss)); \
    I(xn, vss) <+ g_cm * ((V(xp, vss) + V(xn, vss)) / 2 - V(vcm, vss));

module aalwaveletfilter(inp, inn, outp, outn, vcm, ibias, range, vdd, vss);
    inout inp, inn, outp, outn, vcm, ibias, range, vdd, vss;
    electrical inp, inn, outp, outn, vcm, ibias, range, vdd, vss;
    electrical x1p, x1n, x2p, x2n, x3p, x3n, x4p, x4n, x5p, x5n;

    // Every default is the typical corner's, as aal/model.py extracts it.
    // A name ending in _30 holds on the 30 Hz range, _120 on the 120 Hz range.

    // range pin
    parameter real range_width = 0.02 from (0:inf);

    // bias and supply
    parameter real vcm_drop = 0.741 from (0:inf);
    parameter real r_vcm = 6.081e+07 from (0:inf);
    parameter real r_ibias = 1.119e+08 from (0:inf);
    parameter real idd_30 = 1.787e-07 from [0:inf);
    parameter real idd_120 = 4.298e-07 from [0:inf);

    // The cmfb is not modelled. Each node's common mode is held on vcm by
    // this conductance, which sees no differential signal.
    parameter real g_cm = 1e-6 from (0:inf);

    // differential node capacitances, x6 without the bench load
    parameter real c_x1_30 = 1.29e-11, c_x1_120 = 1.284e-11;
    parameter real c_x2_30 = 1.291e-11, c_x2_120 = 1.279e-11;
    parameter real c_x3_30 = 9.528e-12, c_x3_120 = 9.392e-12;
    parameter real c_x4_30 = 8.295e-12, c_x4_120 = 8.17e-12;
    parameter real c_x5_30 = 6.692e-12, c_x5_120 = 6.538e-12;
    parameter real c_x6_30 = 5.736e-12, c_x6_120 = 5.519e-12;

    // cells: G per side (S), feedthrough (F), linear range (V), output conductance per side (S)
    // alpha1f, x1 into x2
    parameter real g_alpha1f_30 = 1.818e-09, g_alpha1f_120 = 7.316e-09;
    parameter real cx_alpha1f_30 = 1.089e-13, cx_alpha1f_120 = 9.008e-14;
    parameter real vl_alpha1f_30 = 2.003, vl_alpha1f_120 = 1.439;
    parameter real go_alpha1f_30 = 1.071e-14, go_alpha1f_120 = 4.025e-14;
    // alpha1b, x2 into x1, inverted
    parameter real g_alpha1b_30 = 1.818e-09, g_alpha1b_120 = 7.316e-09;
    parameter real cx_alpha1b_30 = 1.089e-13, cx_alpha1b_120 = 9.008e-14;
    parameter real vl_alpha1b_30 = 2.003, vl_alpha1b_120 = 1.439;
    parameter real go_alpha1b_30 = 1.08e-14, go_alpha1b_120 = 4.025e-14;
    // alpha2f, x2 into x3
    parameter real g_alpha2f_30 = 1.818e-09, g_alpha2f_120 = 7.316e-09;
    parameter real cx_alpha2f_30 = 1.089e-13, cx_alpha2f_120 = 9.008e-14;
    parameter real vl_alpha2f_30 = 2.003, vl_alpha2f_120 = 1.439;
    parameter real go_alpha2f_30 = 1.08e-14, go_alpha2f_120 = 4.025e-14;
    // alpha2b, x3 into x2, inverted
    parameter real g_alpha2b_30 = 2.497e-09, g_alpha2b_120 = 1.009e-08;
    parameter real cx_alpha2b_30 = 1.493e-13, cx_alpha2b_120 = 1.256e-13;
    parameter real vl_alpha2b_30 = 2.235, vl_alpha2b_120 = 1.552;
    parameter real go_alpha2b_30 = 1.146e-14, go_alpha2b_120 = 4.075e-14;
    // alpha3f, x3 into x4
    parameter real g_alpha3f_30 = 1.911e-09, g_alpha3f_120 = 7.698e-09;
    parameter real cx_alpha3f_30 = 1.145e-13, cx_alpha3f_120 = 9.51e-14;
    parameter real vl_alpha3f_30 = 2.052, vl_alpha3f_120 = 1.463;
    parameter real go_alpha3f_30 = 1.085e-14, go_alpha3f_120 = 4.033e-14;
    // alpha3b, x4 into x3, inverted
    parameter real g_alpha3b_30 = 2.215e-09, g_alpha3b_120 = 8.939e-09;
    parameter real cx_alpha3b_30 = 1.328e-13, cx_alpha3b_120 = 1.114e-13;
    parameter real vl_alpha3b_30 = 2.199, vl_alpha3b_120 = 1.532;
    parameter real go_alpha3b_30 = 1.124e-14, go_alpha3b_120 = 4.058e-14;
    // alpha4f, x4 into x5
    parameter real g_alpha4f_30 = 1.818e-09, g_alpha4f_120 = 7.316e-09;
    parameter real cx_alpha4f_30 = 1.089e-13, cx_alpha4f_120 = 9.008e-14;
    parameter real vl_alpha4f_30 = 2.003, vl_alpha4f_120 = 1.439;
    parameter real go_alpha4f_30 = 1.08e-14, go_alpha4f_120 = 4.027e-14;
    // alpha4b, x5 into x4, inverted
    parameter real g_alpha4b_30 = 2.262e-09, g_alpha4b_120 = 9.13e-09;
    parameter real cx_alpha4b_30 = 1.357e-13, cx_alpha4b_120 = 1.139e-13;
    parameter real vl_alpha4b_30 = 2.219, vl_alpha4b_120 = 1.542;
    parameter real go_alpha4b_30 = 1.124e-14, go_alpha4b_120 = 4.061e-14;
    // alpha5f, x5 into x6
    parameter real g_alpha5f_30 = 2.805e-09, g_alpha5f_120 = 1.134e-08;
    parameter real cx_alpha5f_30 = 1.655e-13, cx_alpha5f_120 = 1.388e-13;
    parameter real vl_alpha5f_30 = 2.063, vl_alpha5f_120 = 1.475;
    parameter real go_alpha5f_30 = 1.177e-14, go_alpha5f_120 = 4.105e-14;
    // alpha5b, x6 into x5, inverted
    parameter real g_alpha5b_30 = 3.017e-09, g_alpha5b_120 = 1.221e-08;
    parameter real cx_alpha5b_30 = 1.768e-13, cx_alpha5b_120 = 1.479e-13;
    parameter real vl_alpha5b_30 = 1.981, vl_alpha5b_120 = 1.436;
    parameter real go_alpha5b_30 = 1.207e-14, go_alpha5b_120 = 4.113e-14;
    // d, x6 onto itself, inverted
    parameter real g_d_30 = 4.053e-09, g_d_120 = 1.642e-08;
    parameter real cx_d_30 = 2.317e-13, cx_d_120 = 1.923e-13;
    parameter real vl_d_30 = 1.761, vl_d_120 = 1.323;
    parameter real go_d_30 = 1.302e-14, go_d_120 = 4.18e-14;
    // b2, input into x2, inverted
    parameter real g_b2_30 = 3.63e-09, g_b2_120 = 1.47e-08;
    parameter real cx_b2_30 = 2.093e-13, cx_b2_120 = 1.741e-13;
    parameter real vl_b2_30 = 1.827, vl_b2_120 = 1.359;
    parameter real go_b2_30 = 1.26e-14, go_b2_120 = 4.147e-14;
    // b4, input into x4, inverted
    parameter real g_b4_30 = 4.479e-10, g_b4_120 = 1.744e-09;
    parameter real cx_b4_30 = 3.942e-14, cx_b4_120 = 3.657e-14;
    parameter real vl_b4_30 = -0.663, vl_b4_120 = -0.6295;
    parameter real go_b4_30 = 1.218e-14, go_b4_120 = 4.122e-14;

    real select;

    // the 30 Hz value, or the 120 Hz value as the range pin goes high
    analog function real mix;
        input low, high, weight;
        real low, high, weight;
        mix = low + weight * (high - low);
    endfunction

    // Soft limit of the differential input. A positive vl compresses like
    // tanh; a negative vl expands like sinh, as a cell with delta far below 1
    // (b4) does.
    analog function real limit;
        input v, vl;
        real v, vl;
        if (vl > 0)
            limit = vl * tanh(v / vl);
        else
            limit = -vl * sinh(v / -vl);
    endfunction

    analog begin
        select = 0.5 * (1 + tanh((V(range, vss) - V(vdd, vss) / 2) / range_width));

        // state nodes, x6 on the output pins
        `NODE(x1p, x1n, c_x1_30, c_x1_120)
        `NODE(x2p, x2n, c_x2_30, c_x2_120)
        `NODE(x3p, x3n, c_x3_30, c_x3_120)
        `NODE(x4p, x4n, c_x4_30, c_x4_120)
        `NODE(x5p, x5n, c_x5_30, c_x5_120)
        `NODE(outp, outn, c_x6_30, c_x6_120)

        // ladder and input cells
        `CELL(x1p, x1n, x2p, x2n,
              g_alpha1f_30, g_alpha1f_120, cx_alpha1f_30, cx_alpha1f_120,
              vl_alpha1f_30, vl_alpha1f_120, go_alpha1f_30, go_alpha1f_120)
        `CELL(x2p, x2n, x1n, x1p,
              g_alpha1b_30, g_alpha1b_120, cx_alpha1b_30, cx_alpha1b_120,
              vl_alpha1b_30, vl_alpha1b_120, go_alpha1b_30, go_alpha1b_120)
        `CELL(x2p, x2n, x3p, x3n,
              g_alpha2f_30, g_alpha2f_120, cx_alpha2f_30, cx_alpha2f_120,
              vl_alpha2f_30, vl_alpha2f_120, go_alpha2f_30, go_alpha2f_120)
        `CELL(x3p, x3n, x2n, x2p,
              g_alpha2b_30, g_alpha2b_120, cx_alpha2b_30, cx_alpha2b_120,
              vl_alpha2b_30, vl_alpha2b_120, go_alpha2b_30, go_alpha2b_120)
        `CELL(x3p, x3n, x4p, x4n,
              g_alpha3f_30, g_alpha3f_120, cx_alpha3f_30, cx_alpha3f_120,
              vl_alpha3f_30, vl_alpha3f_120, go_alpha3f_30, go_alpha3f_120)
        `CELL(x4p, x4n, x3n, x3p,
              g_alpha3b_30, g_alpha3b_120, cx_alpha3b_30, cx_alpha3b_120,
              vl_alpha3b_30, vl_alpha3b_120, go_alpha3b_30, go_alpha3b_120)
        `CELL(x4p, x4n, x5p, x5n,
              g_alpha4f_30, g_alpha4f_120, cx_alpha4f_30, cx_alpha4f_120,
              vl_alpha4f_30, vl_alpha4f_120, go_alpha4f_30, go_alpha4f_120)
        `CELL(x5p, x5n, x4n, x4p,
              g_alpha4b_30, g_alpha4b_120, cx_alpha4b_30, cx_alpha4b_120,
              vl_alpha4b_30, vl_alpha4b_120, go_alpha4b_30, go_alpha4b_120)
        `CELL(x5p, x5n, outp, outn,
              g_alpha5f_30, g_alpha5f_120, cx_alpha5f_30, cx_alpha5f_120,
              vl_alpha5f_30, vl_alpha5f_120, go_alpha5f_30, go_alpha5f_120)
        `CELL(outp, outn, x5n, x5p,
              g_alpha5b_30, g_alpha5b_120, cx_alpha5b_30, cx_alpha5b_120,
              vl_alpha5b_30, vl_alpha5b_120, go_alpha5b_30, go_alpha5b_120)
        `CELL(outp, outn, outn, outp,
              g_d_30, g_d_120, cx_d_30, cx_d_120,
              vl_d_30, vl_d_120, go_d_30, go_d_120)
        `CELL(inp, inn, x2n, x2p,
              g_b2_30, g_b2_120, cx_b2_30, cx_b2_120,
              vl_b2_30, vl_b2_120, go_b2_30, go_b2_120)
        `CELL(inp, inn, x4n, x4p,
              g_b4_30, g_b4_120, cx_b4_30, cx_b4_120,
              vl_b4_30, vl_b4_120, go_b4_30, go_b4_120)

        // bias and supply
        I(vcm, vss) <+ (V(vcm, vss) - (V(vdd, vss) - vcm_drop)) / r_vcm;
        I(ibias, vss) <+ V(ibias, vss) / r_ibias;
        I(vdd, vss) <+ mix(idd_30, idd_120, select);
    end
endmodule
