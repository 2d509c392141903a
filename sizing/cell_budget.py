"""One-cell budget of candidate lwt_gm cells at the four locked corners."""

import argparse
import math
import re
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for path in (HERE, ROOT, ROOT / "benches" / "post"):
    sys.path.insert(0, str(path))
import noise_top  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError, wrdata  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
MIM_DENSITY = {"low": 1.78, "typ": 2.00, "high": 2.23}
CODES = (0, 64, 127)
LOOP_CODES = (0, 127)
OFFSET_CODES = (0, 127)
FOLD_CODES = (0, 127)
SEEDS = tuple(range(1, 21))
TONE_V = 0.1
FIT_SPAN_V = 0.2
SWEEP_SPAN_V = 0.25
SWEEP_STEP_V = 2.5e-3
STEP_V = 1e-3
NOISE_HZ = 2e6
TOP = 5
KIT_MATCHING = "sky130A/libs.tech/combined/continuous/models_global.spice"
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class BudgetError(Exception):
    """A run or a figure that the budget cannot give."""


# arithmetic

def odd_fit(vd, current, span=FIT_SPAN_V, order=5):
    """(a1, a3) of a least-squares polynomial fit over |vd| <= SPAN.

    The even terms are fitted alongside as nuisances, so that the offset and
    a square term cannot leak into a1 and a3 on a grid that is not symmetric.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.shape != current.shape or vd.ndim != 1:
        raise ValueError("odd_fit: vd and current differ in shape")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(current))):
        raise ValueError("odd_fit: a value is not a finite number")
    inside = np.abs(vd) <= span * (1 + 1e-9)
    v, i = vd[inside], current[inside]
    if len(v) < 2 * (order + 1):
        raise ValueError(f"odd_fit: {len(v)} points within +-{span} V, too few for order {order}")
    if v.min() > -0.9 * span or v.max() < 0.9 * span:
        raise ValueError(f"odd_fit: the sweep does not reach +-{span} V")
    scale = span
    basis = np.vander(v / scale, order + 1, increasing=True)
    coef, *_ = np.linalg.lstsq(basis, i, rcond=None)
    a1 = coef[1] / scale
    a3 = coef[3] / scale ** 3
    if a1 == 0:
        raise ValueError("odd_fit: a1 is zero")
    return a1, a3


def im3_dbc(a1, a3, amplitude=TONE_V):
    """IM3 of two tones of AMPLITUDE (V peak) each, from a1 and a3, in dBc."""
    if not (math.isfinite(a1) and math.isfinite(a3)) or a1 == 0 or a3 == 0:
        raise ValueError(f"im3_dbc: unusable a1 {a1}, a3 {a3}")
    return 20 * math.log10(0.75 * abs(a3 / a1) * amplitude ** 2)


def slope(high, low, step=STEP_V):
    """Central-difference slope of two points STEP apart."""
    value = (high - low) / step
    if not math.isfinite(value):
        raise ValueError("slope: not a finite number")
    return value


def sigma_vt_mv(model, w, l, mult, avt):
    """sigma(dVt) of one device in mV, as the kit draws it.

    W is the whole width (the kit divides by sqrt(l w mult), so fingers do
    not enter), MULT the device's m. The kit scales the nfet_01v8 draw by a
    geometry factor of its own, near 1.
    """
    if model not in avt:
        raise ValueError(f"sigma_vt_mv: no matching constant for {model}")
    if not (w > 0 and l > 0 and mult > 0):
        raise ValueError(f"sigma_vt_mv: {model} W {w} L {l} m {mult}")
    sigma = avt[model] / math.sqrt(w * l * mult)
    if model == "sky130_fd_pr__nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def offset_by_role(items):
    """(total, [(role, sigma), ...] largest first) from (role, sigma) items,
    each sigma already referred to the input, summed in power."""
    roles = {}
    for role, sigma in items:
        if not math.isfinite(sigma):
            raise ValueError(f"offset_by_role: {role} has no finite sigma")
        roles[role] = roles.get(role, 0.0) + sigma * sigma
    if not roles:
        raise ValueError("offset_by_role: no devices")
    total = math.sqrt(sum(roles.values()))
    ranked = sorted(((r, math.sqrt(p)) for r, p in roles.items()), key=lambda rp: -rp[1])
    return total, ranked


def fc_full(fc_tt, gm_corner, gm_tt, cap_corner, cap_tt="typ"):
    """The full-code cutoff at a corner, scaled from tt by Gm and MIM density."""
    for setting in (cap_corner, cap_tt):
        if setting not in MIM_DENSITY:
            raise ValueError(f"fc_full: no MIM density for cap setting {setting!r}")
    if not (gm_tt > 0 and gm_corner > 0 and fc_tt > 0):
        raise ValueError(f"fc_full: Gm {gm_corner}, {gm_tt} or fc {fc_tt} not positive")
    return fc_tt * gm_corner / gm_tt * MIM_DENSITY[cap_tt] / MIM_DENSITY[cap_corner]


def fold_margin(sides, tail):
    """(margin in A, ratio) of one core amplifier from its devices' currents.

    SIDES holds each side's fold currents and TAIL the tail's. The margin is
    the smaller side's sum less the whole tail, and the ratio that side over
    the tail.
    """
    groups = [("side", list(s)) for s in sides] + [("tail", list(tail))]
    if len(sides) < 2 or any(not g for _, g in groups):
        raise ValueError("fold_margin: needs two sides and a tail, each with a current")
    for part, values in groups:
        for value in values:
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"fold_margin: a {part} current is {value!r}, not positive")
    fold = min(sum(s) for s in sides)
    whole = sum(tail)
    return fold - whole, fold / whole


def _phase_deg(freq, h):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape or len(freq) < 2:
        raise ValueError("table: frequency and response differ in shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ValueError("table: a value is not a finite number")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("table: frequency does not increase from above 0")
    return freq, h, np.degrees(np.unwrap(np.angle(h)))


def lag_deg(freq, h, at):
    """Phase lag of H at AT against its phase at the table's first frequency."""
    freq, h, phase = _phase_deg(freq, h)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"lag_deg: {at:.4g} Hz is outside the table")
    return phase[0] - np.interp(math.log(at), np.log(freq), phase)


