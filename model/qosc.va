`include "constants.vams"
`include "disciplines.vams"

// REGULATOR
// vgm against vctrl as simulated on the regulator with the core as its load,
// at six evenly spaced control voltages from the bottom to the top of the
// control range, so that the divider gain and the dropout near the top are
// both in the table.

module qosc_regulator(vctrl, vgm);
    inout vctrl, vgm;
    electrical vctrl, vgm;

    parameter real vctrl_bottom = 0.25;
    parameter real vctrl_top = 0.675;
    parameter real vgm_1 = 0.5, vgm_2 = 0.67, vgm_3 = 0.84, vgm_4 = 1.01, vgm_5 = 1.18, vgm_6 = 1.35;

    `include "table.vams"

    analog begin
        V(vgm) <+ table6(5 * (V(vctrl) - vctrl_bottom) / (vctrl_top - vctrl_bottom),
                         vgm_1, vgm_2, vgm_3, vgm_4, vgm_5, vgm_6);
    end
endmodule

// INTEGRATOR
// Differential output current of one Nauta transconductor against its
// differential input x and output y, both as fractions of vgm, into the node
// capacitance of the selected range:
//
//   c dV(out)/dt = -i_peak P(x, y)
//   P = sum of p_ij x^i y^j, i + j = 1, 3, 5, 7
//
// The p_i0 terms are the transfer, the p_0j terms the output characteristic
// (p01 < 0 starts the loop), and the mixed terms the triode interaction of
// input and output. i_peak is the largest current over the fitted swing, and
// c the node capacitance of the selected range as seen along the oscillation's
// own path. Every coefficient is a table over six evenly spaced values of vgm,
// fitted from DC sweeps of the core with its common mode left free and from I
// and Q driven in quadrature. i_peak is read on a log scale, because at the
// slow corners the bottom of the range is in weak inversion.

module nauta_integrator(inp, inn, out, vgm, hi);
    inout inp, inn, out, vgm, hi;
    electrical inp, inn, out, vgm, hi;

    parameter real vdd = 1.8;
    parameter real swing = 1.1;         // fitted radius in x and y
    parameter real rail_gain = 20;      // beyond it, a stiff clamp in units of i_peak
    parameter real vgm_1 = 0.5, vgm_6 = 1.35;
    parameter real i_peak_1 = 1e-4, i_peak_2 = 1e-4, i_peak_3 = 1e-4, i_peak_4 = 1e-4, i_peak_5 = 1e-4, i_peak_6 = 1e-4;
    parameter real p10_1 = 0, p10_2 = 0, p10_3 = 0, p10_4 = 0, p10_5 = 0, p10_6 = 0;
    parameter real p01_1 = 0, p01_2 = 0, p01_3 = 0, p01_4 = 0, p01_5 = 0, p01_6 = 0;
    parameter real p30_1 = 0, p30_2 = 0, p30_3 = 0, p30_4 = 0, p30_5 = 0, p30_6 = 0;
    parameter real p21_1 = 0, p21_2 = 0, p21_3 = 0, p21_4 = 0, p21_5 = 0, p21_6 = 0;
    parameter real p12_1 = 0, p12_2 = 0, p12_3 = 0, p12_4 = 0, p12_5 = 0, p12_6 = 0;
    parameter real p03_1 = 0, p03_2 = 0, p03_3 = 0, p03_4 = 0, p03_5 = 0, p03_6 = 0;
    parameter real p50_1 = 0, p50_2 = 0, p50_3 = 0, p50_4 = 0, p50_5 = 0, p50_6 = 0;
    parameter real p41_1 = 0, p41_2 = 0, p41_3 = 0, p41_4 = 0, p41_5 = 0, p41_6 = 0;
    parameter real p32_1 = 0, p32_2 = 0, p32_3 = 0, p32_4 = 0, p32_5 = 0, p32_6 = 0;
    parameter real p23_1 = 0, p23_2 = 0, p23_3 = 0, p23_4 = 0, p23_5 = 0, p23_6 = 0;
    parameter real p14_1 = 0, p14_2 = 0, p14_3 = 0, p14_4 = 0, p14_5 = 0, p14_6 = 0;
    parameter real p05_1 = 0, p05_2 = 0, p05_3 = 0, p05_4 = 0, p05_5 = 0, p05_6 = 0;
    parameter real p70_1 = 0, p70_2 = 0, p70_3 = 0, p70_4 = 0, p70_5 = 0, p70_6 = 0;
    parameter real p61_1 = 0, p61_2 = 0, p61_3 = 0, p61_4 = 0, p61_5 = 0, p61_6 = 0;
    parameter real p52_1 = 0, p52_2 = 0, p52_3 = 0, p52_4 = 0, p52_5 = 0, p52_6 = 0;
    parameter real p43_1 = 0, p43_2 = 0, p43_3 = 0, p43_4 = 0, p43_5 = 0, p43_6 = 0;
    parameter real p34_1 = 0, p34_2 = 0, p34_3 = 0, p34_4 = 0, p34_5 = 0, p34_6 = 0;
    parameter real p25_1 = 0, p25_2 = 0, p25_3 = 0, p25_4 = 0, p25_5 = 0, p25_6 = 0;
    parameter real p16_1 = 0, p16_2 = 0, p16_3 = 0, p16_4 = 0, p16_5 = 0, p16_6 = 0;
    parameter real p07_1 = 0, p07_2 = 0, p07_3 = 0, p07_4 = 0, p07_5 = 0, p07_6 = 0;
    parameter real c_low_1 = 1e-12, c_low_2 = 1e-12, c_low_3 = 1e-12, c_low_4 = 1e-12, c_low_5 = 1e-12, c_low_6 = 1e-12;
    parameter real c_high_1 = 3e-13, c_high_2 = 3e-13, c_high_3 = 3e-13, c_high_4 = 3e-13, c_high_5 = 3e-13, c_high_6 = 3e-13;

    real supply, position, x, y, xc, yc, x2, x3, x4, x5, x6, x7, y2, y3, y4, y5, y6, y7;
    real i_peak, p10, p01, p30, p21, p12, p03, p50, p41, p32, p23, p14, p05, p70, p61, p52, p43, p34, p25, p16, p07;
    real shape, select, c_node;

    `include "table.vams"

    analog begin
        supply = max(V(vgm), 0.05);
        position = 5 * (supply - vgm_1) / (vgm_6 - vgm_1);
        x = V(inp, inn) / supply;
        y = V(out) / supply;
        xc = min(max(x, -swing), swing);
        yc = min(max(y, -swing), swing);
        x2 = xc * xc; x3 = x2 * xc; x4 = x3 * xc; x5 = x4 * xc; x6 = x5 * xc; x7 = x6 * xc;
        y2 = yc * yc; y3 = y2 * yc; y4 = y3 * yc; y5 = y4 * yc; y6 = y5 * yc; y7 = y6 * yc;

        // table lookup at this vgm
        i_peak = exp(table6(position, ln(i_peak_1), ln(i_peak_2), ln(i_peak_3), ln(i_peak_4), ln(i_peak_5), ln(i_peak_6)));
        p10 = table6(position, p10_1, p10_2, p10_3, p10_4, p10_5, p10_6);
        p01 = table6(position, p01_1, p01_2, p01_3, p01_4, p01_5, p01_6);
        p30 = table6(position, p30_1, p30_2, p30_3, p30_4, p30_5, p30_6);
        p21 = table6(position, p21_1, p21_2, p21_3, p21_4, p21_5, p21_6);
        p12 = table6(position, p12_1, p12_2, p12_3, p12_4, p12_5, p12_6);
        p03 = table6(position, p03_1, p03_2, p03_3, p03_4, p03_5, p03_6);
        p50 = table6(position, p50_1, p50_2, p50_3, p50_4, p50_5, p50_6);
        p41 = table6(position, p41_1, p41_2, p41_3, p41_4, p41_5, p41_6);
        p32 = table6(position, p32_1, p32_2, p32_3, p32_4, p32_5, p32_6);
        p23 = table6(position, p23_1, p23_2, p23_3, p23_4, p23_5, p23_6);
        p14 = table6(position, p14_1, p14_2, p14_3, p14_4, p14_5, p14_6);
        p05 = table6(position, p05_1, p05_2, p05_3, p05_4, p05_5, p05_6);
        p70 = table6(position, p70_1, p70_2, p70_3, p70_4, p70_5, p70_6);
        p61 = table6(position, p61_1, p61_2, p61_3, p61_4, p61_5, p61_6);
        p52 = table6(position, p52_1, p52_2, p52_3, p52_4, p52_5, p52_6);
        p43 = table6(position, p43_1, p43_2, p43_3, p43_4, p43_5, p43_6);
        p34 = table6(position, p34_1, p34_2, p34_3, p34_4, p34_5, p34_6);
        p25 = table6(position, p25_1, p25_2, p25_3, p25_4, p25_5, p25_6);
        p16 = table6(position, p16_1, p16_2, p16_3, p16_4, p16_5, p16_6);
        p07 = table6(position, p07_1, p07_2, p07_3, p07_4, p07_5, p07_6);

        shape = p10 * xc + p01 * yc
              + p30 * x3 + p21 * x2*yc + p12 * xc*y2 + p03 * y3
              + p50 * x5 + p41 * x4*yc + p32 * x3*y2 + p23 * x2*y3 + p14 * xc*y4 + p05 * y5
              + p70 * x7 + p61 * x6*yc + p52 * x5*y2 + p43 * x4*y3 + p34 * x3*y4 + p25 * x2*y5 + p16 * xc*y6 + p07 * y7
              + rail_gain * (y - yc);

        // range select
        select = 0.5 * (1 + tanh((V(hi) - vdd / 2) / 0.05));
        c_node = table6(position, c_low_1, c_low_2, c_low_3, c_low_4, c_low_5, c_low_6) * (1 - select)
               + table6(position, c_high_1, c_high_2, c_high_3, c_high_4, c_high_5, c_high_6) * select;
        I(out) <+ ddt(c_node * V(out)) + i_peak * shape;
    end
endmodule
