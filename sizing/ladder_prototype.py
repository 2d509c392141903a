"""Ladder node capacitors at the prototype's 1 : 2 : 1, the drawn cell's pins counted."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
import spice  # noqa: E402
from measure import ac, wrdata  # noqa: E402
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
C_PGA = 1e-12          # PGA input a side (specification)
C_WIRE = 30e-15        # estimated wire a ladder node and side (cells/lwt_lpf3.spice)
PIN_HZ = {0: 300e3, 127: 20e6}   # near each end code's cutoff
# cells on each node a side: outputs (with their sense pins), inputs
NODES = {"node1": (4, 2), "node2": (2, 2), "node3": (2, 2)}
RATIO = {"node1": 1.0, "node2": 2.0, "node3": 1.0}
MIM_PROBE_UM = (15.0, 50.0)
Q_TARGET = (0.95, 1.05)


class LadderError(Exception):
    """A figure the ladder arithmetic cannot give."""


# ideal-cell ladder

def ladder_poles(c1, c2, c3, gm=1.0):
    """Poles (rad/s) of the ladder with ideal cells of transconductance GM.

    Node 1 carries the termination Gs and G21, node 2 G12 and G32, node 3
    G23 and the termination GL; each C is a node's whole capacitance a side.
    """
    if min(c1, c2, c3) <= 0 or gm <= 0:
        raise LadderError("ladder_poles: capacitances and gm must be positive")
    a = np.array([[-gm / c1, -gm / c1, 0.0],
                  [gm / c2, 0.0, -gm / c2],
                  [0.0, gm / c3, -gm / c3]])
    return np.linalg.eigvals(a)


def pole_summary(poles):
    """(real pole, pair's natural frequency, pair's Q) of three poles in rad/s."""
    poles = np.asarray(poles, dtype=complex)
    if poles.shape != (3,) or not np.all(np.isfinite(poles)):
        raise LadderError("pole_summary: needs three finite poles")
    if np.any(poles.real >= 0):
        raise LadderError("pole_summary: a pole is not in the left half-plane")
    pair = poles[np.argsort(-np.abs(poles.imag))][:2]
    real = poles[np.argsort(np.abs(poles.imag))][0]
    if abs(pair[0].imag) < 1e-9 * abs(pair[0]):
        raise LadderError("pole_summary: no complex pole pair (Q below 0.5)")
    w0 = abs(pair[0])
    return -real.real, w0, w0 / (-2 * pair[0].real)


def fit_all_pole(freq, h, f_max):
    """Three poles (rad/s) of the all-pole fit 1/H = a0 + a1 s + a2 s^2 + a3 s^3
    to a complex response H over FREQ <= F_MAX, by linear least squares."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.shape != h.shape or freq.ndim != 1:
        raise LadderError("fit_all_pole: frequency and response differ in shape")
    use = freq <= f_max
    if np.count_nonzero(use) < 8:
        raise LadderError(f"fit_all_pole: fewer than 8 points below {f_max:.4g} Hz")
    if np.any(np.abs(h[use]) == 0) or not np.all(np.isfinite(h[use])):
        raise LadderError("fit_all_pole: a response value is zero or not finite")
    s = 2j * np.pi * freq[use]
    scale = 2 * np.pi * f_max
    x = s / scale
    target = 1 / h[use]
    weight = np.abs(h[use])
    basis = np.stack([x ** k for k in range(4)], axis=1) * weight[:, None]
    rows = np.concatenate([basis.real, basis.imag])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    coef, *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    if coef[3] == 0:
        raise LadderError("fit_all_pole: the fit has no third-order term")
    return np.roots(coef[::-1]) * scale


def prototype_mims(pins, cu_floor_extra=0.0):
    """MIM capacitance a side for each node, so that the node totals stand at
    1 : 2 : 1 with the smallest Cu that node 3 (pins, wire, PGA) allows."""
    fixed = {node: pins[node] + C_WIRE + (C_PGA if node == "node3" else 0.0) for node in NODES}
    cu = max(fixed[node] / RATIO[node] for node in NODES) + cu_floor_extra
    return {node: RATIO[node] * cu - fixed[node] for node in NODES}, cu