def tian(v_return, i_return):
    """Loop gain from a voltage and a current injection run (Tian's double
    injection): V_RETURN is the break's driven side in the voltage run, and
    I_RETURN the current through the injection source in the current run."""
    v = np.asarray(v_return, dtype=complex)
    i = np.asarray(i_return, dtype=complex)
    tv = -(v + 1) / v
    ti = -i / (1 + i)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop):
    """(margin in deg, crossover in Hz) of a loop gain table, at its first
    fall through 0 dB. The loop must be negative feedback at the first
    frequency (phase within +-90 deg) and above 0 dB there."""
    freq, loop, phase = _phase_deg(freq, loop)
    if abs(phase[0]) > 90:
        raise ValueError(f"phase_margin: loop phase {phase[0]:.1f} deg at "
                         f"{freq[0]:.3g} Hz: not negative feedback")
    gain = np.log(np.abs(loop))
    if gain[0] <= 0:
        raise ValueError(f"phase_margin: loop gain below 1 at {freq[0]:.3g} Hz")
    below = np.nonzero(gain <= 0)[0]
    if not below.size:
        raise ValueError("phase_margin: no crossover within the table")
    k = below[0]
    lf = np.log(freq)
    t = gain[k - 1] / (gain[k - 1] - gain[k])
    crossing = lf[k - 1] + t * (lf[k] - lf[k - 1])
    phase_c = phase[k - 1] + t * (phase[k] - phase[k - 1])
    return 180 + phase_c, math.exp(crossing)


# candidate and netlists

def load_candidate(path):
    """The candidate of a candidate.toml, checked; raises BudgetError."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise BudgetError(f"{path}: {err}") from None
    need = {"files": list, "vcm": (int, float, dict), "itune_unit": (int, float),
            "ibias": (int, float, dict), "cload": (int, float), "fc_full_tt": (int, float),
            "lag_design_deg": (int, float), "probes": dict, "fold": dict}
    for key, kind in need.items():
        if key not in data:
            raise BudgetError(f"{path}: no {key}")
        if not isinstance(data[key], kind) or isinstance(data[key], bool):
            raise BudgetError(f"{path}: {key} is {type(data[key]).__name__}")
    extra = set(data) - set(need)
    if extra:
        raise BudgetError(f"{path}: unknown keys {sorted(extra)}")
    for key in ("itune_unit", "cload", "fc_full_tt"):
        if not data[key] > 0:
            raise BudgetError(f"{path}: {key} must be positive")
    files = [(path.parent / f).resolve() for f in data["files"]]
    for f in files:
        if not f.is_file():
            raise BudgetError(f"{path}: no file {f}")
    vcm = per_corner(path, "vcm", data["vcm"])
    for corner, value in vcm.items():
        if not 0 < value < spice.CORNERS[corner]["vdd"]:
            raise BudgetError(f"{path}: vcm at {corner} is {value!r}")
    ibias = per_corner(path, "ibias", data["ibias"])
    for corner, value in ibias.items():
        if not value > 0:
            raise BudgetError(f"{path}: ibias at {corner} is {value!r}")
    for name, expr in data["probes"].items():
        if not name.isidentifier() or not isinstance(expr, str) or not expr.strip():
            raise BudgetError(f"{path}: probe {name!r} = {expr!r}")
    fold_table(path, data["fold"])
    return dict(data, files=files, vcm=vcm, ibias=ibias, name=path.parent.name, path=path)


def fold_table(path, fold):
    """Check the [fold] table: amplifier instance paths, the device names of
    each side's fold sources and of the tail."""
    if set(fold) != {"amplifiers", "sides", "tail"}:
        raise BudgetError(f"{path}: [fold] must hold exactly amplifiers, sides and tail")

    def names(key, value):
        if not (isinstance(value, list) and value
                and all(isinstance(v, str) and v.strip() and " " not in v for v in value)):
            raise BudgetError(f"{path}: fold {key} is {value!r}, not a list of names")

    names("amplifiers", fold["amplifiers"])
    names("tail", fold["tail"])
    if not isinstance(fold["sides"], list) or len(fold["sides"]) < 2:
        raise BudgetError(f"{path}: fold sides must list at least two sides")
    for side in fold["sides"]:
        names("sides", side)
    listed = [n.lower() for side in fold["sides"] for n in side] + [n.lower() for n in fold["tail"]]
    amplifiers = [a.lower() for a in fold["amplifiers"]]
    for kind, group in (("device", listed), ("amplifier", amplifiers)):
        twice = sorted({n for n in group if group.count(n) > 1})
        if twice:
            raise BudgetError(f"{path}: fold names {kind} {', '.join(twice)} more than once")


