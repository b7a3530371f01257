// =============================================================================
// lna.va  behavioural model of the LNA chain
// =============================================================================

`include "disciplines.vams"
`include "constants.vams"

// Stage: u = a1 x + a3 x^3 + (b3 / w3) d(x^3)/dt, y = H(s) u,
// H(s) = (1 + s/wz) / (1 + s/wp).
// b3 is the part of the cubic term in quadrature with the input at f3: the
// phase that a stage's gain turns through as its swing grows (AM-PM), from
// the charge of its nonlinear capacitances. The derivative is taken through a
// pole at fd, as (x^3 - c) / tau(fd) with c = x^3 / (1 + s tau(fd)): a bare
// ddt of x^3, in a stage whose zero has no pole, stalled the transient at
// 4 GHz (timestep too small). u is a current into a 1 ohm node; y is u
// into a 1 ohm node with C = 1/wp, and the zero is the ddt term on u.
`define STAGE(x, c, u, y, a1, a3, b3, fp, fz) \
    I(c, gnd) <+ V(c, gnd) + tau(fd) * ddt(V(c, gnd)) - (x) * (x) * (x); \
    I(u, gnd) <+ V(u, gnd) - a1 * (x) - a3 * (x) * (x) * (x) \
                 - b3 * tau(f3) / tau(fd) * ((x) * (x) * (x) - V(c, gnd)); \
    I(y, gnd) <+ V(y, gnd) + tau(fp) * ddt(V(y, gnd)) \
                 - V(u, gnd) - tau(fz) * ddt(V(u, gnd));

module lna(rfin, rfout, gnd);

    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;

    // -------------------------------------------------------------------------
    // Internal nodes
    // -------------------------------------------------------------------------
    electrical shunt;                    // lin current, 1 V per A
    electrical noisy;                    // V(rfin) plus en
    electrical c0, c1, c2, c3, c4, c5;   // smoothed cubes
    electrical u0, u1, u2, u3, u4, u5;   // stage nonlinearities
    electrical y0, y1, y2, y3, y4, y5;   // stage outputs

    // -------------------------------------------------------------------------
    // Input and output
    // -------------------------------------------------------------------------
    parameter real rin  = 50.0  from (0:inf);
    parameter real cin  = 0.0   from [0:inf);
    parameter real lin  = 0.0   from [0:inf);
    parameter real en   = 0.0   from [0:inf);
    parameter real rout = 50.0  from (0:inf);
    parameter real cout = 0.0   from [0:inf);

    // -------------------------------------------------------------------------
    // Stages: 0 match, 1 to 4 cells, 5 buffer
    // -------------------------------------------------------------------------
    parameter real a1_0 = 1.0, a1_1 = 1.0, a1_2 = 1.0,
                   a1_3 = 1.0, a1_4 = 1.0, a1_5 = 1.0;
    parameter real a3_0 = 0.0, a3_1 = 0.0, a3_2 = 0.0,
                   a3_3 = 0.0, a3_4 = 0.0, a3_5 = 0.0;
    parameter real b3_0 = 0.0, b3_1 = 0.0, b3_2 = 0.0,
                   b3_3 = 0.0, b3_4 = 0.0, b3_5 = 0.0;
    // frequency at which b3 is fitted, where its term is in quadrature
    parameter real f3 = 2.4e9 from (0:inf);
    // pole of the quadrature term's derivative: 0.14 degrees at f3
    parameter real fd = 1e12 from (0:inf);
    parameter real fp_0 = 0.0 from [0:inf), fp_1 = 0.0 from [0:inf),
                   fp_2 = 0.0 from [0:inf), fp_3 = 0.0 from [0:inf),
                   fp_4 = 0.0 from [0:inf), fp_5 = 0.0 from [0:inf);
    // a negative fz is a right-half-plane zero (gate-drain feedthrough)
    parameter real fz_0 = 0.0, fz_1 = 0.0, fz_2 = 0.0,
                   fz_3 = 0.0, fz_4 = 0.0, fz_5 = 0.0;

    // 1 / (2 pi f), or 0 for no pole or zero
    analog function real tau;
        input frequency;
        real frequency;
        tau = (frequency != 0.0) ? 1.0 / (2.0 * `M_PI * frequency) : 0.0;
    endfunction

    analog begin

        // input admittance
        I(rfin, gnd) <+ V(rfin, gnd) / rin + cin * ddt(V(rfin, gnd));
        if (lin > 0.0) begin
            I(rfin, gnd)  <+ V(shunt, gnd);
            I(shunt, gnd) <+ lin * ddt(V(shunt, gnd)) - V(rfin, gnd);
        end else begin
            I(shunt, gnd) <+ V(shunt, gnd);
        end

        // input-referred noise voltage
        I(noisy, gnd) <+ V(noisy, gnd) - V(rfin, gnd);
        I(noisy, gnd) <+ white_noise(en * en, "en");

        // stages
        `STAGE(V(noisy, gnd), c0, u0, y0, a1_0, a3_0, b3_0, fp_0, fz_0)
        `STAGE(V(y0, gnd), c1, u1, y1, a1_1, a3_1, b3_1, fp_1, fz_1)
        `STAGE(V(y1, gnd), c2, u2, y2, a1_2, a3_2, b3_2, fp_2, fz_2)
        `STAGE(V(y2, gnd), c3, u3, y3, a1_3, a3_3, b3_3, fp_3, fz_3)
        `STAGE(V(y3, gnd), c4, u4, y4, a1_4, a3_4, b3_4, fp_4, fz_4)
        `STAGE(V(y4, gnd), c5, u5, y5, a1_5, a3_5, b3_5, fp_5, fz_5)

        // output: y5 behind rout, cout to gnd
        I(rfout, gnd) <+ (V(rfout, gnd) - V(y5, gnd)) / rout
                         + cout * ddt(V(rfout, gnd));
    end

endmodule
