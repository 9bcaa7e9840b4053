`include "constants.vams"
`include "disciplines.vams"

// PHASE SHIFTER
// The differential output is the weighted sum of the I and Q inputs:
//
//   v(ps) = w_i g_i (v_i + tau_i dv_i/dt) + w_q g_q (v_q + tau_q dv_q/dt)
//
// w_i and w_q are the signed unit counts that the logic selects for a code
// (the sign is the axis sign), g the gain of one unit and tau the phase of
// one unit at the frequency of the fit, both per axis and per sign, because
// the direct and crossed pairs are separate devices. tau > 0 is a lead. The
// fit is made at one input amplitude and one frequency, from transistor runs
// of the phase shifter at the same corner with one axis selected. The
// limiter after the sum enters g as its gain at that amplitude, so the
// model's amplitude over the codes carries the sum's ripple, which the
// limiter flattens in the circuit.

module vps_model(ip, in, qp, qn, ps_p, ps_n);
    inout ip, in, qp, qn, ps_p, ps_n;
    electrical ip, in, qp, qn, ps_p, ps_n;

    parameter integer w_i = 32 from [-32:32];
    parameter integer w_q = 0 from [-32:32];
    parameter real g_i_pos = 0.04, g_i_neg = 0.04, g_q_pos = 0.04, g_q_neg = 0.04;
    parameter real tau_i_pos = 0, tau_i_neg = 0, tau_q_pos = 0, tau_q_neg = 0;
    parameter real vcm = 1.5;

    real g_i, g_q, tau_i, tau_q, v_i, v_q, v_ps;

    analog begin
        g_i = w_i < 0 ? g_i_neg : g_i_pos;
        tau_i = w_i < 0 ? tau_i_neg : tau_i_pos;
        g_q = w_q < 0 ? g_q_neg : g_q_pos;
        tau_q = w_q < 0 ? tau_q_neg : tau_q_pos;

        v_i = V(ip, in);
        v_q = V(qp, qn);
        v_ps = w_i * g_i * (v_i + tau_i * ddt(v_i)) + w_q * g_q * (v_q + tau_q * ddt(v_q));

        V(ps_p) <+ vcm + v_ps / 2;
        V(ps_n) <+ vcm - v_ps / 2;
    end
endmodule
