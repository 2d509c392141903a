"""Model bench: lwt_gm's block runs, the fit, and the Verilog-A filter against the transistors."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import ac as measure_ac  # noqa: E402
from measure.wrdata import read as read_wrdata  # noqa: E402
from model import fit  # noqa: E402

CODE_BITS = "\n".join(
    f".param b{k}={{floor(code/{2**k})-2*floor(code/{2**(k+1)})}}" for k in range(7))
CODE_PINS = "\n".join(
    f"Vt{k} s{k} 0 {{vdd*b{k}}}\nRt{k} s{k} tune{k} 1k" for k in range(7))

# fixture of one cell: bias copy, inputs through 500 ohm, outputs held at vcm
BLOCK_FIXTURE = """
.subckt ld_t d vss
XD d d vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.5 as=3.5 pd=25 ps=25
.ends
.subckt ld_b d vss
XD d d vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends

* bias, the seven unused output pairs loaded as cells
Iref vdd iref 10u
Xdac tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit idac vdd vss lwt_dac7
Xbias iref iunit idac vcm itb it2 it3 it4 it5 it6 it7 it8
+ ibb ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lwt_bias
XLT2 it2 vss ld_t
XLT3 it3 vss ld_t
XLT4 it4 vss ld_t
XLT5 it5 vss ld_t
XLT6 it6 vss ld_t
XLT7 it7 vss ld_t
XLT8 it8 vss ld_t
XLB2 ib2 vss ld_b
XLB3 ib3 vss ld_b
XLB4 ib4 vss ld_b
XLB5 ib5 vss ld_b
XLB6 ib6 vss ld_b
XLB7 ib7 vss ld_b
XLB8 ib8 vss ld_b

* tune and bias pins through sensing sources
Vmt itb itune 0
Vmb ibb ibias 0

* inputs: dc vd differential, ac drive in run "in"
.param ain=1 aout=0 acm=0
Vdiff vdn 0 dc 0
Bip ips vcm v=v(vdn)/2
Bin ins vcm v=-v(vdn)/2
Vip ipa ips dc 0 ac {0.5*ain}
Vin ina ins dc 0 ac {-0.5*ain}
Rip ipa inp 500
Rin ina inn 500

* outputs held at vcm by a unity buffer, ac drive in runs "out" and "cm"
Ehold oh vss vcm vss 1
Vop outp oh dc 0 ac {0.5*aout+acm}
Von outn oh dc 0 ac {-0.5*aout+acm}

Xdut inp inn outp outn outp outn vcm itune ibias vdd vss lwt_gm
"""

LAW_CONTROL = """
.control
op
wrdata {dir}/op_{code}.txt v(itune) i(vmt) v(ibias) i(vmb) v(vcm)
dc vdiff -0.3 0.3 0.025
wrdata {dir}/dc_{code}.txt i(vop) i(von)
.endc
.end
"""

DYN_CONTROL = """
.control
alterparam ain=1
alterparam aout=0
alterparam acm=0
reset
ac dec 20 1e3 1e9
wrdata {dir}/in_{code}.txt i(vop) i(von) v(inp) v(inn) i(vip) i(vin)
alterparam ain=0
alterparam aout=1
reset
ac dec 20 1e3 1e9
wrdata {dir}/out_{code}.txt i(vop) i(von)
alterparam aout=0
alterparam acm=1
reset
ac dec 20 1e3 1e9
wrdata {dir}/cm_{code}.txt i(vop) i(von)
.endc
.end
"""


def block_deck(header, netlist, code, vdd, run_dir, control):
    return "\n".join([
        f"* lwt_gm block runs, code {code}",
        f".include {header}",
        f".include {netlist}",
        f".param vdd={vdd}",
        f".param code={code}",
        CODE_BITS,
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        CODE_PINS,
        BLOCK_FIXTURE,
        control.format(dir=run_dir, code=code),
    ])


LAW_CODES = [0, 1, 3, 7, 15, 31, 63, 95, 127]
END_CODES = [0, 127]
DYN_CODES = [0, 15, 63, 127]
W0 = 2 * np.pi * 3e7
ORDER = 3
CUBIC_VMAX = 0.2


def run_ngspice(deck, name, run_dir):
    path = Path(run_dir) / f"{name}.sp"
    path.write_text(deck)
    log = Path(run_dir) / f"{name}.log"
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT,
                            cwd=run_dir).returncode
    text = log.read_text(errors="replace")
    if rc != 0 or re.search(r"(?i)\berror\b|fatal|aborted", text):
        raise SystemExit(f"model: ngspice failed on {name} (exit {rc}), see {log}")
    print(f"model: {name} done", flush=True)


def table(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns:
        raise SystemExit(f"model: {path} has {data.shape[1]} columns, {columns} expected")
    return data


def block_runs(env):
    d = env["dir"]
    for code in LAW_CODES:
        run_ngspice(block_deck(env["header"], env["netlist"], code, env["vdd"], d, LAW_CONTROL),
                    f"law_{code}", d)
    for code in DYN_CODES:
        run_ngspice(block_deck(env["header"], env["netlist"], code, env["vdd"], d, DYN_CONTROL),
                    f"dyn_{code}", d)


def complex_column(data, k):
    return data[:, k] + 1j * data[:, k + 1]


def fit_fmax(code):
    """Top of the Gm(jw) fit: about ten times the code's own cutoff, and past
    the cell's poles at full code."""
    return min(max(3e8 * (code + 1) / 128, 5e6), 3e8)


