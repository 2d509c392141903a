#!/usr/bin/env python3
"""Sizing of lwt_dac7 and lwt_bias: the unit devices from the budgets.

    python3 sizing/dac_bias.py          (about 15 s: three ngspice runs)

Budgets (architecture, ports and budgets; the task's interfaces):
  unit current 0.2 uA, 128 units at full code; sigma of a unit <= 1%
  itune = idac/2 per cell, 0.1 to 12.8 uA, pin from 0.3 V to 1.0 V
  ibias 5 uA per cell, iref 10 uA, vcm 0.25 V from a res_high_po,
  inside 0.22-0.29 V at both corners

Mismatch: sigma(dVt) = A_vt/sqrt(W L) per device, A_vt the kit's
sw_mm_vth0_* (read from its models_global.spice), and
sigma(I)/I = (gm/Id) sigma(dVt) with gm/Id at the operating point.

Single-device figures come from one ngspice operating point per corner of
small test structures (a mirror device with its tied-gate cascode, fed by
the unit current), read from the kit's combined models. The inversion
coefficient is IC = (1 - g)/g^2 with g = (gm/Id) n U_T, n from the same
device at 1/1000 of the current (weak inversion: gm/Id = 1/(n U_T)).
The vcm resistor follows the kit's res_high_po equations (sheet, head,
width bias, TC) read from its parameter files.
Each printed block is named as the netlists quote it: [sizing: NAME].
"""
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
CORNERS = {  # name: (process, temperature C, vdd V, res corner), as in the locked corners
    "tt": ("tt", 27, 1.8, "nom"),
    "slow_cold": ("ss", -20, 1.62, "high"),
    "fast_hot": ("ff", 85, 1.98, "low"),
}
K_T_Q = 8.617e-5  # Boltzmann constant over q, V/K

# ---- budgets -----------------------------------------------------------------
I_UNIT = 0.2e-6      # DAC unit (iunit)
I_REF = 10e-6        # bench reference
I_BIAS = 5e-6        # ibias per cell
I_TUNE_FULL = 12.8e-6  # itune per cell at code 127
I_TUNE_0 = 0.1e-6      # itune per cell at code 0
SIGMA_UNIT_MAX = 0.01  # DAC unit current sigma
VCM_WINDOW = (0.22, 0.29)
PIN_TOP = 1.0          # itune pin must reach this at every corner

# ---- chosen devices (W, L in um), as in cells/lwt_dac7.spice, cells/lwt_bias.spice
DAC_UNIT = ("nfet_01v8", 1, 20)
DAC_CASC = ("nfet_01v8_lvt", 4, 0.5)
DAC_SW = ("nfet_01v8", 1, 0.5)
N_UNIT = ("nfet_01v8", 4, 10)          # 2 uA
N_CASC = ("nfet_01v8_lvt", 16, 0.5)    # per 2 uA unit
P_UNIT = ("pfet_01v8", 36, 3)          # 5 uA
P_CASC = ("pfet_01v8_lvt", 20, 1)      # per 5 uA unit
U_UNIT = ("pfet_01v8", 10, 10)         # 0.2 uA, the iunit leg
U_CASC = ("pfet_01v8_lvt", 1, 1)
T_UNIT = ("pfet_01v8", 100, 2)         # itune, 0.1-12.8 uA
T_CASC = ("pfet_01v8_lvt", 50, 1)
VCM_RES_W, VCM_RES_SEGMENTS = 1.41, 4
DAC_UNIT_L_CHOICES = (4, 8, 12, 20)    # W = 1, for the area table


def kit_params(path):
    """name -> value of the '.param name = {A+corner_factor*B}' lines of a kit file (corner_factor 1)."""
    out = {}
    for name, expr in re.findall(r"^[.+]\s*(?:param\s+)?(\w+)\s*=\s*\{?([-+0-9.eE*a-z_ ]+)\}?", path.read_text(), re.M):
        try:
            out[name] = eval(expr.replace("corner_factor", "1"), {})
        except Exception:
            pass
    return out


