"""Sizing figures of the first cut's lwt_gm (lwt_mult, lwt_vicore, lwt_cmfb).

The first cut's blocks are kept in sizing/candidates/first_cut since the
complementary cell replaced them in cells/ (doc/notes/c-in-filter.md); this
script sizes those copies.

Run: python3 sizing/gm_cell.py   (make sizing-first-cut)

Single-device and one-cell runs at the typical corner that the comments
beside the devices quote as [sizing: NAME]:
  quad     pfet_01v8 W/L 2400 (W=1200 L=0.5, 12 fingers) at 102 uA, source
           at 1.55 V, drain at 1.0 V: V_SG, gm/ID, gate capacitance
  triode   nfet_01v8 W=4.75 L=3, gate at 1.8 V, V_DS = 0.25 V: I1 and g_t
  M17      pfet_01v8_lvt W=5 L=0.5, gate at 0 V, carrying 2 I1: its drop
  offset   the cell's input-referred offset per mV of threshold shift of
           M3 alone (the quad's mismatch multiplier), at full code
  loop     the core loop's first-order crossover 4.85 gm_a / (2 pi C_G)
           from the amplifier input device's gm and the gate load
Figures come from the schematic (ngspice on the kit's models, tt, 27 C).
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402


def devices():
    body = """
Vs s 0 1.55
Xq d g s s sky130_fd_pr__pfet_01v8 W=1200 L=0.5 nf=12 ad=162 as=180 pd=1250 ps=1350
Vd d 0 1.0
Vg g 0 0.6
Xt x vdd 0 0 sky130_fd_pr__nfet_01v8 W=4.75 L=3 ad=1.38 as=1.38 pd=10.1 ps=10.1
Vx x 0 0.25
Vdd vdd 0 1.8
X17 s17 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
I17 s17 0 205u
.control
dc Vg 0.2 1.0 0.001
let iq = abs(i(Vd))
meas dc vg_q find v(g) when iq=102e-6
alter Vg dc=$&vg_q
op
let vsg = 1.55 - v(g)
let gmid = @m.xq.msky130_fd_pr__pfet_01v8[gm] / @m.xq.msky130_fd_pr__pfet_01v8[id]
let cgg = @m.xq.msky130_fd_pr__pfet_01v8[cgg]
let i1 = -i(Vx)
let gt = @m.xt.msky130_fd_pr__nfet_01v8[gds]
let drop17 = 1.8 - v(s17)
echo "vsg = $&vsg"
echo "gmid = $&gmid"
echo "cgg = $&cgg"
echo "i1 = $&i1"
echo "gt = $&gt"
echo "drop17 = $&drop17"
.endc
"""
    out, _ = spice.run("gm_cell devices", body)
    return spice.figures(out, ["vsg", "gmid", "cgg", "i1", "gt", "drop17"], "gm_cell")


def cell():
    """Offset multiplier of the quad, and the amplifier's gm, at full code."""
    mult = (spice.FIRST_CUT / "lwt_mult.spice").read_text()
    mult = mult.replace("XM3 c3 g1 s2 s2", "XM3 c3 g1o s2 s2").replace(
        ".subckt lwt_mult g1 g2 x1 x2 o1 o2 itune vbp vdd vss",
        ".subckt lwt_mult g1 g2 x1 x2 o1 o2 itune vbp vdd vss\nVos g1o g1 {vos}")
    if "g1o" not in mult or "Vos g1o g1" not in mult:
        raise SystemExit("gm_cell: could not place the offset source in lwt_mult")
    work = Path(spice.tempfile.mkdtemp(prefix="sizing-"))
    (work / "mult_os.spice").write_text(mult)
    body = spice.cells("lwt_vicore", "lwt_cmfb", "lwt_gm", folder=spice.FIRST_CUT) + f""".include {work / 'mult_os.spice'}
.param vos=0
{spice.held_cell("12.8u")}.control
op
let d0 = i(vop) - i(von)
let gma = @m.x1.xcore.xa1.xi1.msky130_fd_pr__pfet_01v8[gm]
let cg = @m.x1.xmult.xm1.msky130_fd_pr__pfet_01v8[cgg] + @m.x1.xmult.xm3.msky130_fd_pr__pfet_01v8[cgg]
let gm1 = @m.x1.xmult.xm1.msky130_fd_pr__pfet_01v8[gm]
let gt = @m.x1.xcore.xm13.msky130_fd_pr__nfet_01v8[gds]
echo "d0 = $&d0"
echo "gma = $&gma"
echo "cg = $&cg"
echo "gm1 = $&gm1"
echo "gtc = $&gt"
alter vip dc=0.5m
alter vin dc=-0.5m
op
let d1 = i(vop) - i(von)
echo "d1 = $&d1"
alter vip dc=0
alter vin dc=0
alterparam vos=1m
reset
op
let d2 = i(vop) - i(von)
echo "d2 = $&d2"
.endc
"""
    out, _ = spice.run("gm_cell offset", body, keep=work)
    return spice.figures(out, ["d0", "d1", "d2", "gma", "cg", "gm1", "gtc"], "gm_cell")


def main():
    d = devices()
    print(f"[sizing: quad] W/L 2400 at 102 uA: V_SG {d['vsg']:.3f} V, gm/ID {d['gmid']:.1f} /V,"
          f" C_gg {d['cgg'] * 1e12:.2f} pF")
    print(f"[sizing: triode] W=4.75 L=3 at V_DS 0.25 V: I1 {d['i1'] * 1e6:.1f} uA,"
          f" g_t {d['gt'] * 1e3:.3f} mS")
    print(f"[sizing: R_on] M17 at 205 uA: drop {d['drop17']:.3f} V")
    c = cell()
    gm = (c["d1"] - c["d0"]) / 1e-3
    k = (c["d2"] - c["d0"]) / gm / 1e-3
    print(f"[sizing: offset] Gm {gm * 1e6:.1f} uS; 1 mV on M3's threshold moves the input by"
          f" {abs(k):.2f} mV; sigma of the quad's (dVt1-dVt3)-(dVt2-dVt4) at 600 um2 a device:"
          f" {2 * 5.856 / math.sqrt(600):.3f} mV, so {abs(k) * 2 * 5.856 / math.sqrt(600):.2f} mV"
          f" at the input")
    ratio = c["gm1"] / c["gtc"]
    fu = ratio * c["gma"] / (2 * math.pi * (c["cg"] + 1.37e-12))
    print(f"[sizing: loop] gm1/g_t {ratio:.2f}; gm_a {c['gma'] * 1e3:.3f} mS; C_G {c['cg'] * 1e12:.2f} pF"
          f" + 1.37 pF MIM; first-order crossover {fu / 1e6:.0f} MHz")


if __name__ == "__main__":
    main()