def fit_cell(d):
    """Every model parameter from the block runs in run folder d; prints the residuals."""
    i_t, v_t, gm, k3 = [], [], [], []
    for code in LAW_CODES:
        op = table(Path(d) / f"op_{code}.txt", 10)[0]
        dc = table(Path(d) / f"dc_{code}.txt", 4)
        v_t.append(op[1])
        i_t.append(op[3])
        ib, vb = op[7], op[5]
        a1, a3, _ = fit.odd_cubic(dc[:, 0], dc[:, 1] - dc[:, 3], CUBIC_VMAX)
        gm.append(a1)
        k3.append(a3 / a1)
    p = {"ib0": ib, "vb0": vb, "w0": W0}
    (p["t0"], p["t1"], p["t2"]), resid_t = fit.tune_pin(v_t, i_t)
    (p["g0"], p["g1"], p["g2"]), resid_g = fit.gm_law(i_t, gm)
    (p["k0"], p["k1"], p["k2"]), resid_k = fit.quadratic(fit.log_current(i_t), k3)
    print(f"fit_tune_pin_resid_mv = {1e3 * resid_t:.4g}")
    print(f"fit_gm_law_resid_pct = {100 * resid_g:.4g}")
    print(f"fit_a3_resid = {resid_k:.4g}")
    l = dict(zip(LAW_CODES, fit.log_current(i_t)))

    for k, code in enumerate(DYN_CODES):
        p[f"l{k}"] = float(l[code])
        inp = table(Path(d) / f"in_{code}.txt", 18)
        out = table(Path(d) / f"out_{code}.txt", 6)
        cm = table(Path(d) / f"cm_{code}.txt", 6)
        freq = inp[:, 0]
        v_diff = complex_column(inp, 7) - complex_column(inp, 10)
        gm_jw = (complex_column(inp, 1) - complex_column(inp, 4)) / v_diff
        b, a, resid = fit.rational(freq, gm_jw / gm_jw[0].real, ORDER, W0, fit_fmax(code))
        if not fit.stable(a):
            raise SystemExit(f"model: the fitted Gm(jw) at code {code} is not stable: a = {a}")
        for n in range(ORDER):
            p[f"a{n + 1}_{k}"], p[f"b{n + 1}_{k}"] = float(a[n]), float(b[n])
        print(f"fit_gm_jw_resid_code_{code} = {resid:.4g}")

        # pins: input current a side per differential volt, output held by its sources
        y_in = -(complex_column(inp, 13) - complex_column(inp, 16)) / v_diff
        _, p["cin"] = fit.admittance(freq, y_in, 1e5)
        y_out = -(complex_column(out, 1) - complex_column(out, 4))
        p[f"gout_{k}"], p[f"cout_{k}"] = fit.admittance(freq, y_out, 1e5)
        y_cm = -(complex_column(cm, 1) + complex_column(cm, 4)) / 2
        p[f"gcm_{k}"] = float(y_cm[0].real)
        if p[f"gout_{k}"] <= 0 or p[f"gcm_{k}"] <= 0:
            raise SystemExit(f"model: output or common-mode conductance not positive at code {code}")

    # the common-mode path's pole at full code: where its conductance falls to 0.707
    mag = np.abs(y_cm) / abs(y_cm[0])
    below = np.nonzero(mag < 1 / np.sqrt(2))[0]
    if len(below) == 0:
        raise SystemExit("model: the common-mode admittance does not fall within the sweep")
    p["fcm"] = float(cm[below[0], 0])
    return p


def model_card(p):
    return ".model lwt_gm_fit lwt_gm " + " ".join(f"{k}={v:.9g}" for k, v in sorted(p.items()))