def per_corner(path, key, value):
    """A number, or a table naming every corner, as a table of numbers."""
    if not isinstance(value, dict):
        value = {c: value for c in CORNERS}
    if set(value) != set(CORNERS):
        raise BudgetError(f"{path}: {key} must name exactly {', '.join(CORNERS)}")
    for corner, v in value.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise BudgetError(f"{path}: {key} at {corner} is {v!r}")
    return value


def logical_lines(text):
    """Netlist lines with continuations joined and spaces around '=' removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", l) if l[:1] not in "*" else l for l in lines]


def instance(line):
    """(name, nodes, subcircuit, params) of an X line, or None."""
    if not line[:1].lower() == "x":
        return None
    words = line.split()
    plain = [w for w in words if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words if "=" in w)
    if len(plain) < 3:
        raise ValueError(f"netlist: cannot read {line!r}")
    return plain[0], plain[1:-1], plain[-1].lower(), params


def subcircuits(lines):
    """{name: (ports, [(index, line), ...])} of every .subckt in LINES."""
    subs, current = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if current:
                raise ValueError(f"netlist: .subckt {words[1]} inside {current}")
            current = words[1].lower()
            subs[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if not current:
                raise ValueError("netlist: .ends without .subckt")
            current = None
        elif current and line and not line.startswith("*"):
            subs[current][1].append((index, line))
    if current:
        raise ValueError(f"netlist: {current} has no .ends")
    return subs


def _rebuild(name, nodes, subckt, params):
    return " ".join([name, *nodes, subckt, *(f"{k}={v}" for k, v in params.items())])


def open_loop_copy(text):
    """A copy of lwt_gm, lwt_gm_open, with the lwt_mult instance's first two
    nodes renamed gq1 gq2 and those four nets added as ports (amplifier side
    first). Returns the subcircuit's text."""
    lines = logical_lines(text)
    subs = subcircuits(lines)
    if "lwt_gm" not in subs:
        raise ValueError("open_loop_copy: no .subckt lwt_gm")
    ports, body = subs["lwt_gm"]
    mults = [(i, instance(l)) for i, l in body if instance(l) and instance(l)[2] == "lwt_mult"]
    if len(mults) != 1:
        raise ValueError(f"open_loop_copy: lwt_gm holds {len(mults)} lwt_mult instances, not 1")
    index, (name, nodes, subckt, params) = mults[0]
    if len(nodes) < 2:
        raise ValueError("open_loop_copy: lwt_mult instance has fewer than two nodes")
    side = nodes[:2]
    used = {w.lower() for _, l in body for w in l.split()} | {p.lower() for p in ports}
    if used & {"gq1", "gq2"}:
        raise ValueError("open_loop_copy: lwt_gm already uses gq1 or gq2")
    if side[0] in ports or side[1] in ports or side[0] == side[1]:
        raise ValueError(f"open_loop_copy: lwt_mult's gate nets {side} are ports or one net")
    out = [f".subckt lwt_gm_open {' '.join(ports + side + ['gq1', 'gq2'])}"]
    for i, line in body:
        out.append(_rebuild(name, ["gq1", "gq2"] + nodes[2:], subckt, params) if i == index else line)
    out.append(".ends lwt_gm_open")
    return "\n".join(out) + "\n"


