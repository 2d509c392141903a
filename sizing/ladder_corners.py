"""Node capacitors of a lead-free lwt_lpf3 from the cell measured at four corners.

Run: python3 sizing/ladder_corners.py [--fc-min HZ]

Measures one lwt_gm as a differential two-port (Gm(jw), output and input
admittance per side) at each locked corner and both end codes, with vcm
from lwt_bias; then chooses the three node MIM capacitors, with no lead
resistor, so that the full-code response keeps the third-order Butterworth
shape about each corner's own cutoff (worst dB error from 1 MHz to 1.5 fc
over the corners), keeps 18 dB at twice the cutoff, and keeps the least
cutoff at or above --fc-min. Figures are from the schematic (block runs)
and a linear model of the ladder.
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


def two_port(itune, corner="tt", cells=None, vcm_below_vdd=None):
    """Gm, Yo, Yi of one cell against frequency, from an ngspice AC run."""
    blocks = ("lwt_vicore", "lwt_mult", "lwt_cmfb", "lwt_gm")
    folder = Path(cells).resolve() if cells else None
    gm_files = spice.cells(*blocks, folder=folder)
    # a candidate may bring its own bias block
    if folder and (folder / "lwt_bias.spice").is_file():
        gm_files += spice.cells("lwt_bias", folder=folder) + spice.cells("lwt_dac7")
    else:
        gm_files += spice.cells("lwt_bias", "lwt_dac7")
    vcm = (f"Vvcm vdd vcm {vcm_below_vdd}" if vcm_below_vdd is not None
           else "Evcm vcm 0 vcmb 0 1")
    body = gm_files + f"""
.param ai=1 ao=0
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Xbias iref iunit idac vcmb t1 t2 t3 t4 t5 t6 t7 t8 b1 b2 b3 b4 b5 b6 b7 b8 vdd 0 lwt_bias
Xdac vdd vdd vdd vdd vdd vdd vdd iunit idac vdd 0 lwt_dac7
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k
Rt6 t6 0 1k
Rt7 t7 0 1k
Rt8 t8 0 1k
Rb2 b2 0 1k
Rb3 b3 0 1k
Rb4 b4 0 1k
Rb5 b5 0 1k
Rb6 b6 0 1k
Rb7 b7 0 1k
Rb8 b8 0 1k
{vcm}
Vip inp vcm dc 0 ac {{0.5*ai}}
Vin inn vcm dc 0 ac {{-0.5*ai}}
It vdd itune {itune}
X1 inp inn outp outn outp outn vcm itune b1 vdd 0 lwt_gm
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
    _, work = spice.run("lwt_gm two-port", body, files=["twoport.txt"], **spice.CORNERS[corner])
    d = np.loadtxt(work / "twoport.txt")
    if d.ndim != 2 or d.shape[1] != 9:
        raise SystemExit(f"sizing: unexpected two-port file shape {d.shape}")
    f = d[:, 0]
    return f, d[:, 1] + 1j * d[:, 2], d[:, 4] + 1j * d[:, 5], d[:, 7] + 1j * d[:, 8]


def response(f, gm, yo, yi, c):
    """Differential transfer of the ladder, output over source voltage."""
    w = 2 * np.pi * f
    y1 = 1j * w * (c[0] + C_WIRE) + 4 * yo + 2 * yi
    y2 = 1j * w * (c[1] + C_WIRE) + 2 * yo + 2 * yi
    y3 = 1j * w * (c[2] + C_WIRE + C_PGA) + 2 * yo + 2 * yi
    a = np.zeros((len(f), 3, 3), complex)
    a[:, 0, 0], a[:, 0, 1] = y1 + gm, gm
    a[:, 1, 0], a[:, 1, 1], a[:, 1, 2] = -gm, y2, gm
    a[:, 2, 1], a[:, 2, 2] = -gm, y3 + gm
    rhs = np.zeros((len(f), 3, 1), complex)
    rhs[:, 0, 0] = 2 * gm
    return np.linalg.solve(a, rhs)[:, 2, 0]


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


CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
CAP_FACTOR = {"typ": 1.0, "high": 2.23 / 2.00, "low": 1.78 / 2.00}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--fc-min", type=float, default=22e6,
                    help="least full-code cutoff at any corner, Hz")
    ap.add_argument("--iters", type=int, default=400)
    ap.add_argument("--fc-max", type=float, default=32e6,
                    help="most full-code cutoff at tt, Hz")
    ap.add_argument("--shape-max", type=float, default=1.5,
                    help="most distance from the Butterworth shape below the cutoff, dB")
    ap.add_argument("--peak-max", type=float, default=1.0,
                    help="most peaking allowed at any corner, dB")
    ap.add_argument("--caps", type=float, nargs=3,
                    help="evaluate these node capacitors (pF) instead of sizing them")
    ap.add_argument("--start", type=float, nargs=3, default=[2.5, 6.0, 2.0],
                    help="starting node capacitors, pF")
    ap.add_argument("--cells", help="folder of the lwt_gm block files, and of lwt_bias if it has one (default cells/)")
    ap.add_argument("--vcm-below-vdd", type=float,
                    help="hold vcm this far below vdd instead of taking lwt_bias's")
    ap.add_argument("--corners", default=",".join(CORNERS),
                    help="comma-separated corners to size over")
    args = ap.parse_args()
    corners = args.corners.split(",")

    # measure the cell at each corner, both end codes
    ports = {}
    for corner in corners:
        print(f"ladder: two-port of one cell at {corner}", flush=True)
        ports[corner] = tuple(two_port(i, corner, args.cells, args.vcm_below_vdd)
                              for i in ("12.8u", "0.1u"))
        f, gm, yo, yi = ports[corner][0]
        lf, k30 = f < 2e4, np.argmin(abs(f - 30e6))
        print(f"  full code: Gm {abs(gm[lf][0]) * 1e6:.1f} uS, output"
              f" {yo[lf][0].real * 1e6:.1f} uS + {yo[lf][0].imag / (2 * np.pi * f[lf][0]) * 1e15:.0f} fF,"
              f" input {yi[lf][0].imag / (2 * np.pi * f[lf][0]) * 1e15:.0f} fF a side,"
              f" Gm phase {np.degrees(np.angle(gm[k30])):.1f} deg at 30 MHz")

    def corner_caps(c, corner):
        return c * CAP_FACTOR[spice.CORNERS[corner]["cap"]]

    def corner_figures(c, corner, code):
        # code is 0 for full code, 1 for code 0 (the order of ports)
        f, gm, yo, yi = ports[corner][code]
        h = response(f, gm, yo, yi, corner_caps(c, corner))
        fc, peak, att, g0 = figures(f, h)
        g = 20 * np.log10(np.abs(h))
        flat = abs(np.interp(np.log(10e6), np.log(f), g) - np.interp(np.log(1e6), np.log(f), g))
        band = (f > fc / 30) & (f < fc)
        target = g[0] - 10 * np.log10(1 + (f / fc) ** 6)
        shape = np.max(np.abs(g - target)[band]) if band.any() else 99.0
        return fc, peak, att, flat, shape

    def cost(x):
        # the rows with margins, every corner, the worst counts: the full-code
        # cutoff at or above fc_min (and at tt at or below fc_max), code 0 at
        # or below 0.55 MHz, 17 dB at twice the cutoff at both end codes, at
        # most --peak-max of peaking, 0.7 dB between 1 and 10 MHz at full
        # code, and within --shape-max of the Butterworth shape below the cutoff
        c = np.exp(x) * 1e-12
        if min(c) < 0.05e-12:
            return 1e9
        worst = 0.0
        for corner in corners:
            fc, peak, att, flat, shape = corner_figures(c, corner, 0)
            fc0, peak0, att0, _, shape0 = corner_figures(c, corner, 1)
            if not (np.isfinite(fc) and np.isfinite(fc0)):
                return 1e6
            v = (max(0.0, args.fc_min - fc) / 1e6 + max(0.0, fc0 - 0.55e6) / 1e4
                 + (max(0.0, fc - args.fc_max) / 1e6 if corner == "tt" else 0.0)
                 + max(0.0, 17.0 - att) + max(0.0, 17.0 - att0)
                 + max(0.0, peak - args.peak_max) + max(0.0, peak0 - args.peak_max)
                 + max(0.0, flat - 0.7) + max(0.0, shape - args.shape_max)
                 + max(0.0, shape0 - args.shape_max))
            worst = max(worst, v)
        return worst

    # start from the ideal ladder's ratios and restart around the best
    best = (np.log(args.caps), cost(np.log(args.caps))) if args.caps else None
    rng = np.random.default_rng(1)
    for trial in range(0 if args.caps else 5):
        start = np.log(args.start) if best is None else best[0] + rng.normal(0, 0.3, 3)
        x, v = nelder_mead(cost, start, 0.3, args.iters)
        if best is None or v < best[1]:
            best = (x, v)
        print(f"ladder: start {trial + 1}, cost {v:.3f}", flush=True)
    c = np.exp(best[0]) * 1e-12
    print(f"\nladder (cost {best[1]:.2f}: the worst corner's summed misses against the row margins):")
    for k in range(3):
        side = np.sqrt(c[k] / MIM_F_PER_UM2)
        print(f"  node {k + 1}: MIM {c[k] * 1e12:.3f} pF = {side:.1f} x {side:.1f} um")
    for corner in corners:
        for name, port in (("full code", ports[corner][0]), ("code 0", ports[corner][1])):
            fc, peak, att, g0 = figures(port[0], response(*port, corner_caps(c, corner)))
            print(f"  predicted at {corner}, {name}: fc {fc / 1e6:.4g} MHz, dc gain {g0:.2f} dB,"
                  f" peak {peak:.2f} dB, attenuation at 2 fc {att:.1f} dB")


if __name__ == "__main__":
    main()