def a_vt(device):
    """The kit's Vt mismatch slope for a device, V um."""
    text = (KIT / "continuous/models_global.spice").read_text()
    return float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([0-9.eE+-]+)", text).group(1))


def mos(name, d, g, s, b, dev, w, l, extra=""):
    a, p = w * 0.29, 2 * (w + 0.29)
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__{dev} W={w} L={l} ad={a:g} as={a:g} pd={p:g} ps={p:g} {extra}"


def structures():
    """(name, nmos?, main, cascode or None, current): mirror device with its tied-gate cascode, fed by a current."""
    rows = [
        ("dac", True, DAC_UNIT, DAC_CASC, I_UNIT),
        ("nref", True, N_UNIT, N_CASC, 2e-6),
        ("pref", False, P_UNIT, P_CASC, I_BIAS),
        ("pu", False, U_UNIT, U_CASC, I_UNIT),
        ("tfull", False, T_UNIT, T_CASC, I_TUNE_FULL),
        ("t0", False, T_UNIT, T_CASC, I_TUNE_0),
    ]
    rows += [(f"wi_{n}", nm, m, None, i / 1000) for n, nm, m, c, i in rows[:5]]  # weak inversion: n
    rows += [(f"dacl{l}", True, ("nfet_01v8", 1, l), None, I_UNIT) for l in DAC_UNIT_L_CHOICES]
    rows += [(f"wi_dacl{l}", True, ("nfet_01v8", 1, l), None, I_UNIT / 1000) for l in DAC_UNIT_L_CHOICES]
    return rows


