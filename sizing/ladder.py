"""Node capacitors and lead resistors of lwt_lpf3 from the measured cell.

Run: python3 sizing/ladder.py   (make sizing-first-cut)

1. Characterise one lwt_gm at the typical corner, at full code and at
   code 0, as a differential two-port: Gm(jw) (output current into held
   outputs per input volt), the output admittance Yo(jw) per side (with
   its CMFB sensing its own outputs, as in the ladder) and the input
   admittance Yi(jw) per side. Pins are fed as in the filter: itune I_t/8,
   ibias 5 uA, vcm 0.25 V (test sources of this characterisation only).
2. Solve the ladder (doubly terminated, C1 = 1, L2 = 2, C3 = 1, two input
   cells) per frequency with those measured admittances:
     Y1 V1 = Gm (2 Vin - V1 - V2),  Y2 V2 = Gm (V1 - V3),  Y3 V3 = Gm (V2 - V3)
   Yk = MIM branch (R_lead + 1/(jw C)) + the cells' pins + wire (+ 1 pF PGA
   load on node 3).
3. Choose C1..C3 and the lead resistors so that the full-code response is
   closest to a third-order Butterworth at the target cutoff (least worst
   dB error from 1 MHz to 1.5 fc, with at least 18 dB at twice the target). The cell's core loop gives Gm(jw) an
   excess phase of about 30 deg at 30 MHz (doc/notes/core-loop-speed.md):
   with it, a terminating cell acts as a negative capacitance of about
   Gm tau at its node and the gyrator gets a negative series resistance,
   so the chosen values are not those of the ideal ladder (Cu, 2 Cu, Cu).
4. Print the MIM W x L (2.03 fF/um2, square) and res_high_po lengths
   (W = 1 um) to write into cells/lwt_lpf3.spice, and the predicted
   cutoff, peaking and attenuation at twice the cutoff at both end codes.

These figures come from the schematic (block runs) and a linear model of
the ladder; the filter's own figures come from benches/ac.sp.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

MIM_F_PER_UM2 = 2.03e-15     # cap_mim_m3_1, tt: 20 x 20 um measured 0.812 pF
C_PGA = 1e-12                # PGA input, per side (specification)
C_WIRE = 30e-15              # estimated wire load per ladder node and side


def two_port(itune):
    """Gm, Yo, Yi of one cell against frequency, from an ngspice AC run."""
    body = spice.cells("lwt_vicore", "lwt_mult", "lwt_cmfb", "lwt_gm", folder=spice.FIRST_CUT) + f"""
.param ai=1 ao=0
Vdd vdd 0 {{vdd}}
Vcm vcm 0 0.25
Vip inp vcm dc 0 ac {{0.5*ai}}
Vin inn vcm dc 0 ac {{-0.5*ai}}
It vdd itune {itune}
Ib vdd ibias 5u
X1 inp inn outp outn outp outn vcm itune ibias vdd 0 lwt_gm
Vop outp vcm dc 0 ac {{0.5*ao}}
Von outn vcm dc 0 ac {{-0.5*ao}}
.control
op
ac dec 40 1e3 1e9
let gm = (i(vop)-i(von))
let yin = -i(vip)/0.5
alterparam ai=0
alterparam ao=1
reset
ac dec 40 1e3 1e9
let yo = -(i(vop)-i(von))
wrdata twoport.txt ac1.gm yo ac1.yin
.endc
"""
    _, work = spice.run("lwt_gm two-port", body, files=["twoport.txt"])
    d = np.loadtxt(work / "twoport.txt")
    if d.ndim != 2 or d.shape[1] != 9:
        raise SystemExit(f"sizing: unexpected two-port file shape {d.shape}")
    f = d[:, 0]
    return f, d[:, 1] + 1j * d[:, 2], d[:, 4] + 1j * d[:, 5], d[:, 7] + 1j * d[:, 8]


def response(f, gm, yo, yi, c, r):
    """Differential transfer of the ladder, output over source voltage."""
    w = 2 * np.pi * f
    branch = [1 / (r[k] + 1 / (1j * w * c[k])) for k in range(3)]
    y1 = branch[0] + 4 * yo + 2 * yi + 1j * w * C_WIRE
    y2 = branch[1] + 2 * yo + 2 * yi + 1j * w * C_WIRE
    y3 = branch[2] + 2 * yo + 2 * yi + 1j * w * (C_WIRE + C_PGA)
    h = np.empty(len(f), complex)
    for k in range(len(f)):
        g = gm[k]
        a = np.array([[y1[k] + g, g, 0], [-g, y2[k], g], [0, -g, y3[k] + g]])
        h[k] = np.linalg.solve(a, np.array([2 * g, 0, 0]))[2]
    return h


def figures(f, h):
    g = 20 * np.log10(np.abs(h))
    g0 = g[0]
    below = np.nonzero(g < g0 - 3)[0]
    if not below.size:
        return float("nan"), float("nan"), float("nan"), g0
    i = below[0]
    fc = np.exp(np.interp(g0 - 3, [g[i], g[i - 1]], [np.log(f[i]), np.log(f[i - 1])]))
    att = g0 - np.interp(np.log(2 * fc), np.log(f), g)
    return fc, g.max() - g0, att, g0


def nelder_mead(fun, x0, step, iters):
    pts = [np.array(x0, float)] + [np.array(x0, float) + np.eye(len(x0))[i] * step
                                   for i in range(len(x0))]
    vals = [fun(p) for p in pts]
    for _ in range(iters):
        order = np.argsort(vals)
        pts, vals = [pts[i] for i in order], [vals[i] for i in order]
        c = np.mean(pts[:-1], axis=0)
        xr = 2 * c - pts[-1]
        fr = fun(xr)
        if fr < vals[0]:
            xe = 3 * c - 2 * pts[-1]
            fe = fun(xe)
            pts[-1], vals[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = xr, fr
        else:
            xc = (c + pts[-1]) / 2
            fcn = fun(xc)
            if fcn < vals[-1]:
                pts[-1], vals[-1] = xc, fcn
            else:
                pts = [pts[0]] + [(p + pts[0]) / 2 for p in pts[1:]]
                vals = [vals[0]] + [fun(p) for p in pts[1:]]
    i = int(np.argmin(vals))
    return pts[i], vals[i]


def res_per_um():
    """res_high_po, W = 1 um: ohms = a + b L (from two lengths, tt)."""
    body = """Va a 0 1