def offset_copy(text, avt, top="lwt_gm", prefix="x1"):
    """The netlist with a dc source Vvt_NAME in series with every MOS gate,
    and the devices under TOP: [{path, source, role, model, sigma_mv}]."""
    lines = logical_lines(text)
    subs = subcircuits(lines)
    if top not in subs:
        raise ValueError(f"offset_copy: no .subckt {top}")
    inside = {i for _, body in subs.values() for i, _ in body}
    out = []
    for index, line in enumerate(lines):
        found = instance(line) if index in inside else None
        if found and MOS.match(found[2]):
            name, nodes, model, params = found
            if len(nodes) != 4:
                raise ValueError(f"offset_copy: {name} has {len(nodes)} nodes, not 4")
            gate = f"vt_{name.lower()}"
            out.append(f"Vvt_{name.lower()} {gate} {nodes[1]} dc 0")
            out.append(_rebuild(name, [nodes[0], gate, *nodes[2:]], model, params))
        else:
            out.append(line)

    devices = []

    def walk(sub, path):
        for _, line in subs[sub][1]:
            found = instance(line)
            if not found:
                continue
            name, nodes, model, params = found
            here = f"{path}.{name.lower()}"
            if model in subs:
                walk(model, here)
            elif MOS.match(model):
                try:
                    w, l = float(params["w"]), float(params["l"])
                    mult = float(params.get("m", params.get("mult", 1)))
                except (KeyError, ValueError):
                    raise ValueError(f"offset_copy: {here} has no numeric W and L") from None
                devices.append(dict(path=here, model=model,
                                    source=f"v.{path}.vvt_{name.lower()}",
                                    role=noise_top.role(f"m.{here}"),
                                    sigma_mv=sigma_vt_mv(model, w, l, mult, avt)))
            elif not model.startswith("sky130_fd_pr__"):
                raise ValueError(f"offset_copy: {here} is a {model}, defined nowhere")

    walk(top, prefix)
    if not devices:
        raise ValueError(f"offset_copy: no MOS device under {top}")
    return "\n".join(out) + "\n", devices


def fold_devices(fold, devices):
    """{amplifier: {"sides": [[(name, path, model), ...], ...], "tail": [...]}}
    of the [fold] table, every device found among DEVICES (offset_copy's)."""
    models = {d["path"]: d["model"] for d in devices}
    found = {}

    def look(amp, name):
        path = f"{amp}.{name}".lower()
        if path not in models:
            raise ValueError(f"fold: no MOS device {path} in the netlist")
        return name.lower(), path, models[path]

    for amp in fold["amplifiers"]:
        found[amp.lower()] = dict(sides=[[look(amp, n) for n in side] for side in fold["sides"]],
                                  tail=[look(amp, n) for n in fold["tail"]])
    return found


def fold_vectors(found, code):
    """[(vector, expression), ...] that read each fold device's [id] at CODE."""
    out = []
    for k, amp in enumerate(found, start=1):
        listed = [d for side in found[amp]["sides"] for d in side] + found[amp]["tail"]
        for name, path, model in listed:
            out.append((f"fold{code}_a{k}_{name}", f"@m.{path}.m{model}[id]"))
    return out


def fold_figures(found, code, figs):
    """{amplifier: (margin in A, ratio)} at CODE from the held run's figures."""
    out = {}
    for k, amp in enumerate(found, start=1):
        def current(device):
            return figs[f"fold{code}_a{k}_{device[0]}"]
        sides = [[current(d) for d in side] for side in found[amp]["sides"]]
        out[amp] = fold_margin(sides, [current(d) for d in found[amp]["tail"]])
    return out