def deck(corner):
    proc, temp, vdd, res = CORNERS[corner]
    lines = [f"* dac_bias sizing points, {corner}", f".lib {KIT}/sky130.lib.spice {proc}", f".temp {temp}",
             f"Vdd vdd 0 {vdd}"]
    saves = []
    for name, nmos, main, casc, cur in structures():
        g, x = f"g_{name}", f"x_{name}"
        if nmos:
            lines.append(f"I_{name} vdd {g} {cur:g}")
            if casc:
                lines += [mos(f"m_{name}", x, g, 0, 0, *main), mos(f"c_{name}", g, g, x, 0, *casc)]
            else:
                lines.append(mos(f"m_{name}", g, g, 0, 0, *main))
        else:
            lines.append(f"I_{name} {g} 0 {cur:g}")
            if casc:
                lines += [mos(f"m_{name}", x, g, "vdd", "vdd", *main), mos(f"c_{name}", g, g, x, "vdd", *casc)]
            else:
                lines.append(mos(f"m_{name}", g, g, "vdd", "vdd", *main))
        dev = "sky130_fd_pr__" + main[0]
        saves += [f"v({g})", f"@m.xm_{name}.m{dev}[gm]", f"@m.xm_{name}.m{dev}[id]", f"@m.xm_{name}.m{dev}[vdsat]"]
        if casc:
            saves += [f"v({x})", f"@m.xc_{name}.msky130_fd_pr__{casc[0]}[vdsat]"]
    # off switches at code 0: 127 units, gate at vss, drain at the idac level, source pulled to vss
    lines += [f"Vdl dl 0 {vdd - 0.68}", mos("sw_off", "dl", 0, 0, 0, *DAC_SW, "m=127")]
    saves.append("i(vdl)")
    # on switch of the 64-unit weight at 12.8 uA, source held at the cascode's level
    lines += ["Vson son 0 0.3", "Ison vdd don 12.8u", mos("sw_on", "don", "vdd", "son", 0, *DAC_SW, "m=64")]
    saves.append("v(don)")
    lines += [".control", "op", "print " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, folder):
    path = folder / f"{corner}.sp"
    path.write_text(deck(corner))
    init = folder / ".spiceinit"
    init.write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)$", run.stdout, re.M))
    if run.returncode or "error" in run.stdout.lower() or not values:
        sys.exit(f"ngspice failed at {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return {k: float(v) for k, v in values.items()}


def point(values, name, nmos, main, corner):
    """Figures of one structure: V_GS, V_DS of the mirror device, gm/Id, vdsat, IC."""
    vdd = CORNERS[corner][2]
    dev = "sky130_fd_pr__" + main[0]
    v = lambda node: values[f"v({node})"]
    gm, i_d = values[f"@m.xm_{name}.m{dev}[gm]"], abs(values[f"@m.xm_{name}.m{dev}[id]"])
    out = {"gmid": gm / i_d, "vdsat": abs(values[f"@m.xm_{name}.m{dev}[vdsat]"])}
    out["vgs"] = v(f"g_{name}") if nmos else vdd - v(f"g_{name}")
    if f"v(x_{name})" in values:
        out["vds"] = v(f"x_{name}") if nmos else vdd - v(f"x_{name}")
    wi = f"wi_{name}"
    if f"@m.xm_{wi}.m{dev}[gm]" in values:
        n_ut = 1 / (values[f"@m.xm_{wi}.m{dev}[gm]"] / abs(values[f"@m.xm_{wi}.m{dev}[id]"]))
        g = out["gmid"] * n_ut
        out["n"] = n_ut / (K_T_Q * (CORNERS[corner][1] + 273.15))
        out["ic"] = (1 - g) / g ** 2
    return out


def casc_vdsat(values, name, casc):
    return abs(values[f"@m.xc_{name}.msky130_fd_pr__{casc[0]}[vdsat]"])


def sigma_i(device, gmid):
    """sigma(I)/I of one device from its gm/Id and the kit's A_vt."""
    dev, w, l = device
    return gmid * a_vt(dev) / math.sqrt(w * l)


def vcm_resistor():
    """R(corner) of the vcm string from the kit's res_high_po equations; l per segment for a centred window."""
    model = (KIT / "continuous/models_resistors.spice").read_text()
    tc1 = float(re.search(r"tc1sky130_fd_pr__res_generic_pobody\s*=\s*([0-9.eE+-]+)", model).group(1))
    tc2 = float(re.search(r"tc2sky130_fd_pr__res_generic_pobody\s*=\s*([0-9.eE+-]+)", model).group(1))
    rhead_ps = float(re.search(r"rhead_ps\s*=\s*([0-9.eE+-]+)", model).group(1))

    def r_of(l, corner, res=None, temp=None):
        proc, t, _, r = CORNERS[corner]
        res, temp = res or r, t if temp is None else temp
        rp = kit_params(KIT / f"continuous/parameters_res_{res}.spice")
        fp = kit_params(KIT / f"continuous/parameters_fet_{proc}.spice")
        polycd = fp.get("sw_polycd", 0.0)
        weff = VCM_RES_W + (-0.001 + polycd * 2e6) + 2 * polycd
        head = rhead_ps * rp["sw_poly_head_res"] / (weff + 0.1558)
        body = rp["sw_sky130_fd_pr__res_high_po_rs"] * (l + 0.247) / weff
        dt = temp - 30
        return VCM_RES_SEGMENTS * (head + body * (1 + tc1 * dt + tc2 * dt * dt))

    # the window is centred when vcm_slow/0.29 = 0.22/vcm_fast, i.e. vcm_slow vcm_fast = 0.22 x 0.29
    lo, hi = 1.0, 100.0
    for _ in range(60):
        l = (lo + hi) / 2
        prod = I_REF ** 2 * r_of(l, "slow_cold") * r_of(l, "fast_hot")
        lo, hi = (l, hi) if prod < VCM_WINDOW[0] * VCM_WINDOW[1] else (lo, l)
    return r_of, tc1, l


def main():
    with tempfile.TemporaryDirectory() as tmp:
        values = {c: simulate(c, Path(tmp)) for c in CORNERS}
    P = {c: {n: point(values[c], n, nm, m, c) for n, nm, m, _, _ in structures() if not n.startswith("wi_")}
         for c in CORNERS}
    worst = lambda name, key, f=max: f(P[c][name][key] for c in CORNERS)
    print("Corners:", ", ".join(f"{c} ({p}, {t} C, {v} V, res {r})" for c, (p, t, v, r) in CORNERS.items()))

    def table(name, label):
        for c in CORNERS:
            p = P[c][name]
            extra = f"  V_DS {p['vds']:.3f} V" if "vds" in p else ""
            ic = f"  n {p['n']:.2f}  IC {p['ic']:.2f}" if "ic" in p else ""
            print(f"  {c:10s} {label}: V_GS {p['vgs']:.3f} V  gm/Id {p['gmid']:5.1f} /V  vdsat {p['vdsat']:.3f} V{ic}{extra}")

    print("\n[sizing: dac unit] nfet_01v8 W=1 at 0.2 uA: area for sigma(I) = 1% against L")
    print(f"  A_vt nfet_01v8 {a_vt('nfet_01v8') * 1e3:.3f} mV um")
    for l in DAC_UNIT_L_CHOICES:
        g = worst(f"dacl{l}", "gmid")
        need = (g * a_vt("nfet_01v8") / SIGMA_UNIT_MAX) ** 2
        print(f"  L={l:<3} worst gm/Id {g:5.1f} /V  IC(tt) {P['tt'][f'dacl{l}']['ic']:5.2f}  area for 1%: {need:6.1f} um2"
              f"  W=1 gives {l} um2: sigma(I) {100 * sigma_i(('nfet_01v8', 1, l), g):.2f}%")
    table("dac", "unit W=1 L=20 + lvt W=4 L=0.5")
    s_dac = sigma_i(DAC_UNIT, worst("dac", "gmid"))
    print(f"  chosen: sigma(dVt) {1e3 * a_vt('nfet_01v8') / math.sqrt(DAC_UNIT[1] * DAC_UNIT[2]):.2f} mV, "
          f"sigma(I) {100 * s_dac:.2f}% per unit (worst corner); the 63->64 step: "
          f"sigma {s_dac * math.sqrt(127):.2f} LSB")

    print("\n[sizing: dac cascode] unit V_DS = V_GS(unit) - V_GS(lvt cascode), against the unit's vdsat")
    for c in CORNERS:
        p = P[c]["dac"]
        need = p["vds"] + casc_vdsat(values[c], "dac", DAC_CASC)
        print(f"  {c:10s} V_DS {p['vds']:.3f} V (vdsat {p['vdsat']:.3f} V); output needs about {need:.3f} V")

    print("\n[sizing: dac switch] nfet_01v8 W=1 L=0.5 per unit")
    for c in CORNERS:
        leak = abs(values[c]["i(vdl)"])
        drop = values[c]["v(don)"] - 0.3
        print(f"  {c:10s} 127 off units, drain at vdd-0.68 V (highest code-0 idac): {leak * 1e12:8.1f} pA = {100 * leak / I_UNIT:.3f}% of a unit;"
              f"  64-unit switch at 12.8 uA: {1e3 * drop:.1f} mV")

    print("\n[sizing: nfet unit] nfet_01v8 W=4 L=10 at 2 uA, lvt cascode W=16 L=0.5 per unit")
    table("nref", "unit")
    s_n = sigma_i(N_UNIT, worst("nref", "gmid"))
    print(f"  sigma(I) {100 * s_n:.2f}% per unit")

    print("\n[sizing: pfet unit] pfet_01v8 W=36 L=3 at 5 uA, lvt cascode W=20 L=1 per unit")
    table("pref", "unit")
    s_p = sigma_i(P_UNIT, worst("pref", "gmid"))
    print(f"  sigma(I) {100 * s_p:.2f}% per unit (ibias per cell)")

    print("\n[sizing: iunit] pfet_01v8 W=10 L=10 at 0.2 uA, diode of 10 units, one unit out")
    table("pu", "unit")
    s_u = sigma_i(U_UNIT, worst("pu", "gmid"))
    full = math.sqrt(s_n ** 2 * (1 + 1 / 5) + s_u ** 2 * (1 + 1 / 10) + s_dac ** 2 * (1 + 1 / 128))
    print(f"  sigma(I) {100 * s_u:.2f}% per unit; full-scale sigma (2 uA nfet copy, 1:10 pfet, "
          f"DAC diode against 128 units): {100 * full:.2f}%")

    print("\n[sizing: itune unit] pfet_01v8 W=100 L=2, 12.8 uA (full) and 0.1 uA (code 0)")
    table("tfull", "full ")
    table("t0", "code0")
    print(f"  sigma(I) per cell: {100 * sigma_i(T_UNIT, worst('tfull', 'gmid')):.2f}% at full code, "
          f"{100 * sigma_i(T_UNIT, worst('t0', 'gmid')):.2f}% at code 0")

    print("\n[sizing: itune cascode] lvt W=50 L=1, gate on idac: V_SD(unit) and the pin's top")
    for c in CORNERS:
        vdd = CORNERS[c][2]
        for name in ("tfull", "t0"):
            p = P[c][name]
            top = vdd - p["vds"] - casc_vdsat(values[c], name, T_CASC)
            print(f"  {c:10s} {name:5s} V_SD {p['vds']:.3f} V (vdsat {p['vdsat']:.3f} V); pin top about {top:.2f} V"
                  f" (needs {PIN_TOP} V)")

    print("\n[sizing: headroom] at each corner: levels set by the pfet diodes against what the nfet side needs")
    for c in CORNERS:
        vdd, v = CORNERS[c][2], values[c]
        idac = vdd - P[c]["tfull"]["vgs"]
        dac_need = P[c]["dac"]["vds"] + casc_vdsat(v, "dac", DAC_CASC) + (v["v(don)"] - 0.3)
        vbp = vdd - P[c]["pref"]["vgs"]
        n_need = P[c]["nref"]["vds"] + casc_vdsat(v, "nref", N_CASC)
        vbu = vdd - P[c]["pu"]["vgs"]
        iunit_top = vdd - P[c]["pu"]["vds"] - casc_vdsat(v, "pu", U_CASC)
        print(f"  {c:10s} idac {idac:.3f} V (DAC needs {dac_need:.3f});  vbp {vbp:.3f} V, vbu {vbu:.3f} V "
              f"(nfet copy needs {n_need:.3f});  iunit pin top {iunit_top:.2f} V (DAC diode at "
              f"{P[c]['dac']['vgs']:.3f})")

    print("\n[sizing: vcm] 10 uA into four res_high_po segments, w=1.41")
    r_of, tc1, l = vcm_resistor()
    l = round(l, 1)
    print(f"  TC1 {tc1 * 1e3:.3f}e-3/K; centred segment length {l} um, R(tt) {r_of(l, 'tt') / 1e3:.2f} kOhm")
    for c in CORNERS:
        print(f"  {c:10s} vcm {I_REF * r_of(l, c):.4f} V (window {VCM_WINDOW[0]}-{VCM_WINDOW[1]} V)")
    for res, temp in (("low", -20), ("high", 85)):
        print(f"  crossing: res {res} at {temp} C: vcm {I_REF * r_of(l, 'tt', res, temp):.4f} V")

    print("\n[sizing: supply] bias + DAC from vdd, full code (uA)")
    parts = {"iref": 10, "pfet reference": 10, "ibias 8 x 5": 40, "vcm": 10, "iunit leg": 2 + 0.2,
             "DAC (through the idac diode)": 25.6, "itune 8 x 12.8": 102.4}
    for k, v in parts.items():
        print(f"  {k:30s} {v:6.1f}")
    print(f"  {'total':30s} {sum(parts.values()):6.1f}  (budget 300)")


if __name__ == "__main__":
    main()