X1 a b1 0 sky130_fd_pr__res_high_po W=1 L=1
V1 b1 0 0
X2 a b2 0 sky130_fd_pr__res_high_po W=1 L=11
V2 b2 0 0
.control
op
print 1/i(v1) 1/i(v2)
.endc
"""
    out, _ = spice.run("res_high_po", body)
    r1 = float(out.split("1/i(v1) =")[1].split()[0])
    r11 = float(out.split("1/i(v2) =")[1].split()[0])
    b = (r11 - r1) / 10
    return r1 - b, b


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--fc", type=float, default=28e6, help="target full-code cutoff at tt, Hz")
    ap.add_argument("--iters", type=int, default=500)
    args = ap.parse_args()

    f, gm, yo, yi = two_port("12.8u")
    f0, gm0, yo0, yi0 = two_port("0.1u")
    lf = f < 2e4
    print(f"cell, tt, full code: Gm {abs(gm[lf][0]) * 1e6:.1f} uS, output {yo[lf][0].real * 1e6:.1f} uS"
          f" + {yo[lf][0].imag / (2 * np.pi * f[lf][0]) * 1e15:.0f} fF a side,"
          f" input {yi[lf][0].imag / (2 * np.pi * f[lf][0]) * 1e15:.0f} fF a side")
    k30 = np.argmin(abs(f - 30e6))
    print(f"  Gm phase at {f[k30] / 1e6:.0f} MHz: {np.degrees(np.angle(gm[k30])):.1f} deg")
    print(f"cell, tt, code 0: Gm {abs(gm0[0]) * 1e6:.3f} uS (full/code0 = {abs(gm[0] / gm0[0]):.1f})")

    band = (f > 1e6) & (f < 1.5 * args.fc)
    target = -10 * np.log10(1 + (f / args.fc) ** 6)

    def unpack(x):
        return np.exp(x[:3]) * 1e-12, np.exp(x[3:])

    def cost(x):
        # Butterworth shape from 1 MHz to 1.5 fc (dB, worst point), and at
        # least 18 dB (the row's 15 dB and a margin) at twice the target
        c, r = unpack(x)
        if min(c) < 0.1e-12 or min(r) < 50 or max(r) > 8e3:
            return 1e9
        g = 20 * np.log10(np.abs(response(f, gm, yo, yi, c, r)))
        g = g - g[0]
        shape = np.max(np.abs(g - target)[band])
        att = -np.interp(np.log(2 * args.fc), np.log(f), g)
        return shape + max(0.0, 18.0 - att)

    # starts: the ideal ladder's ratios, and the shape that excess phase
    # calls for (nodes 1 and 3 larger, node 2 smaller, lead on node 2);
    # then restarts around the best
    best = None
    rng = np.random.default_rng(1)
    starts = [np.log([1.8, 3.5, 0.8, 300, 300, 300]),
              np.log([5.0, 1.5, 6.5, 1000, 3000, 1000])]
    for trial in range(6):
        start = starts[trial] if trial < len(starts) else best[0] + rng.normal(0, 0.3, 6)
        x, v = nelder_mead(cost, start, 0.3, args.iters)
        if best is None or v < best[1]:
            best = (x, v)
    c, r = unpack(best[0])
    a, b = res_per_um()
    print(f"\nladder for fc {args.fc / 1e6:.1f} MHz (cost {best[1]:.2f} dB: worst error, 1 MHz to 1.5 fc):")
    for k in range(3):
        side = np.sqrt(c[k] / MIM_F_PER_UM2)
        length = max((r[k] - a) / b, 0.5)
        print(f"  node {k + 1}: MIM {c[k] * 1e12:.3f} pF = {side:.1f} x {side:.1f} um;"
              f" lead {r[k]:.0f} ohm = res_high_po W=1 L={length:.2f}")
    for name, fr, g_, y_o, y_i in (("full code", f, gm, yo, yi), ("code 0", f0, gm0, yo0, yi0)):
        fc, peak, att, g0 = figures(fr, response(fr, g_, y_o, y_i, c, r))
        print(f"  predicted at {name}: fc {fc / 1e6:.4g} MHz, dc gain {g0:.2f} dB,"
              f" peak {peak:.2f} dB, attenuation at 2 fc {att:.1f} dB")
    print(f"  res_high_po, W=1, tt: {a:.0f} + {b:.1f} ohm/um x L")


if __name__ == "__main__":
    main()