def kit_avt():
    """The kit's Vt matching constants in mV um, by model name."""
    path = Path(spice.os.environ.get("PDK_ROOT", "")) / KIT_MATCHING
    try:
        text = path.read_text()
    except OSError as err:
        raise BudgetError(f"no matching constants: {err}") from None
    avt = {f"sky130_fd_pr__{m}": float(v) * 1e3 for m, v in
           re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([0-9.eE+-]+)", text)}
    for model in ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"):
        if f"sky130_fd_pr__{model}" not in avt:
            raise BudgetError(f"{path}: no matching constant for {model}")
    return avt


# decks

def _includes(paths):
    return "".join(f".include {p}\n" for p in paths)


def _sources(cand, corner, itune):
    return f"""Vdd vdd 0 {{vdd}}
Vsrc vsrc 0 {{vdd}}
Vcm vcm 0 {cand['vcm'][corner]}
It vsrc itune dc {itune}
Ib vsrc ibias dc {cand['ibias'][corner]}
"""


def _held(cand, corner, itune, files):
    """The cell with inputs from ideal sources on vcm (Vd differential) and
    outputs held at vcm; v(id) is the differential held current."""
    return _includes(files) + _sources(cand, corner, itune) + f"""Vd vd 0 dc 0 ac 1
Ep inp vcm vd 0 0.5
En inn vcm vd 0 -0.5
X1 inp inn outp outn outp outn vcm itune ibias vdd 0 lwt_gm
Vop outp vcm 0
Von outn vcm 0
Hp hp 0 vop 1
Hd id hp von -1
"""


def _pair(tag, high=STEP_V / 2):
    return f"""alter vd dc={high}
op
let {tag}p = v(id)
print {tag}p
alter vd dc={-high}
op
let {tag}m = v(id)
print {tag}m
alter vd dc=0
"""


def itune(cand, code):
    return (code + 1) * cand["itune_unit"]


def held_deck(cand, corner, fold):
    control = [".control", "set numdgt=12", "op"]
    for name, expr in cand["probes"].items():
        control += [f"let probe_{name} = {expr}", f"print probe_{name}"]
    for code in CODES:
        control += [f"alter it dc={itune(cand, code)}", _pair(f"g{code}"), "op",
                    f"let idd{code} = -i(vdd)", f"print idd{code}"]
        if code in FOLD_CODES:
            for vector, expr in fold_vectors(fold, code):
                control += [f"let {vector} = {expr}", f"print {vector}"]
    control += [f"alter it dc={itune(cand, 127)}",
                f"dc vd {-SWEEP_SPAN_V} {SWEEP_SPAN_V} {SWEEP_STEP_V}",
                "wrdata sweep.txt v(id)",
                "ac dec 40 1e5 2e9",
                "wrdata gm_ac.txt v(id)",
                f"noise v(id) vd lin 1 {NOISE_HZ} {NOISE_HZ} 1",
                "print all > noise.txt",
                ".endc"]
    return _held(cand, corner, itune(cand, 127), cand["files"]) + "\n".join(control) + "\n"


def offset_deck(cand, code, netlist, devices):
    control = [".control", "set numdgt=12", _pair("g")]
    for k, dev in enumerate(devices):
        src = dev["source"]
        control += [f"alter {src} dc={STEP_V / 2}", "op", f"let vt{k}p = v(id)", f"print vt{k}p",
                    f"alter {src} dc={-STEP_V / 2}", "op", f"let vt{k}m = v(id)", f"print vt{k}m",
                    f"alter {src} dc=0"]
    control.append(".endc")
    return _held(cand, "tt", itune(cand, code), [netlist]) + "\n".join(control) + "\n"


def seed_deck(cand):
    control = [".control", "set numdgt=12"]
    for code in OFFSET_CODES:
        control += [f"alter it dc={itune(cand, code)}", "op", f"let o{code} = v(id)",
                    f"print o{code}", _pair(f"g{code}")]
    control.append(".endc")
    return _held(cand, "tt", itune(cand, 127), cand["files"]) + "\n".join(control) + "\n"


def loop_deck(cand, corner, open_file):
    """Both core loops broken at once (Vi/Ii between the amplifier outputs
    ga1 ga2 and the quad's gates g1 g2), outputs on cload with the CMFB
    sensing them, inputs on vcm through 500 ohm."""
    body = _includes(cand["files"] + [open_file]) + _sources(cand, corner, itune(cand, 127)) + f"""Rip vcm inp 500
Rin vcm inn 500
X1 inp inn outp outn outp outn vcm itune ibias vdd 0 ga1 ga2 g1 g2 lwt_gm_open
Vi1 ga1 g1 dc 0 ac 0
Vi2 ga2 g2 dc 0 ac 0
Ii1 0 g1 dc 0 ac 0
Ii2 0 g2 dc 0 ac 0
Clp outp 0 {cand['cload']}
Cln outn 0 {cand['cload']}
"""
    control = [".control", "set numdgt=12"]
    for code in LOOP_CODES:
        control.append(f"alter it dc={itune(cand, code)}")
        for mode, sign in (("dm", -1), ("cm", 1)):
            control += ["alter vi1 acmag=1", f"alter vi2 acmag={sign}",
                        "ac dec 20 1e1 5e9", f"wrdata loop{code}{mode}v.txt v(g1)",
                        "alter vi1 acmag=0", "alter vi2 acmag=0",
                        "alter ii1 acmag=1", f"alter ii2 acmag={sign}",
                        "ac dec 20 1e1 5e9", f"wrdata loop{code}{mode}i.txt i(vi1)",
                        "alter ii1 acmag=0", "alter ii2 acmag=0"]
    control.append(".endc")
    return body + "\n".join(control) + "\n"


# runs

class Runner:
    """ngspice decks on at most two threads, with progress lines."""

    def __init__(self, name, folder, workers=2):
        self.name, self.folder = name, folder
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.lock = threading.Lock()
        self.start = time.time()

    def say(self, text):
        with self.lock:
            print(f"cell_budget: {self.name}: {text}", flush=True)

    def submit(self, tag, body, names, files=(), **corner):
        def job():
            began = time.time()
            try:
                out, work = spice.run(f"cell_budget {self.name} {tag}", body, files=files,
                                      keep=self.folder / tag, **corner)
                figs = spice.figures(out, names, f"{tag}") if names else {}
            except SystemExit as err:
                self.say(f"{tag} FAILED: {err}")
                raise BudgetError(f"{tag}: {err}") from None
            self.say(f"{tag} done in {time.time() - began:.1f} s")
            return figs, work
        return self.pool.submit(job)


def budget(cand, out_dir):
    name = cand["name"]
    folder = out_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    avt = kit_avt()
    text = "".join(Path(f).read_text() + "\n" for f in cand["files"])
    try:
        open_text = open_loop_copy(text)
        os_text, devices = offset_copy(text, avt)
        fold = fold_devices(cand["fold"], devices)
    except ValueError as err:
        raise BudgetError(f"{name}: {err}") from None
    open_file = folder / "lwt_gm_open.spice"
    open_file.write_text(open_text)
    os_file = folder / "offset_netlist.spice"
    os_file.write_text(os_text)

    run = Runner(name, folder)
    run.say(f"{len(devices)} MOS devices; runs in {folder}")
    held_names = [f"probe_{p}" for p in cand["probes"]] + [
        f"g{c}{s}" for c in CODES for s in "pm"] + [f"idd{c}" for c in CODES] + [
        vector for c in FOLD_CODES for vector, _ in fold_vectors(fold, c)]
    jobs = {}
    for corner in CORNERS:
        kw = spice.CORNERS[corner]
        jobs["held", corner] = run.submit(f"{corner}_held", held_deck(cand, corner, fold), held_names,
                                          files=("sweep.txt", "gm_ac.txt", "noise.txt"), **kw)
        loop_files = [f"loop{c}{m}{k}.txt" for c in LOOP_CODES for m in ("dm", "cm") for k in "vi"]
        jobs["loop", corner] = run.submit(f"{corner}_loop", loop_deck(cand, corner, open_file),
                                          [], files=loop_files, **kw)
    for code in OFFSET_CODES:
        names = ["gp", "gm"] + [f"vt{k}{s}" for k in range(len(devices)) for s in "pm"]
        jobs["offset", code] = run.submit(f"tt_offset{code}", offset_deck(cand, code, os_file, devices),
                                          names, **spice.CORNERS["tt"])
    seed_names = [f"o{c}" for c in OFFSET_CODES] + [f"g{c}{s}" for c in OFFSET_CODES for s in "pm"]
    for seed in SEEDS:
        jobs["seed", seed] = run.submit(f"tt_seed{seed}", seed_deck(cand), seed_names,
                                        seed=seed, **spice.CORNERS["tt"])

    figures, failed = {}, []

    def settle(key, fn):
        """Record FN's figures under KEY, or the failure."""
        try:
            figures[key] = fn()
        except (BudgetError, ValueError, MeasureError, KeyError) as err:
            failed.append(f"{key}: {err}")

    def result(key):
        return jobs[key].result()

    held = {}
    for corner in CORNERS:
        def one(corner=corner):
            figs, work = result(("held", corner))
            gm = {c: slope(figs[f"g{c}p"], figs[f"g{c}m"]) for c in CODES}
            return dict(figs=figs, work=work, gm=gm)
        try:
            held[corner] = one()
        except (BudgetError, ValueError, KeyError) as err:
            failed.append(f"{corner} held-cell run: {err}")

    for corner in CORNERS:
        if corner not in held:
            continue
        h = held[corner]

        def noise(h=h):
            freq, inoise, onoise, devs = noise_top.contributors((h["work"] / "noise.txt").read_text())
            if abs(freq - NOISE_HZ) > 1:
                raise ValueError(f"noise at {freq} Hz, not {NOISE_HZ}")
            sums = {}
            for path, density in devs:
                role = noise_top.role(noise_top.label(path))
                sums[role] = sums.get(role, 0.0) + density ** 2
            share = sorted(((r, 100 * p / onoise ** 2) for r, p in sums.items()), key=lambda rp: -rp[1])
            return dict(vn_nv=inoise * 1e9, roles=share[:TOP])

        def linearity(h=h):
            data = wrdata.read(h["work"] / "sweep.txt", vectors=1)
            a1, a3 = odd_fit(data.scale, data.values[0])
            return dict(a3_a1=a3 / a1, im3_dbc=im3_dbc(a1, a3))

        def gm(h=h):
            g = h["gm"]
            if g[127] <= 0:
                raise ValueError(f"Gm at full code is {g[127]} S, not positive")
            return dict(gm_us={c: g[c] * 1e6 for c in CODES},
                        law={c: g[c] / ((c + 1) / 128 * g[127]) for c in CODES})

        def probes(h=h):
            return {p: h["figs"][f"probe_{p}"] for p in cand["probes"]}

        def systematic(h=h):
            return {c: -(h["figs"][f"g{c}p"] + h["figs"][f"g{c}m"]) / 2 / h["gm"][c] * 1e3
                    for c in OFFSET_CODES}

        def current(h=h):
            return {c: h["figs"][f"idd{c}"] * 1e6 for c in (0, 127)}

        def folds(h=h):
            return {c: fold_figures(fold, c, h["figs"]) for c in FOLD_CODES}

        settle((corner, "noise"), noise)
        settle((corner, "linearity"), linearity)
        settle((corner, "gm"), gm)
        settle((corner, "probes"), probes)
        settle((corner, "idd"), current)
        settle((corner, "fold"), folds)
        if corner == "tt":
            settle(("tt", "systematic"), systematic)

    for corner in CORNERS:
        def lag(corner=corner):
            if "tt" not in held or corner not in held:
                raise BudgetError("no Gm at tt or at this corner")
            fc = fc_full(cand["fc_full_tt"], held[corner]["gm"][127], held["tt"]["gm"][127],
                         spice.CORNERS[corner]["cap"])
            data = wrdata.read(held[corner]["work"] / "gm_ac.txt", vectors=1, complex=True)
            lag = lag_deg(data.scale, data.values[0], fc)
            return dict(fc_mhz=fc / 1e6, lag_deg=lag, residual_deg=lag - cand["lag_design_deg"])

        def loops(corner=corner):
            _, work = result(("loop", corner))
            margins = {}
            for code in LOOP_CODES:
                for mode in ("dm", "cm"):
                    v = wrdata.read(work / f"loop{code}{mode}v.txt", vectors=1, complex=True)
                    i = wrdata.read(work / f"loop{code}{mode}i.txt", vectors=1, complex=True)
                    if not np.array_equal(v.scale, i.scale):
                        raise ValueError("voltage and current runs differ in frequency")
                    try:
                        pm, fu = phase_margin(v.scale, tian(v.values[0], i.values[0]))
                    except ValueError as err:
                        raise ValueError(f"code {code} {mode}: {err}") from None
                    low = abs(tian(v.values[0][:1], i.values[0][:1])[0])
                    margins[code, mode] = (pm, fu / 1e6, 20 * math.log10(low))
            return margins

        settle((corner, "lag"), lag)
        settle((corner, "loop"), loops)

    for code in OFFSET_CODES:
        def by_source(code=code):
            figs, _ = result(("offset", code))
            gm = slope(figs["gp"], figs["gm"])
            items = []
            for k, dev in enumerate(devices):
                per_mv = slope(figs[f"vt{k}p"], figs[f"vt{k}m"]) / gm
                items.append((dev["role"], abs(per_mv) * dev["sigma_mv"]))
            total, ranked = offset_by_role(items)
            return dict(total_mv=total, roles=ranked[:TOP])
        settle(("tt", f"offset{code}"), by_source)

    def sample():
        values = {c: [] for c in OFFSET_CODES}
        for seed in SEEDS:
            figs, _ = result(("seed", seed))
            for c in OFFSET_CODES:
                g = slope(figs[f"g{c}p"], figs[f"g{c}m"])
                values[c].append(-figs[f"o{c}"] / g * 1e3)
        if any(len(set(v)) < len(v) for v in values.values()):
            raise ValueError("two seeds drew the same offset: mismatch not applied")
        return {c: dict(sigma_mv=float(np.std(v, ddof=1)), mean_mv=float(np.mean(v)))
                for c, v in values.items()}
    settle(("tt", "seeds"), sample)

    run.pool.shutdown()
    run.say(f"all runs finished in {time.time() - run.start:.0f} s")
    return figures, failed


# report

def _fmt(value, digits=1):
    return f"{value:.{digits}f}"


def table(cand, figures):
    """The budget as markdown: (text, missing), MISSING naming each figure
    that no run gave."""
    missing = []

    def cell(corner, key, fn):
        if (corner, key) not in figures:
            missing.append(f"{corner} {key}")
            return "FAILED"
        return fn(figures[corner, key])

    rows = [("noise at 2 MHz (nV/rtHz)", "noise", lambda f: _fmt(f["vn_nv"]))]
    for n in range(TOP):
        rows.append((f"noise role {n + 1} (share of power)", "noise",
                     lambda f, n=n: f"{f['roles'][n][0]} {f['roles'][n][1]:.0f} %"))
    rows += [("a3/a1 (1/V^2)", "linearity", lambda f: f"{f['a3_a1']:.3f}"),
             ("IM3, 2 x 0.1 V peak (dBc)", "linearity", lambda f: _fmt(f["im3_dbc"]))]
    for c in CODES:
        rows.append((f"Gm, code {c} (uS)", "gm", lambda f, c=c: _fmt(f["gm_us"][c], 2 if c == 0 else 1)))
    for c in (0, 64):
        rows.append((f"Gm({c}) / ((code+1)/128 Gm(127))", "gm", lambda f, c=c: f"{f['law'][c]:.3f}"))
    rows += [("fc_full, scaled (MHz)", "lag", lambda f: _fmt(f["fc_mhz"])),
             ("lag_deg at fc_full", "lag", lambda f: _fmt(f["lag_deg"])),
             (f"residual_deg (lag - {cand['lag_design_deg']:g})", "lag", lambda f: _fmt(f["residual_deg"]))]
    for c in LOOP_CODES:
        for mode in ("dm", "cm"):
            rows.append((f"pm_{mode}_deg, code {c}", "loop", lambda f, c=c, m=mode: _fmt(f[c, m][0])))
            rows.append((f"crossover {mode}, code {c} (MHz)", "loop", lambda f, c=c, m=mode: f"{f[c, m][1]:.0f}"))
            rows.append((f"loop gain {mode} at 10 kHz, code {c} (dB)", "loop",
                         lambda f, c=c, m=mode: _fmt(f[c, m][2])))
    for p in cand["probes"]:
        rows.append((f"{p}, code 127", "probes", lambda f, p=p: f"{f[p]:.3f}"))
    for amp in (a.lower() for a in cand["fold"]["amplifiers"]):
        short = amp.rsplit(".", 1)[-1]
        for c in FOLD_CODES:
            rows.append((f"fold less tail, {short}, code {c} (uA)", "fold",
                         lambda f, a=amp, c=c: _fmt(f[c][a][0] * 1e6)))
            rows.append((f"fold over tail, {short}, code {c}", "fold",
                         lambda f, a=amp, c=c: f"{f[c][a][1]:.3f}"))
    for c in (0, 127):
        rows.append((f"cell supply current, code {c} (uA)", "idd", lambda f, c=c: _fmt(f[c])))

    lines = [f"{cand['name']}: schematic, ngspice, one lwt_gm with ideal bias currents "
             f"(sizing/cell_budget.py {cand['path'].relative_to(ROOT) if cand['path'].is_relative_to(ROOT) else cand['path']}).",
             "", "| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, key, fn in rows:
        lines.append(f"| {label} | " + " | ".join(cell(c, key, fn) for c in CORNERS) + " |")

    lines += ["", "Offset at tt, input-referred sigma (kit matching constants times each "
              "device's input-referred shift per mV of threshold, summed in power):", "",
              "| figure | code 0 | code 127 |", "|---|---|---|"]
    offset_rows = [("total by source (mV)", lambda f: f"{f['total_mv']:.2f}")]
    for n in range(TOP):
        offset_rows.append((f"role {n + 1} (mV)", lambda f, n=n: f"{f['roles'][n][0]} {f['roles'][n][1]:.2f}"))
    for label, fn in offset_rows:
        lines.append(f"| {label} | " + " | ".join(cell("tt", f"offset{c}", fn) for c in OFFSET_CODES) + " |")
    lines.append("| offset with no mismatch (mV) | " + " | ".join(
        cell("tt", "systematic", lambda f, c=c: f"{f[c]:.2f}") for c in OFFSET_CODES) + " |")
    lines.append(f"| sigma of seeds {SEEDS[0]}-{SEEDS[-1]} (mV) | " + " | ".join(
        cell("tt", "seeds", lambda f, c=c: f"{f[c]['sigma_mv']:.2f}") for c in OFFSET_CODES) + " |")
    lines.append(f"| mean of seeds {SEEDS[0]}-{SEEDS[-1]} (mV) | " + " | ".join(
        cell("tt", "seeds", lambda f, c=c: f"{f[c]['mean_mv']:.2f}") for c in OFFSET_CODES) + " |")
    return "\n".join(lines) + "\n", sorted(set(missing))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", nargs="+", help="candidate.toml files")
    parser.add_argument("--out", default=str(ROOT / "build" / "cell_budget"))
    args = parser.parse_args(argv)
    out_dir = Path(args.out).resolve()
    status = 0
    for path in args.candidates:
        try:
            cand = load_candidate(path)
            figures, failed = budget(cand, out_dir)
        except BudgetError as err:
            print(f"cell_budget: error: {err}", file=sys.stderr)
            status = 1
            continue
        text, missing = table(cand, figures)
        report = out_dir / f"{cand['name']}.md"
        report.write_text(text)
        print(text)
        print(f"cell_budget: {cand['name']}: written {report}")
        if failed or missing:
            for line in failed:
                print(f"cell_budget: {cand['name']}: FAILED {line}", file=sys.stderr)
            print(f"cell_budget: {cand['name']}: {len(missing)} figure groups missing: "
                  f"{', '.join(missing)}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
