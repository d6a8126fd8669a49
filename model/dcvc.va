// Differential current voltage conveyor, balanced

`include "disciplines.vams"
`include "constants.vams"

module dcvc(x1, x2, zp, zn, op, on, vcm, ib, vdd, vss);
    inout x1, x2, zp, zn, op, on, vcm, ib, vdd, vss;
    electrical x1, x2, zp, zn, op, on, vcm, ib, vdd, vss;
    electrical ni, nvp, nvn, ncm, nx1, nx2;

    // current gain alpha(s) = alpha_o / (1 + s/p_i), one value a Z output
    (*type="instance"*) parameter real alpha_p = 1.0 from (0:2);
    (*type="instance"*) parameter real alpha_n = 1.0 from (0:2);
    (*type="instance"*) parameter real p_i = 10e6 from (0:inf);

    // voltage gain beta(s) = beta_o / (1 + s/p_v), one value a buffer
    (*type="instance"*) parameter real beta_p = 1.0 from (0:2);
    (*type="instance"*) parameter real beta_n = 1.0 from (0:2);
    (*type="instance"*) parameter real p_v = 20e6 from (0:inf);

    // port impedances: Zx = z_x + s l_x at X, R_Z and CpZ at Z, R_out at O
    (*type="instance"*) parameter real z_x = 40 from [0:inf);
    (*type="instance"*) parameter real l_x = 0 from [0:inf);
    (*type="instance"*) parameter real r_z = 10e6 from (0:inf);
    (*type="instance"*) parameter real c_pz = 12e-12 from [0:inf);
    (*type="instance"*) parameter real r_out = 10 from (0:inf);

    // Z common-mode loop: g_cm / (1 + s/p_cm) from the output common mode into each Z node
    (*type="instance"*) parameter real g_cm = 20e-6 from [0:inf);
    (*type="instance"*) parameter real p_cm = 1e6 from (0:inf);

    // bias pin load
    (*type="instance"*) parameter real r_b = 100e3 from (0:inf);

    // scale of the internal pole nodes
    parameter real r_0 = 1e3 from (0:inf);

    branch (x1, vcm) bx1;
    branch (x2, vcm) bx2;
    branch (op, vcm) bop;
    branch (on, vcm) bon;

    real i_d;

    analog begin
        // X ports follow vcm through Zx = z_x + s l_x (equation 1 with its error)
        // Each port is a conductance 1/z_x driven by its voltage through the l_x/z_x pole.
        I(nx1) <+ V(nx1) / r_0 + l_x / (z_x * r_0) * ddt(V(nx1)) - V(bx1) / r_0;
        I(nx2) <+ V(nx2) / r_0 + l_x / (z_x * r_0) * ddt(V(nx2)) - V(bx2) / r_0;
        I(bx1) <+ V(nx1) / z_x;
        I(bx2) <+ V(nx2) / z_x;
        i_d = (V(nx1) - V(nx2)) / z_x;

        // current follower pole, V(ni) = r_0 (I_X1 - I_X2) / (1 + s/p_i)
        I(ni) <+ V(ni) / r_0 + ddt(V(ni)) / (`M_TWO_PI * p_i * r_0) - i_d;

        // Z outputs, equation 37 for each, with R_Z and CpZ
        I(zp, vss) <+ -alpha_p * V(ni) / r_0;
        I(zn, vss) <+ alpha_n * V(ni) / r_0;
        I(zp, vcm) <+ V(zp, vcm) / r_z;
        I(zn, vcm) <+ V(zn, vcm) / r_z;
        I(zp, vss) <+ c_pz * ddt(V(zp, vss));
        I(zn, vss) <+ c_pz * ddt(V(zn, vss));

        // voltage follower poles, equation 38 for each buffer
        I(nvp) <+ V(nvp) / r_0 + ddt(V(nvp)) / (`M_TWO_PI * p_v * r_0) - beta_p * V(zp, vcm) / r_0;
        I(nvn) <+ V(nvn) / r_0 + ddt(V(nvn)) / (`M_TWO_PI * p_v * r_0) - beta_n * V(zn, vcm) / r_0;

        // outputs, equation 36 for each, with R_out
        I(bop) <+ (V(bop) - V(nvp)) / r_out;
        I(bon) <+ (V(bon) - V(nvn)) / r_out;

        // Z common-mode loop, a high output common mode sinks equal currents from Z+ and Z-
        I(ncm) <+ V(ncm) / r_0 + ddt(V(ncm)) / (`M_TWO_PI * p_cm * r_0) - (V(op, vcm) + V(on, vcm)) / (2 * r_0);
        I(zp, vss) <+ g_cm * V(ncm);
        I(zn, vss) <+ g_cm * V(ncm);

        // bias pin
        I(ib, vss) <+ V(ib, vss) / r_b;
    end
endmodule