# the filter as the ac bench drives it: supplies, code pins, ladder and load;
# {stimulus} and {analysis} complete it
FILTER_DECK = """* {title}, code {code}
.include {header}
{cells}
.include {root}/cells/lwt_lpf3.spice
.param vdd={vdd}
.param code={code}
{bits}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Iref vdd iref 10u
{pins}

{stimulus}
Rsp sp inp 500
Rsn sn inn 500
XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* load (PGA input)
Clp outp vss 1p
Cln outn vss 1p

.control
{osdi}
save v(outp) v(outn)
{analysis}
wrdata {dir}/{name}.txt v(outp) v(outn)
.endc
.end
"""

AC_STIMULUS = """* input through the mixer's 500 ohm a side
Vinp sp vcm dc 0 ac 0.5 0
Vinn sn vcm dc 0 ac 0.5 180"""


def filter_ac(run_dir, header, cells, vdd, kind, code, name, osdi=None):
    """Figures of measure.ac for the filter at CODE with the lwt_gm of CELLS (a netlist path)."""
    deck = FILTER_DECK.format(title=f"filter, {kind} lwt_gm", code=code, header=header,
                              cells=f".include {cells}", root=ROOT, vdd=vdd, bits=CODE_BITS,
                              pins=CODE_PINS, stimulus=AC_STIMULUS,
                              osdi=f"pre_osdi {osdi}" if osdi else "",
                              analysis="ac dec 50 10k 1g", dir=run_dir, name=name)
    run_ngspice(deck, name, run_dir)
    data = table(Path(run_dir) / f"{name}.txt", 6)
    h = complex_column(data, 1) - complex_column(data, 4)
    return measure_ac.measure(data[:, 0], h)


def without_subckt(text, name):
    """The netlist TEXT with subcircuit NAME taken out."""
    out, skip = [], False
    for line in text.splitlines():
        head = line.strip().lower().split()
        if head[:2] == [".subckt", name]:
            skip = True
        if not skip:
            out.append(line)
        if skip and head[:1] == [".ends"]:
            skip = False
    return "\n".join(out) + "\n"


def filter_runs(env, params):
    d = Path(env["dir"])
    osdi = d / "lwt_gm.osdi"
    rc = subprocess.run(["openvaf", str(ROOT / "model" / "lwt_gm.va"), "-o", str(osdi)],
                        capture_output=True, text=True)
    if rc.returncode != 0 or not osdi.exists():
        raise SystemExit(f"model: openvaf failed: {rc.stdout[-400:]} {rc.stderr[-400:]}")
    rest = without_subckt(Path(env["netlist"]).read_text(), "lwt_gm")
    (d / "cells_model.spice").write_text(
        rest + "\n* lwt_gm as its Verilog-A model\n"
        ".subckt lwt_gm inp inn outp outn cmsp cmsn vcm itune ibias vdd vss\n"
        "Ngm inp inn outp outn cmsp cmsn vcm itune ibias vdd vss lwt_gm_fit\n"
        ".ends lwt_gm\n" + model_card(params) + "\n")
    fc = {}
    for code in END_CODES:
        for kind, cells, osdi_file in (("transistor", env["netlist"], None),
                                       ("model", d / "cells_model.spice", osdi)):
            fc[kind, code] = filter_ac(d, env["header"], cells, env["vdd"], kind, code,
                                       f"filter_{kind}_{code}", osdi_file)["fc_hz"]
            print(f"fc_{kind}_code_{code}_hz = {fc[kind, code]:.6g}")
    worst = 0.0
    for code in END_CODES:
        err = 100 * abs(fc["model", code] / fc["transistor", code] - 1)
        print(f"fc_err_code_{code}_pct = {err:.4g}")
        worst = max(worst, err)
    print(f"fc_err_pct = {worst:.4g}")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--fit-only", action="store_true",
                    help="fit the block runs already in $SIGNOFF_DIR, then the filters")
    args = ap.parse_args()
    try:
        env = {"dir": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
               "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": os.environ["SIGNOFF_VDD"]}
    except KeyError as missing:
        raise SystemExit(f"model: {missing} is not set; run under signoff")
    if not args.fit_only:
        block_runs(env)
    try:
        params = fit_cell(env["dir"])
    except fit.FitError as err:
        raise SystemExit(f"model: fit failed: {err}")
    (Path(env["dir"]) / "lwt_gm.model").write_text(model_card(params) + "\n")
    filter_runs(env, params)


if __name__ == "__main__":
    main()