def mim_side(cap, area, perimeter):
    """Side (um) of a square MIM of CAP farads, from C = area W^2 + perimeter 4 W."""
    if cap <= 0:
        return 0.0
    return (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * cap)) / (2 * area)


# block runs

def pin_deck(netlist, code, sides, hz):
    """One extracted cell driven at its inputs (outputs held) and one at its
    outputs (inputs held), each fed by lwt_bias and lwt_dac7; and the MIMs."""
    bits = "\n".join(f"Vc{k} c{k} 0 {{vdd*(floor({code}/{2 ** k})-2*floor({code}/{2 ** (k + 1)}))}}"
                     for k in range(7))
    mims = "\n".join(f"Vm{k} m{k} 0 dc 0 ac 1\nXM{k} m{k} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={w}"
                     for k, w in enumerate(sides))
    loads = "\n".join(f"Rt{k} t{k} 0 1k\nRb{k} b{k} 0 1k" for k in range(3, 9))
    return f""".include {netlist}
{spice.cells("lwt_bias", "lwt_dac7")}
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Xbias iref iunit idac vcm t1 t2 t3 t4 t5 t6 t7 t8 b1 b2 b3 b4 b5 b6 b7 b8 vdd 0 lwt_bias
{bits}
Xdac c0 c1 c2 c3 c4 c5 c6 iunit idac vdd 0 lwt_dac7
{loads}
* vcm buffered, so the test sources load no bias line
Evc vc 0 vcm 0 1
Via ip vc dc 0 ac 0.5
Vib in vc dc 0 ac -0.5
XA ip in oap oan oap oan vcm t1 b1 vdd 0 lwt_gm
Voap oap vc 0
Voan oan vc 0
Vop op vc dc 0 ac 0.5
Von on vc dc 0 ac -0.5
XB vc vc op on op on vcm t2 b2 vdd 0 lwt_gm
{mims}
.control
ac lin 1 {hz} {hz}
let w = 2*pi*{hz}
let cin = imag(-i(via))/(w*0.5)
let cout = imag(-i(vop))/(w*0.5)
let gm = real(i(voap) - i(voan))
{chr(10).join(f"let cm{k} = imag(-i(vm{k}))/w" for k in range(len(sides)))}
print cin cout gm {" ".join(f"cm{k}" for k in range(len(sides)))}
.endc
"""


def measure_pins(netlist, corner, code, sides):
    hz = PIN_HZ[0] if code < 64 else PIN_HZ[127]
    out, _ = spice.run("* ladder pins", pin_deck(netlist, code, sides, hz), **spice.CORNERS[corner])
    names = ["cin", "cout", "gm"] + [f"cm{k}" for k in range(len(sides))]
    val = spice.figures(out, names, f"ladder_prototype {corner} code {code}")
    if "Transient op" in out:
        print(f"  note: {corner} code {code}: operating point by ngspice's transient fallback")
    return val


def node_pins(val):
    """Pin capacitance a side on each node, from one cell's input and output."""
    return {node: outputs * val["cout"] + inputs * val["cin"]
            for node, (outputs, inputs) in NODES.items()}


def totals(val, sides):
    """Node totals a side (F) from one corner's pins and MIMs (side 0: none)."""
    pins = node_pins(val)
    out = {}
    for k, node in enumerate(NODES):
        mim = val[f"cm{k}"] if sides[node] > 0 else 0.0
        out[node] = pins[node] + mim + C_WIRE + (C_PGA if node == "node3" else 0.0)
    return out


