// lwt_gm behavioural model

`include "disciplines.vams"
`include "constants.vams"

module lwt_gm(inp, inn, outp, outn, cmsp, cmsn, vcm, itune, ibias, vdd, vss);
  inout inp, inn, outp, outn, cmsp, cmsn, vcm, itune, ibias, vdd, vss;
  electrical inp, inn, outp, outn, cmsp, cmsn, vcm, itune, ibias, vdd, vss;
  electrical x1, x2, x3, xc;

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
  // s in units of w0; lo at the lowest code's L = llo, hi at lhi, and
  // interpolated linearly in L between them
  parameter real w0 = 1.885e8;
  parameter real llo = -2.3;
  parameter real lhi = 2.55;
  parameter real a1lo = 0.0;
  parameter real a2lo = 0.0;
  parameter real a3lo = 1e-3;
  parameter real b1lo = 0.0;
  parameter real b2lo = 0.0;
  parameter real b3lo = 0.0;
  parameter real a1hi = 0.0;
  parameter real a2hi = 0.0;
  parameter real a3hi = 1e-3;
  parameter real b1hi = 0.0;
  parameter real b2hi = 0.0;
  parameter real b3hi = 0.0;

  // pins, a side; output conductance and capacitance at both ends,
  // interpolated like Gm(jw) (the conductance on a log scale)
  parameter real cin = 1e-12;
  parameter real coutlo = 0.3e-12;
  parameter real couthi = 0.3e-12;
  parameter real goutlo = 1e-7;
  parameter real gouthi = 1e-5;
  // common-mode restoring path to vcm, a side, with its pole
  parameter real gcmlo = 1e-5;
  parameter real gcmhi = 1e-3;
  parameter real fcm = 5e6;

  real gout, cout, gcm, vt, l, lpin, vpin, it, gm, k3, u, un, r, a1, a2, a3, b1, b2, b3, tau, y, vb;

  analog begin
    vt = $vt;
    tau = 1.0 / w0;

    // tune current from the tune pin's voltage; under the fitted range
    // the law goes on as an exponential with the slope at its end
    lpin = llo - 1.0;
    vpin = t0 + t1 * lpin + t2 * lpin * lpin;
    if (V(itune, vss) < vpin)
      l = lpin + (V(itune, vss) - vpin) / (t1 + 2.0 * t2 * lpin);
    else if (abs(t2) > 1e-9)
      l = (-t1 + sqrt(max(t1 * t1 - 4.0 * t2 * (t0 - V(itune, vss)), 0.0))) / (2.0 * t2);
    else
      l = (V(itune, vss) - t0) / t1;
    it = 1e-6 * exp(min(l, 10.0));
    I(itune, vss) <+ it;
    l = min(max(l, llo - 0.7), lhi + 0.3);

    // bias pin
    vb = min(V(ibias, vss) - vb0, 20.0 * nb * vt);
    I(ibias, vss) <+ ib0 * exp(vb / (nb * vt));

    // static transfer
    gm = 1e-6 * exp(l) * (g0 + g1 * l + g2 * l * l);
    k3 = k0 + k1 * l + k2 * l * l;
    u = min(max(V(inp, inn), -vlim), vlim);
    un = u + k3 * u * u * u;

    // Gm(jw): controllable form on x1..x3 (x2, x3: derivatives of x1 in units of tau)
    r = min(max((l - llo) / (lhi - llo), 0.0), 1.0);
    a1 = a1lo + r * (a1hi - a1lo);
    a2 = a2lo + r * (a2hi - a2lo);
    a3 = a3lo + r * (a3hi - a3lo);
    b1 = b1lo + r * (b1hi - b1lo);
    b2 = b2lo + r * (b2hi - b2lo);
    b3 = b3lo + r * (b3hi - b3lo);
    gout = exp(ln(goutlo) + r * (ln(gouthi) - ln(goutlo)));
    gcm = exp(ln(gcmlo) + r * (ln(gcmhi) - ln(gcmlo)));
    cout = coutlo + r * (couthi - coutlo);
    I(x1) <+ tau * ddt(V(x1)) - V(x2);
    I(x2) <+ tau * ddt(V(x2)) - V(x3);
    I(x3) <+ a3 * tau * ddt(V(x3)) + a2 * V(x3) + a1 * V(x2) + V(x1) - un;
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
    I(outp, vss) <+ cout * ddt(V(outp, vss));
    I(outn, vss) <+ cout * ddt(V(outn, vss));
  end
endmodule
