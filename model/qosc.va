`include "constants.vams"
`include "disciplines.vams"

// Tables are six points each, because OpenVAF has no arrays. Between points
// the value is linear, and beyond the end points it is extrapolated.
`define VGM_POINTS vgm_1, vgm_2, vgm_3, vgm_4, vgm_5, vgm_6

// REGULATOR
// vgm against vctrl as simulated on the regulator with the core as its load,
// at six control voltages from the bottom to the top of the control range,
// so the divider gain and the dropout near the top are both in the table.

module qosc_regulator(vctrl, vgm);
    inout vctrl, vgm;
    electrical vctrl, vgm;

    parameter real vctrl_bottom = 0.25;
    parameter real vctrl_top = 0.675;
    parameter real vgm_1 = 0.5, vgm_2 = 0.67, vgm_3 = 0.84, vgm_4 = 1.01, vgm_5 = 1.18, vgm_6 = 1.35;

    real step;

    analog function real line6;
        input x, x1, dx, y1, y2, y3, y4, y5, y6;
        real x, x1, dx, y1, y2, y3, y4, y5, y6, position;
        begin
            position = (x - x1) / dx;
            if (position < 1)
                line6 = y1 + (y2 - y1) * position;
            else if (position < 2)
                line6 = y2 + (y3 - y2) * (position - 1);
            else if (position < 3)
                line6 = y3 + (y4 - y3) * (position - 2);
            else if (position < 4)
                line6 = y4 + (y5 - y4) * (position - 3);
            else
                line6 = y5 + (y6 - y5) * (position - 4);
        end
    endfunction

    analog begin
        step = (vctrl_top - vctrl_bottom) / 5;
        V(vgm) <+ line6(V(vctrl), vctrl_bottom, step, vgm_1, vgm_2, vgm_3, vgm_4, vgm_5, vgm_6);
    end
endmodule

// INTEGRATOR
// Differential output current of one Nauta transconductor against its
// differential input x and output y, both as fractions of vgm, into the node
// capacitance of the selected range:
//
//   C dV(out)/dt = -gm vgm P(x, y)
//   P = x + a3 x^3 + a5 x^5 + a7 x^7                 transfer
//     + b1 y + b3 y^3 + b5 y^5 + b7 y^7               output (b1 < 0 starts it)
//     + c12 x y^2 + c21 x^2 y                         triode interaction
//
// gm is the small-signal transconductance at the trip point. Every
// coefficient is a table over six values of vgm, fitted from DC sweeps of the
// core with its common mode left free. gm is interpolated on a log scale,
// because at the slow corners the bottom of the range is in weak inversion.

module nauta_integrator(inp, inn, out, vgm, hi);
    inout inp, inn, out, vgm, hi;
    electrical inp, inn, out, vgm, hi;

    parameter real vdd = 1.8;
    parameter real swing = 1.1;         // fitted span of x and y
    parameter real rail_gain = 20;      // beyond the span, a stiff clamp in units of gm
    parameter real vgm_1 = 0.5, vgm_2 = 0.67, vgm_3 = 0.84, vgm_4 = 1.01, vgm_5 = 1.18, vgm_6 = 1.35;
    parameter real gm_1 = 1e-4, gm_2 = 1e-4, gm_3 = 1e-4, gm_4 = 1e-4, gm_5 = 1e-4, gm_6 = 1e-4;
    parameter real a3_1 = 0, a3_2 = 0, a3_3 = 0, a3_4 = 0, a3_5 = 0, a3_6 = 0;
    parameter real a5_1 = 0, a5_2 = 0, a5_3 = 0, a5_4 = 0, a5_5 = 0, a5_6 = 0;
    parameter real a7_1 = 0, a7_2 = 0, a7_3 = 0, a7_4 = 0, a7_5 = 0, a7_6 = 0;
    parameter real b1_1 = 0, b1_2 = 0, b1_3 = 0, b1_4 = 0, b1_5 = 0, b1_6 = 0;
    parameter real b3_1 = 0, b3_2 = 0, b3_3 = 0, b3_4 = 0, b3_5 = 0, b3_6 = 0;
    parameter real b5_1 = 0, b5_2 = 0, b5_3 = 0, b5_4 = 0, b5_5 = 0, b5_6 = 0;
    parameter real b7_1 = 0, b7_2 = 0, b7_3 = 0, b7_4 = 0, b7_5 = 0, b7_6 = 0;
    parameter real c12_1 = 0, c12_2 = 0, c12_3 = 0, c12_4 = 0, c12_5 = 0, c12_6 = 0;
    parameter real c21_1 = 0, c21_2 = 0, c21_3 = 0, c21_4 = 0, c21_5 = 0, c21_6 = 0;
    parameter real c_low_1 = 1e-12, c_low_2 = 1e-12, c_low_3 = 1e-12, c_low_4 = 1e-12, c_low_5 = 1e-12, c_low_6 = 1e-12;
    parameter real c_high_1 = 3e-13, c_high_2 = 3e-13, c_high_3 = 3e-13, c_high_4 = 3e-13, c_high_5 = 3e-13, c_high_6 = 3e-13;

    real supply, x, y, xc, yc, gm, a3, a5, a7, b1, b3, b5, b7, c12, c21, c_low, c_high;
    real shape, select, c_node;

    analog function real table6;
        input x, x1, x2, x3, x4, x5, x6, y1, y2, y3, y4, y5, y6;
        real x, x1, x2, x3, x4, x5, x6, y1, y2, y3, y4, y5, y6;
        begin
            if (x < x2)
                table6 = y1 + (y2 - y1) * (x - x1) / (x2 - x1);
            else if (x < x3)
                table6 = y2 + (y3 - y2) * (x - x2) / (x3 - x2);
            else if (x < x4)
                table6 = y3 + (y4 - y3) * (x - x3) / (x4 - x3);
            else if (x < x5)
                table6 = y4 + (y5 - y4) * (x - x4) / (x5 - x4);
            else
                table6 = y5 + (y6 - y5) * (x - x5) / (x6 - x5);
        end
    endfunction

    analog function real limited;
        input value, bound;
        real value, bound;
        begin
            limited = min(max(value, -bound), bound);
        end
    endfunction

    analog begin
        supply = max(V(vgm), 0.05);
        x = V(inp, inn) / supply;
        y = V(out) / supply;
        xc = limited(x, swing);
        yc = limited(y, swing);

        // table lookup at this vgm
        gm = exp(table6(supply, `VGM_POINTS, ln(gm_1), ln(gm_2), ln(gm_3), ln(gm_4), ln(gm_5), ln(gm_6)));
        a3 = table6(supply, `VGM_POINTS, a3_1, a3_2, a3_3, a3_4, a3_5, a3_6);
        a5 = table6(supply, `VGM_POINTS, a5_1, a5_2, a5_3, a5_4, a5_5, a5_6);
        a7 = table6(supply, `VGM_POINTS, a7_1, a7_2, a7_3, a7_4, a7_5, a7_6);
        b1 = table6(supply, `VGM_POINTS, b1_1, b1_2, b1_3, b1_4, b1_5, b1_6);
        b3 = table6(supply, `VGM_POINTS, b3_1, b3_2, b3_3, b3_4, b3_5, b3_6);
        b5 = table6(supply, `VGM_POINTS, b5_1, b5_2, b5_3, b5_4, b5_5, b5_6);
        b7 = table6(supply, `VGM_POINTS, b7_1, b7_2, b7_3, b7_4, b7_5, b7_6);
        c12 = table6(supply, `VGM_POINTS, c12_1, c12_2, c12_3, c12_4, c12_5, c12_6);
        c21 = table6(supply, `VGM_POINTS, c21_1, c21_2, c21_3, c21_4, c21_5, c21_6);
        c_low = table6(supply, `VGM_POINTS, c_low_1, c_low_2, c_low_3, c_low_4, c_low_5, c_low_6);
        c_high = table6(supply, `VGM_POINTS, c_high_1, c_high_2, c_high_3, c_high_4, c_high_5, c_high_6);

        shape = xc + a3 * pow(xc, 3) + a5 * pow(xc, 5) + a7 * pow(xc, 7)
              + b1 * yc + b3 * pow(yc, 3) + b5 * pow(yc, 5) + b7 * pow(yc, 7)
              + c12 * xc * yc * yc + c21 * xc * xc * yc
              + rail_gain * (y - yc);

        // range select
        select = 0.5 * (1 + tanh((V(hi) - vdd / 2) / 0.05));
        c_node = c_low + select * (c_high - c_low);

        I(out) <+ ddt(c_node * V(out)) + gm * supply * shape;
    end
endmodule
