// lwt_gm behavioural model

`include "disciplines.vams"
`include "constants.vams"

module lwt_gm(inp, inn, outp, outn, cmsp, cmsn, vcm, itune, ibias, vdd, vss);
  inout inp, inn, outp, outn, cmsp, cmsn, vcm, itune, ibias, vdd, vss;
  electrical inp, inn, outp, outn, cmsp, cmsn, vcm, itune, ibias, vdd, vss;
  electrical x1, x2, x3, xc;

  // placeholder defaults

  // tune pin: V = t0 + t1 L + t2 L^2, L = ln(I_t / 1 uA)
  parameter real t0 = 0.55;
  parameter real t1 = 0.04;
  parameter real t2 = 0.0;
  // bias pin: exponential about one point
  parameter real ib0 = 6.5e-6;
  parameter real vb0 = 0.74;
  parameter real nb = 1.5;

  // Gm / I_t = g0 + g1 L + g2 L^2 (1/V), differential current over differential input
  parameter real g0 = 60.0;
  parameter real g1 = -3.0;
  parameter real g2 = 0.0;
  // a3 / a1 = k0 + k1 L + k2 L^2 (1/V^2)
  parameter real k0 = 0.0;
  parameter real k1 = 0.0;
  parameter real k2 = 0.0;
  // input range of the cubic law, past which the transfer is held flat
  parameter real vlim = 0.3;

  // Gm(jw) / Gm, (1 + b1 s + b2 s^2 + b3 s^3) / (1 + a1 s + a2 s^2 + a3 s^3),
  // s in units of w0, fitted at four codes (L = l0..l3) and interpolated
  // linearly in L between neighbours
  parameter real w0 = 1.885e8;
  parameter real l0 = -2.3;
  parameter real l1 = -0.5;
  parameter real l2 = 1.9;
  parameter real l3 = 2.55;
  parameter real a1_0 = 0.0, a1_1 = 0.0, a1_2 = 0.0, a1_3 = 0.0;
  parameter real a2_0 = 0.0, a2_1 = 0.0, a2_2 = 0.0, a2_3 = 0.0;
  parameter real a3_0 = 1e-3, a3_1 = 1e-3, a3_2 = 1e-3, a3_3 = 1e-3;
  parameter real b1_0 = 0.0, b1_1 = 0.0, b1_2 = 0.0, b1_3 = 0.0;
  parameter real b2_0 = 0.0, b2_1 = 0.0, b2_2 = 0.0, b2_3 = 0.0;
  parameter real b3_0 = 0.0, b3_1 = 0.0, b3_2 = 0.0, b3_3 = 0.0;

  // pins, a side; output conductance, output capacitance and the
  // common-mode path's conductance at the same four codes (the
  // conductances interpolated on a log scale)
  parameter real cin = 1e-12;
  parameter real cout_0 = 0.3e-12, cout_1 = 0.3e-12, cout_2 = 0.3e-12, cout_3 = 0.3e-12;
  parameter real gout_0 = 1e-7, gout_1 = 1e-6, gout_2 = 5e-6, gout_3 = 1e-5;
  parameter real gcm_0 = 1e-5, gcm_1 = 1e-4, gcm_2 = 5e-4, gcm_3 = 1e-3;
  parameter real fcm = 5e6;

  analog function real pwl4;
    input x, x0, x1, x2, x3, y0, y1, y2, y3;
    real x, x0, x1, x2, x3, y0, y1, y2, y3;
    begin
      if (x <= x1)
        pwl4 = y0 + (min(max(x, x0), x1) - x0) / (x1 - x0) * (y1 - y0);
      else if (x <= x2)
        pwl4 = y1 + (x - x1) / (x2 - x1) * (y2 - y1);
      else
        pwl4 = y2 + (min(x, x3) - x2) / (x3 - x2) * (y3 - y2);
    end
  endfunction

  real gout, cout, gcm, vt, l, lpin, vpin, it, gm, k3, u, un, a1, a2, a3, b1, b2, b3, tau, y, vb;

  analog begin
    vt = $vt;
    tau = 1.0 / w0;

    // tune current from the tune pin's voltage; under the fitted range
    // the law goes on as an exponential with the slope at its end
    lpin = l0 - 1.0;
    vpin = t0 + t1 * lpin + t2 * lpin * lpin;
    if (V(itune, vss) < vpin)
      l = lpin + (V(itune, vss) - vpin) / (t1 + 2.0 * t2 * lpin);
    else if (abs(t2) > 1e-9)
      l = (-t1 + sqrt(max(t1 * t1 - 4.0 * t2 * (t0 - V(itune, vss)), 0.0))) / (2.0 * t2);
    else
      l = (V(itune, vss) - t0) / t1;
    it = 1e-6 * exp(min(l, 10.0));
    I(itune, vss) <+ it;
    l = min(max(l, l0 - 0.7), l3 + 0.3);

    // bias pin
    vb = min(V(ibias, vss) - vb0, 20.0 * nb * vt);
    I(ibias, vss) <+ ib0 * exp(vb / (nb * vt));

    // static transfer
    gm = 1e-6 * exp(l) * (g0 + g1 * l + g2 * l * l);
    k3 = k0 + k1 * l + k2 * l * l;
    u = min(max(V(inp, inn), -vlim), vlim);
    un = u + k3 * u * u * u;

    // Gm(jw): controllable form on x1..x3 (x2, x3: derivatives of x1 in units of tau)
    a1 = pwl4(l, l0, l1, l2, l3, a1_0, a1_1, a1_2, a1_3);
    a2 = pwl4(l, l0, l1, l2, l3, a2_0, a2_1, a2_2, a2_3);
    a3 = pwl4(l, l0, l1, l2, l3, a3_0, a3_1, a3_2, a3_3);
    b1 = pwl4(l, l0, l1, l2, l3, b1_0, b1_1, b1_2, b1_3);
    b2 = pwl4(l, l0, l1, l2, l3, b2_0, b2_1, b2_2, b2_3);
    b3 = pwl4(l, l0, l1, l2, l3, b3_0, b3_1, b3_2, b3_3);
    gout = exp(pwl4(l, l0, l1, l2, l3, ln(gout_0), ln(gout_1), ln(gout_2), ln(gout_3)));
    gcm = exp(pwl4(l, l0, l1, l2, l3, ln(gcm_0), ln(gcm_1), ln(gcm_2), ln(gcm_3)));
    cout = pwl4(l, l0, l1, l2, l3, cout_0, cout_1, cout_2, cout_3);

    I(x1) <+ tau * ddt(V(x1)) - V(x2);
    I(x2) <+ tau * ddt(V(x2)) - V(x3);
    I(x3) <+ ddt(tau * V(x3)) + (a2 * V(x3) + a1 * V(x2) + V(x1) - un) / a3;
    y = V(x1) + b1 * V(x2) + b2 * V(x3) + b3 / a3 * (un - V(x1) - a1 * V(x2) - a2 * V(x3));

    // output current, half the differential current into each side
    I(outp, vss) <+ -0.5 * gm * y;
    I(outn, vss) <+ 0.5 * gm * y;

    // output conductance, differential
    I(outp, outn) <+ 0.5 * gout * V(outp, outn);

    // common-mode restoring path
    I(xc) <+ ddt(V(xc)) / (2.0 * `M_PI * fcm) + V(xc) - (0.5 * (V(cmsp) + V(cmsn)) - V(vcm));
    I(outp, vss) <+ gcm * V(xc);
    I(outn, vss) <+ gcm * V(xc);

    // pin capacitances
    I(inp, vss) <+ cin * ddt(V(inp, vss));
    I(inn, vss) <+ cin * ddt(V(inn, vss));
    I(outp, vss) <+ ddt(cout * V(outp, vss));
    I(outn, vss) <+ ddt(cout * V(outn, vss));
  end
endmodule
