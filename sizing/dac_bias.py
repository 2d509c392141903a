#!/usr/bin/env python3
"""Sizing of lwt_dac7 and lwt_bias: the unit devices, the gate lines and the start-up.

    python3 sizing/dac_bias.py          (about 15 s: three ngspice runs)

Budgets (architecture, ports and budgets; the task's interfaces):
  DAC unit current 0.4 uA, 128 units at full code; sigma of a unit <= 1%
  itune = idac/4 per cell, 0.1 to 12.8 uA, pin from 0.3 V to 1.0 V
  ibias 5 uA per cell, iref 10 uA, vcm 0.25 V from a res_high_po,
  inside 0.22-0.29 V at both corners; bias + DAC below 300 uA
  start-up: from all nodes at 0 V, vdd ramping to its value in 1 us, every
  itune and ibias within 1% of its final value 1.5 us after vdd reaches 90%

The released cells/lwt_bias.spice keeps the reference, the pfet and nfet
units, the iunit and itune lines and the start-up sized here. Its vcm (10 uA
through 45 kOhm below vdd) and its ibias pins (copies of the triode
replica's current) replaced the 0.25 V vcm string and the 5 uA ibias units
that the [sizing: vcm] block and the ibias budget above describe; those are
the first cut's, in git history only
(git show e6b194d:sizing/candidates/first_cut/lwt_bias.spice).

Mismatch: sigma(dVt) = A_vt/sqrt(W L) per device, A_vt the kit's
sw_mm_vth0_* (read from its models_global.spice), and
sigma(I)/I = (gm/Id) sigma(dVt) with gm/Id at the operating point.

Gate lines: a mirror's gate line settles with tau = C_line/gm, C_line the
sum of the gate capacitances (cgg) on it and gm that of its diode. A pfet
line starts at V_SG = 0 (its gates ride up with vdd), so its nfet side must
also deliver the charge C_line V_SG before the diode takes over.

Single-device figures come from one ngspice operating point per corner of
small test structures (a mirror device with its tied-gate cascode, fed by
its current), read from the kit's combined models. The inversion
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
I_UNIT = 0.4e-6      # DAC unit
N_REF = 50           # DAC reference diode, units: iunit = N_REF x I_UNIT = 20 uA
M_FAN = 4            # itune fan-out diode, units: itune = idac / M_FAN
I_REF = 10e-6        # bench reference
I_BIAS = 5e-6        # ibias per cell, and the pfet unit of vbp
I_TUNE_FULL = 12.8e-6  # itune per cell at code 127
I_TUNE_0 = 0.1e-6      # itune per cell at code 0
SIGMA_UNIT_MAX = 0.01  # DAC unit current sigma
VCM_WINDOW = (0.22, 0.29)
PIN_TOP = 1.0          # itune pin must reach this at every corner
T_SETTLE = 1.5e-6      # start-up budget after vdd reaches 90%
LN100 = math.log(100)  # time constants to settle within 1%

# ---- chosen devices (W, L in um), as in cells/lwt_dac7.spice, cells/lwt_bias.spice
DAC_UNIT = ("nfet_01v8", 1, 14)
DAC_CASC = ("nfet_01v8_lvt", 4, 0.5)
DAC_SW = ("nfet_01v8", 1, 0.5)
N_UNIT = ("nfet_01v8", 4, 10)          # 2 uA
N_CASC = ("nfet_01v8_lvt", 16, 0.5)    # per 2 uA unit
P_UNIT = ("pfet_01v8", 36, 3)          # 5 uA
P_CASC = ("pfet_01v8_lvt", 20, 1)      # per 5 uA unit
T_UNIT = ("pfet_01v8", 50, 1)          # itune, 0.1-12.8 uA
T_CASC = ("pfet_01v8_lvt", 12.5, 0.5)
K_PULLUP = ("pfet_01v8", 0.42, 15)     # start-up: k pull-up, three in series, gates at vss
N_PULLUP = 3
K_DET = ("nfet_01v8", 5, 14)           # start-up: 5 DAC units wide, gate on iunit
K_HOLD = ("nfet_01v8", 8, 2.5)         # start-up: hold-down sink, gate on the nref line
VCM_RES_W, VCM_RES_SEGMENTS = 1.41, 4
DAC_UNIT_L_CHOICES = (6, 10, 14, 20)   # W = 1, for the area table
T_UNIT_L_CHOICES = (0.5, 1, 1.5, 2)    # W/L = 50, for the fan-out table
C_WIRE_IUNIT = 50e-15                  # the netlists' estimated wire loads
C_WIRE_IDAC = 50e-15 + 80e-15          # wire, and the DAC's 128 switch drains (estimate)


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
        ("tfull", False, T_UNIT, T_CASC, I_TUNE_FULL),
        ("t0", False, T_UNIT, T_CASC, I_TUNE_0),
    ]
    rows += [(f"wi_{n}", nm, m, None, i / 1000) for n, nm, m, c, i in rows[:4]]  # weak inversion: n
    rows += [(f"dacl{l}", True, ("nfet_01v8", 1, l), None, I_UNIT) for l in DAC_UNIT_L_CHOICES]
    rows += [(f"wi_dacl{l}", True, ("nfet_01v8", 1, l), None, I_UNIT / 1000) for l in DAC_UNIT_L_CHOICES]
    rows += [(f"tl{l}", False, ("pfet_01v8", 50 * l, l), None, I_TUNE_0) for l in T_UNIT_L_CHOICES]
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
        saves += [f"v({g})", f"@m.xm_{name}.m{dev}[gm]", f"@m.xm_{name}.m{dev}[id]", f"@m.xm_{name}.m{dev}[vdsat]",
                  f"@m.xm_{name}.m{dev}[cgg]"]
        if casc:
            saves += [f"v({x})", f"@m.xc_{name}.msky130_fd_pr__{casc[0]}[vdsat]",
                      f"@m.xc_{name}.msky130_fd_pr__{casc[0]}[cgg]"]
    # off switches at code 0: 127 units, gate at vss, drain at the idac level, source pulled to vss
    lines += [f"Vdl dl 0 {vdd - 0.66}", mos("sw_off", "dl", 0, 0, 0, *DAC_SW, "m=127")]
    saves.append("i(vdl)")
    # on switch of the 64-unit weight at 64 units, source held at the cascode's level
    lines += ["Vson son 0 0.3", f"Ison vdd don {64 * I_UNIT:g}", mos("sw_on", "don", "vdd", "son", 0, *DAC_SW, "m=64")]
    saves.append("v(don)")
    # start-up: k pull-up into k held low (0.1 V); detector at the DAC unit's gate; hold-down at the nref gate
    chain = ["vdd"] + [f"kp{i}" for i in range(1, N_PULLUP)] + ["kl"]
    lines += [mos(f"kpu{i}", chain[i + 1], 0, chain[i], "vdd", *K_PULLUP) for i in range(N_PULLUP)]
    lines += ["Vkl kl 0 0.1",
              "Vkd kd 0 0.1", mos("kdet", "kd", "g_dac", 0, 0, *K_DET),
              "Vhd hd 0 0.3", mos("khold", "hd", "g_nref", 0, 0, *K_HOLD)]
    saves += ["i(vkl)", "i(vkd)", "i(vhd)"]
    lines += [".control", "op", "print " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, folder):
    path = folder / f"{corner}.sp"
    path.write_text(deck(corner))
    init = folder / ".spiceinit"
    init.write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)$", run.stdout, re.M))
    text = (run.stdout + run.stderr).lower()
    if run.returncode or "error" in text or "fatal" in text or not values:
        sys.exit(f"ngspice failed at {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return {k: float(v) for k, v in values.items()}


def point(values, name, nmos, main, corner):
    """Figures of one structure: V_GS, V_DS of the mirror device, gm/Id, vdsat, IC, cgg."""
    vdd = CORNERS[corner][2]
    dev = "sky130_fd_pr__" + main[0]
    v = lambda node: values[f"v({node})"]
    gm, i_d = values[f"@m.xm_{name}.m{dev}[gm]"], abs(values[f"@m.xm_{name}.m{dev}[id]"])
    out = {"gm": gm, "gmid": gm / i_d, "vdsat": abs(values[f"@m.xm_{name}.m{dev}[vdsat]"]),
           "cgg": values[f"@m.xm_{name}.m{dev}[cgg]"]}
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


def casc(values, name, device, key):
    return abs(values[f"@m.xc_{name}.msky130_fd_pr__{device[0]}[{key}]"])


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

    print(f"\n[sizing: dac unit] nfet_01v8 W=1 at {I_UNIT * 1e6:g} uA: area for sigma(I) = 1% against L")
    print(f"  A_vt nfet_01v8 {a_vt('nfet_01v8') * 1e3:.3f} mV um")
    for l in DAC_UNIT_L_CHOICES:
        g = worst(f"dacl{l}", "gmid")
        need = (g * a_vt("nfet_01v8") / SIGMA_UNIT_MAX) ** 2
        print(f"  L={l:<3} worst gm/Id {g:5.1f} /V  IC(tt) {P['tt'][f'dacl{l}']['ic']:5.2f}  area for 1%: {need:6.1f} um2"
              f"  W=1 gives {l} um2: sigma(I) {100 * sigma_i(('nfet_01v8', 1, l), g):.2f}%"
              f"  cgg {P['tt'][f'dacl{l}']['cgg'] * 1e15:5.1f} fF")
    table("dac", "unit W=1 L=14 + lvt W=4 L=0.5")
    s_dac = sigma_i(DAC_UNIT, worst("dac", "gmid"))
    print(f"  chosen: sigma(dVt) {1e3 * a_vt('nfet_01v8') / math.sqrt(DAC_UNIT[1] * DAC_UNIT[2]):.2f} mV, "
          f"sigma(I) {100 * s_dac:.2f}% per unit (worst corner); the 63->64 step: "
          f"sigma {s_dac * math.sqrt(127):.2f} LSB")

    print("\n[sizing: dac cascode] unit V_DS = V_GS(unit) - V_GS(lvt cascode), against the unit's vdsat")
    for c in CORNERS:
        p = P[c]["dac"]
        need = p["vds"] + casc(values[c], "dac", DAC_CASC, "vdsat")
        print(f"  {c:10s} V_DS {p['vds']:.3f} V (vdsat {p['vdsat']:.3f} V); output needs about {need:.3f} V")

    print("\n[sizing: dac switch] nfet_01v8 W=1 L=0.5 per unit")
    for c in CORNERS:
        leak = abs(values[c]["i(vdl)"])
        drop = values[c]["v(don)"] - 0.3
        print(f"  {c:10s} 127 off units, drain at vdd-0.66 V (highest code-0 idac): {leak * 1e12:8.1f} pA = "
              f"{100 * leak / I_UNIT:.3f}% of a unit;  64-unit switch at {64 * I_UNIT * 1e6:.1f} uA: {1e3 * drop:.1f} mV")

    print(f"\n[sizing: dac line] iunit: {N_REF} reference units + 128 + the 5-unit start-up detector, "
          f"charged by {N_REF * I_UNIT * 1e6:.0f} uA")
    for c in CORNERS:
        p, v = P[c]["dac"], values[c]
        c_line = (N_REF + 128 + 5) * p["cgg"] + (N_REF + 128) * casc(v, "dac", DAC_CASC, "cgg") + C_WIRE_IUNIT
        gm = N_REF * p["gm"]
        slew = c_line * p["vgs"] / (N_REF * I_UNIT)
        slew_old = (129 * p["cgg"] * 2 + 50e-15) * p["vgs"] / 0.2e-6
        print(f"  {c:10s} C_line {c_line * 1e12:5.1f} pF  tau {1e9 * c_line / gm:5.1f} ns (1%: {1e9 * LN100 * c_line / gm:4.0f} ns)"
              f"  charge to V_GS {p['vgs']:.3f} V at {N_REF * I_UNIT * 1e6:.0f} uA: {1e9 * slew:4.0f} ns "
              f"(a 0.2 uA diode on W=1 L=20 units: {1e6 * slew_old:4.1f} us)")

    print("\n[sizing: nfet unit] nfet_01v8 W=4 L=10 at 2 uA, lvt cascode W=16 L=0.5 per unit")
    table("nref", "unit")
    s_n = sigma_i(N_UNIT, worst("nref", "gmid"))
    print(f"  sigma(I) {100 * s_n:.2f}% per unit")

    print("\n[sizing: pfet unit] pfet_01v8 W=36 L=3 at 5 uA, lvt cascode W=20 L=1 per unit")
    table("pref", "unit")
    s_p = sigma_i(P_UNIT, worst("pref", "gmid"))
    print(f"  sigma(I) {100 * s_p:.2f}% per unit (ibias per cell)")

    n_iu = round(N_REF * I_UNIT / I_BIAS)
    print(f"\n[sizing: iunit] {n_iu} pfet units of vbp ({n_iu * I_BIAS * 1e6:.0f} uA) into the DAC's {N_REF}-unit reference")
    full = math.sqrt(s_n ** 2 * (1 / 5 + 1 / 5) + s_p ** 2 * (1 / 2 + 1 / n_iu) + s_dac ** 2 * (1 / N_REF + 1 / 128))
    print(f"  full-scale sigma common to all cells (nfet 5:5, pfet 2:{n_iu}, DAC {N_REF}:128): {100 * full:.2f}%")
    for c in CORNERS:
        vdd, v = CORNERS[c][2], values[c]
        top = vdd - P[c]["pref"]["vds"] - casc(v, "pref", P_CASC, "vdsat")
        print(f"  {c:10s} iunit pin top about {top:.2f} V; the DAC reference sits at {P[c]['dac']['vgs']:.3f} V")

    print(f"\n[sizing: itune unit] pfet_01v8 W={T_UNIT[1]} L={T_UNIT[2]}, 12.8 uA (full) and 0.1 uA (code 0)")
    table("tfull", "full ")
    table("t0", "code0")
    s_full, s_0 = sigma_i(T_UNIT, worst("tfull", "gmid")), sigma_i(T_UNIT, worst("t0", "gmid"))
    print(f"  sigma(I) per cell: {100 * s_full:.2f}% at full code, {100 * s_0:.2f}% at code 0")

    print(f"\n[sizing: itune cascode] lvt W={T_CASC[1]} L={T_CASC[2]}, gate on idac: V_SD(unit) and the pin's top")
    for c in CORNERS:
        vdd = CORNERS[c][2]
        for name in ("tfull", "t0"):
            p = P[c][name]
            top = vdd - p["vds"] - casc(values[c], name, T_CASC, "vdsat")
            print(f"  {c:10s} {name:5s} V_SD {p['vds']:.3f} V (vdsat {p['vdsat']:.3f} V); pin top about {top:.2f} V"
                  f" (needs {PIN_TOP} V)")

    def idac_line(c, name="t0", cgg_unit=None, gm_unit=None):
        p, v = P[c][name], values[c]
        cu = p["cgg"] if cgg_unit is None else cgg_unit
        gu = p["gm"] if gm_unit is None else gm_unit
        c_line = (M_FAN + 8) * (cu + casc(v, "t0", T_CASC, "cgg")) + C_WIRE_IDAC
        return c_line, c_line / (M_FAN * gu)

    print(f"\n[sizing: idac line] code 0: {M_FAN}-unit diode + 8 outputs + their cascodes at 0.1 uA a unit;"
          f" fan-out unit (W/L 50) against L")
    for l in T_UNIT_L_CHOICES:
        dev = ("pfet_01v8", 50 * l, l)
        g = worst(f"tl{l}", "gmid")
        taus = [idac_line(c, cgg_unit=P[c][f"tl{l}"]["cgg"], gm_unit=P[c][f"tl{l}"]["gm"])[1] for c in CORNERS]
        print(f"  L={l:<4} W={50 * l:<5g} sigma(I) per cell at code 0 {100 * sigma_i(dev, g):.2f}%"
              f"  tau(code 0) worst {1e9 * max(taus):4.0f} ns (1%: {1e9 * LN100 * max(taus):4.0f} ns)")
    for c in CORNERS:
        c_line, tau = idac_line(c)
        v_sg = P[c]["t0"]["vgs"]
        print(f"  {c:10s} chosen: C_line {c_line * 1e12:4.2f} pF  tau {1e9 * tau:4.0f} ns (1%: {1e9 * LN100 * tau:4.0f} ns);"
              f" charge to V_SG {v_sg:.3f} V by the code-0 DAC ({I_UNIT * 1e6:g} uA): {1e6 * c_line * v_sg / I_UNIT:.1f} us")

    print("\n[sizing: start-up] k = not ready: pull-up against the detector (5 DAC units on iunit);"
          " hold-down sink on idac while k is high")
    for c in CORNERS:
        v = values[c]
        pu, det, hold = abs(v["i(vkl)"]), abs(v["i(vkd)"]), abs(v["i(vhd)"])
        c_line, _ = idac_line(c)
        v_sg = P[c]["t0"]["vgs"]
        print(f"  {c:10s} pull-up {pu * 1e6:.2f} uA, detector at the final iunit {det * 1e6:.2f} uA "
              f"(k low with {det / pu:.2f}x margin; it lets go at {100 * pu / det:.0f}% of a unit's current); "
              f"hold-down {hold * 1e6:.1f} uA: idac line charged in {1e9 * c_line * v_sg / hold:.0f} ns")

    print("\n[sizing: headroom] at each corner: levels set by the pfet diodes against what the nfet side needs")
    for c in CORNERS:
        vdd, v = CORNERS[c][2], values[c]
        idac = vdd - P[c]["tfull"]["vgs"]
        dac_need = P[c]["dac"]["vds"] + casc(v, "dac", DAC_CASC, "vdsat") + (v["v(don)"] - 0.3)
        vbp = vdd - P[c]["pref"]["vgs"]
        n_need = P[c]["nref"]["vds"] + casc(v, "nref", N_CASC, "vdsat")
        print(f"  {c:10s} idac {idac:.3f} V (DAC needs {dac_need:.3f});  vbp {vbp:.3f} V "
              f"(nfet copy needs {n_need:.3f})")

    print("\n[sizing: vcm] 10 uA into four res_high_po segments, w=1.41")
    r_of, tc1, l = vcm_resistor()
    l = round(l, 1)
    print(f"  TC1 {tc1 * 1e3:.3f}e-3/K; centred segment length {l} um, R(tt) {r_of(l, 'tt') / 1e3:.2f} kOhm")
    for c in CORNERS:
        print(f"  {c:10s} vcm {I_REF * r_of(l, c):.4f} V (window {VCM_WINDOW[0]}-{VCM_WINDOW[1]} V)")
    for res, temp in (("low", -20), ("high", 85)):
        print(f"  crossing: res {res} at {temp} C: vcm {I_REF * r_of(l, 'tt', res, temp):.4f} V")

    print("\n[sizing: supply] bias + DAC from vdd, full code (uA)")
    pu_max = max(abs(values[c]["i(vkl)"]) for c in CORNERS)
    parts = {"iref": 10, "pfet reference": 10, "ibias 8 x 5": 40, "vcm": 10,
             f"iunit ({n_iu} pfet units)": N_REF * I_UNIT * 1e6,
             "DAC (through the idac diode)": 128 * I_UNIT * 1e6, "itune 8 x 12.8": 102.4,
             "start-up pull-up (worst corner)": pu_max * 1e6}
    for k, v in parts.items():
        print(f"  {k:32s} {v:6.1f}")
    print(f"  {'total':32s} {sum(parts.values()):6.1f}  (budget 300)")


if __name__ == "__main__":
    main()