def fitted(path):
    """The all-pole fit of a filter's ac.txt (outp and outn) up to 1.5 fc."""
    freq, (h,) = wrdata.read_signals(path, 1, pair=True, complex=True)
    figures = ac.measure(freq, h)
    real, w0, q = pole_summary(fit_all_pole(freq, h, 1.5 * figures["fc_hz"]))
    return f"      {q:5.3f}  {real / w0:6.3f}  {figures['fc_hz'] / 1e6:7.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/signoff/gm_cell/netlists/lwt_gm.spice",
                        help="extracted lwt_gm (signoff run signoff/gm_cell.toml --only pex)")
    parser.add_argument("--code", type=int, default=127)
    parser.add_argument("--ac", metavar="FOLDER",
                        help="fit the transistor filter's response beside the ideal ladder: a signoff "
                             "ac run's spec/ac folder, with CORNER_code_CODE/ac.txt in it")
    parser.add_argument("--sides", type=float, nargs=3, metavar=("N1", "N2", "N3"),
                        help="judge these MIM sides (um, 0 for none) instead of choosing them")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        sys.exit(f"ladder_prototype: no extracted netlist {netlist}; "
                 "run signoff run signoff/gm_cell.toml --only pex first")

    # MIM law and the pins at tt
    print(f"ladder_prototype: pins of the extracted cell at tt, code {args.code}")
    val = measure_pins(netlist, "tt", args.code, MIM_PROBE_UM)
    (w1, w2), (c1, c2) = MIM_PROBE_UM, (val["cm0"], val["cm1"])
    area = (c1 / w1 - c2 / w2) / (w1 - w2)
    perimeter = (c1 - area * w1 ** 2) / (4 * w1)
    print(f"  MIM: {area * 1e15:.3f} fF/um2 and {perimeter * 1e15:.3f} fF/um of edge; "
          f"cell: input {val['cin'] * 1e12:.3f} pF, output {val['cout'] * 1e12:.3f} pF a side, "
          f"Gm {val['gm'] * 1e6:.0f} uS")

    if args.sides:
        sides = dict(zip(NODES, args.sides))
    else:
        mims, cu = prototype_mims(node_pins(val))
        sides = {node: round(mim_side(mims[node], area, perimeter), 1) for node in NODES}
        print(f"  Cu {cu * 1e12:.3f} pF; MIM a side: " + ", ".join(
            f"{node} {mims[node] * 1e12:.3f} pF ({sides[node]:g} um)" for node in NODES))

    # every corner with the chosen MIMs
    probe = [sides[node] if sides[node] > 0 else 10.0 for node in NODES]
    print(f"\ncorner     code  node totals pF a side   ratio      Q     real/w0  fc ideal MHz  Gm uS"
          + ("   fit: Q  real/w0  fc MHz" if args.ac else ""))
    worst = 0.0
    for corner in CORNERS:
        for code in (0, args.code):
            v = measure_pins(netlist, corner, code, probe)
            tot = totals(v, sides)
            real, w0, q = pole_summary(ladder_poles(tot["node1"], tot["node2"], tot["node3"], abs(v["gm"])))
            fc = abs(v["gm"]) / (2 * math.pi * tot["node3"])
            worst = max(worst, abs(q - 1))
            print(f"{corner:10s} {code:4d}  {tot['node1'] * 1e12:5.2f} {tot['node2'] * 1e12:5.2f} "
                  f"{tot['node3'] * 1e12:5.2f}     1:{tot['node2'] / tot['node1']:.2f}:"
                  f"{tot['node3'] / tot['node1']:.2f}  {q:5.3f}  {real / w0:6.3f}  "
                  f"{fc / 1e6 if code else fc / 1e3:8.2f}{'' if code else ' kHz'}  {abs(v['gm']) * 1e6:6.1f}"
                  + (fitted(Path(args.ac) / f"{corner}_code_{code}" / "ac.txt") if args.ac else ""))
    status = "within" if worst <= Q_TARGET[1] - 1 else "outside"
    print(f"\nladder_prototype: Q {status} {Q_TARGET[0]}-{Q_TARGET[1]} at every corner and code "
          f"(worst |Q - 1| = {worst:.3f}); ideal cells with the extracted cell's pins and Gm "
          f"at {PIN_HZ[127] / 1e6:g} MHz (code 127) or {PIN_HZ[0] / 1e3:g} kHz (code 0)")
    return 0 if status == "within" else 1


if __name__ == "__main__":
    sys.exit(main())
