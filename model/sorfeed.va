// ----------------------------------------------------------------------------
// sorfeed.va    Two-pole closed-loop model of sorfeed
// ----------------------------------------------------------------------------
// The S-parameters follow the two-pole form of the National Taiwan University
// report on HBT IF integrated circuits, year 1, section 3.4, with every root
// given in Hz as a root of its factor (a pole at -2*pi*10 GHz is p1r = -10e9).

`include "constants.vams"
`include "disciplines.vams"

// Relative slack on the imaginary parts of a pair's sum and product
`define PAIR_SLACK 1e-9

module sorfeed2p(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;

    // Response of 1/D(s) to each incident wave, and its derivative scaled by
    // the pole frequency, so both stay near the wave amplitude
    electrical u1, du1, u2, du2;

    // ---- Parameters ---------------------------------------------------------
    parameter real z0   = 50     from (0:inf);
    parameter real s21  = 1;

    parameter real p1r  = -10e9  from (-inf:0);
    parameter real p1i  = 0;
    parameter real p2r  = -10e9  from (-inf:0);
    parameter real p2i  = 0;

    parameter real rin  = 50     from (0:inf);
    parameter real z1r  = -10e9;
    parameter real z1i  = 0;
    parameter real z2r  = -10e9;
    parameter real z2i  = 0;

    parameter real rout = 50     from (0:inf);
    parameter real z3r  = -10e9;
    parameter real z3i  = 0;
    parameter real z4r  = -10e9;
    parameter real z4i  = 0;

    real pole_sum, pole_product, zero1_sum, zero1_product, zero2_sum, zero2_product;
    real gamma_in, gamma_out, tau, damping;
    real lin1, quad1, lin2, quad2, direct1, direct2;
    real rest1, rest2, a1, a2;

    analog begin
        // ---- Root pairs -----------------------------------------------------
        // A pair is accepted when its sum and product are real, which holds
        // for two real roots or a conjugate pair and for nothing else.
        if (abs(p1i + p2i) > `PAIR_SLACK * (hypot(p1r, p1i) + hypot(p2r, p2i))
            || abs(p1r * p2i + p1i * p2r) > `PAIR_SLACK * hypot(p1r, p1i) * hypot(p2r, p2i))
            $fatal(1, "sorfeed2p: poles %g%+gj and %g%+gj Hz are neither real nor a conjugate pair",
                   p1r, p1i, p2r, p2i);
        if (abs(z1i + z2i) > `PAIR_SLACK * (hypot(z1r, z1i) + hypot(z2r, z2i))
            || abs(z1r * z2i + z1i * z2r) > `PAIR_SLACK * hypot(z1r, z1i) * hypot(z2r, z2i))
            $fatal(1, "sorfeed2p: S11 zeros %g%+gj and %g%+gj Hz are neither real nor a conjugate pair",
                   z1r, z1i, z2r, z2i);
        if (abs(z3i + z4i) > `PAIR_SLACK * (hypot(z3r, z3i) + hypot(z4r, z4i))
            || abs(z3r * z4i + z3i * z4r) > `PAIR_SLACK * hypot(z3r, z3i) * hypot(z4r, z4i))
            $fatal(1, "sorfeed2p: S22 zeros %g%+gj and %g%+gj Hz are neither real nor a conjugate pair",
                   z3r, z3i, z4r, z4i);
        if (hypot(z1r, z1i) == 0 || hypot(z2r, z2i) == 0 || hypot(z3r, z3i) == 0 || hypot(z4r, z4i) == 0)
            $fatal(1, "sorfeed2p: a zero of S11 or S22 lies at 0 Hz");

        pole_sum      = p1r + p2r;
        pole_product  = p1r * p2r - p1i * p2i;
        zero1_sum     = z1r + z2r;
        zero1_product = z1r * z2r - z1i * z2i;
        zero2_sum     = z3r + z4r;
        zero2_product = z3r * z4r - z3i * z4i;

        // ---- Normalised coefficients ----------------------------------------
        // Time runs in units of 1/wn with wn = 2*pi*sqrt(P1 P2), so
        // D = 1 + 2 zeta s + s^2 and N = 1 + lin s + quad s^2.
        tau     = 1 / (`M_TWO_PI * sqrt(pole_product));
        damping = -pole_sum / (2 * sqrt(pole_product));
        lin1    = -zero1_sum / zero1_product * sqrt(pole_product);
        quad1   = pole_product / zero1_product;
        lin2    = -zero2_sum / zero2_product * sqrt(pole_product);
        quad2   = pole_product / zero2_product;

        gamma_in  = (rin - z0) / (rin + z0);
        gamma_out = (rout - z0) / (rout + z0);

        // S11 and S22 at infinite frequency. At -1 the incident wave is not
        // defined by the port voltage, so such a port is refused.
        direct1 = gamma_in * quad1;
        direct2 = gamma_out * quad2;
        if (abs(1 + direct1) < 1e-9)
            $fatal(1, "sorfeed2p: S11 tends to -1 at high frequency, port 1 cannot be built");
        if (abs(1 + direct2) < 1e-9)
            $fatal(1, "sorfeed2p: S22 tends to -1 at high frequency, port 2 cannot be built");

        // ---- Incident waves -------------------------------------------------
        // b = Gamma N u with s^2 u = a - u - 2 zeta s u, solved for a with
        // a = V - b at port 1 and a = V - b - s21 u1 at port 2
        rest1 = (1 - quad1) * V(u1, gnd) + (lin1 - 2 * quad1 * damping) * V(du1, gnd);
        rest2 = (1 - quad2) * V(u2, gnd) + (lin2 - 2 * quad2 * damping) * V(du2, gnd);
        a1 = (V(in, gnd) - gamma_in * rest1) / (1 + direct1);
        a2 = (V(out, gnd) - s21 * V(u1, gnd) - gamma_out * rest2) / (1 + direct2);

        // ---- State equations, D(s) u = a ------------------------------------
        I(u1, gnd)  <+ tau * ddt(V(u1, gnd)) - V(du1, gnd);
        I(du1, gnd) <+ tau * ddt(V(du1, gnd)) + 2 * damping * V(du1, gnd) + V(u1, gnd) - a1;
        I(u2, gnd)  <+ tau * ddt(V(u2, gnd)) - V(du2, gnd);
        I(du2, gnd) <+ tau * ddt(V(du2, gnd)) + 2 * damping * V(du2, gnd) + V(u2, gnd) - a2;

        // ---- Ports ----------------------------------------------------------
        // z0 in series with 2b, written as its Norton equivalent
        I(in, gnd)  <+ (2 * a1 - V(in, gnd)) / z0;
        I(out, gnd) <+ (2 * a2 - V(out, gnd)) / z0;
    end
endmodule
