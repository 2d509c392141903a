"""Known-answer cases of the Verilog-A lwt_gm, compiled by OpenVAF and run in ngspice."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit

ROOT = Path(__file__).resolve().parent.parent

# a card as the model bench writes it, rounded
PARAMS = {
    "t0": 0.531, "t1": 0.0431, "t2": 0.0011, "ib0": 6.5e-6, "vb0": 0.744, "nb": 1.5,
    "g0": 60.24, "g1": -3.48, "g2": -0.107, "k0": -0.8, "k1": 0.3, "k2": 0.01,
    "w0": 1.885e8, "l0": -2.3, "l1": -0.39, "l2": 1.86, "l3": 2.55,
    "a1_0": 17.4, "a2_0": 54.6, "a3_0": 33.1, "b1_0": 12.3, "b2_0": -15.6, "b3_0": 8.2,
    "a1_1": 5.0, "a2_1": 8.0, "a3_1": 3.0, "b1_1": 3.0, "b2_1": 1.0, "b3_1": 0.5,
    "a1_2": 1.5, "a2_2": 1.2, "a3_2": 0.1, "b1_2": 1.0, "b2_2": 0.5, "b3_2": 0.01,
    "a1_3": 0.726, "a2_3": 0.463, "a3_3": 0.0167, "b1_3": 0.536, "b2_3": 0.256, "b3_3": -0.008,
    "cin": 1.16e-12, "cout_0": 3.1e-13, "cout_1": 3.2e-13, "cout_2": 3.3e-13, "cout_3": 3.46e-13,
    "gout_0": 1.6e-7, "gout_1": 1.5e-6, "gout_2": 5.4e-6, "gout_3": 1.05e-5,
    "gcm_0": 9.7e-6, "gcm_1": 1e-4, "gcm_2": 4e-4, "gcm_3": 8e-4, "fcm": 1.26e7,
}

DECK = """* one model cell, tune current {it} A
.model lwt_gm_fit lwt_gm {card}
Vvss vss 0 0
Vvcm vcm 0 1.3
It 0 itune {it}
Ib 0 ibias 6.5e-6
Vip inp vcm dc {vd2} ac 0.5
Vin inn vcm dc {mvd2} ac -0.5
Vop outp vcm dc 0
Von outn vcm dc 0
N1 inp inn outp outn outp outn vcm itune ibias vss vss lwt_gm_fit
.control
pre_osdi {osdi}
op
print v(itune) i(vop) i(von)
ac lin 1 {freq} {freq}
print i(vop) i(von)
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("va") / "lwt_gm.osdi"
    run = subprocess.run(["openvaf", str(ROOT / "model" / "lwt_gm.va"), "-o", str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0 and out.exists(), run.stdout + run.stderr
    return out


def simulate(osdi, tmp_path, it, vd=0.0, freq=1e3):
    card = " ".join(f"{k}={v}" for k, v in PARAMS.items())
    deck = tmp_path / "cell.sp"
    deck.write_text(DECK.format(it=it, card=card, vd2=vd / 2, mvd2=-vd / 2, osdi=osdi, freq=freq))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    values = {}
    for line in run.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("v(itune)", "i(vop)", "i(von)"):
            numbers = [float(x) for x in parts[1].replace(",", " ").split()]
            values.setdefault(parts[0].strip(), []).append(
                complex(*numbers) if len(numbers) == 2 else numbers[0])
    assert "i(vop)" in values, run.stdout[-2000:] + run.stderr[-2000:]
    return values


def law(it):
    l = math.log(it / 1e-6)
    return it * (PARAMS["g0"] + PARAMS["g1"] * l + PARAMS["g2"] * l * l), l


@pytest.mark.parametrize("it", [0.1e-6, 1.6e-6, 12.8e-6])
def test_tune_pin_voltage_follows_its_law(osdi, tmp_path, it):
    v = simulate(osdi, tmp_path, it)
    _, l = law(it)
    expected = PARAMS["t0"] + PARAMS["t1"] * l + PARAMS["t2"] * l * l
    assert v["v(itune)"][0] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("it", [0.1e-6, 12.8e-6])
def test_dc_gm_follows_the_law_and_the_cubic(osdi, tmp_path, it):
    vd = 0.1
    v = simulate(osdi, tmp_path, it, vd=vd)
    gm, l = law(it)
    k3 = PARAMS["k0"] + PARAMS["k1"] * l + PARAMS["k2"] * l * l
    i_diff = v["i(vop)"][0] - v["i(von)"][0]
    # the outputs are held, so the output conductance carries nothing
    assert i_diff == pytest.approx(gm * (vd + k3 * vd ** 3), rel=1e-4)


def test_output_current_flows_out_of_outp_for_a_positive_input(osdi, tmp_path):
    v = simulate(osdi, tmp_path, 12.8e-6, vd=0.05)
    assert v["i(vop)"][0] > 0 > v["i(von)"][0]


@pytest.mark.parametrize("freq", [1e6, 3e7, 1e8])
def test_gm_jw_is_the_fitted_rational_at_full_code(osdi, tmp_path, freq):
    it = 1e-6 * math.exp(PARAMS["l3"])
    v = simulate(osdi, tmp_path, it, freq=freq)
    gm, _ = law(it)
    b = [PARAMS[f"b{k}_3"] for k in (1, 2, 3)]
    a = [PARAMS[f"a{k}_3"] for k in (1, 2, 3)]
    expected = gm * fit.evaluate(b, a, [freq], PARAMS["w0"])[0]
    got = v["i(vop)"][1] - v["i(von)"][1]
    assert abs(got - expected) / abs(expected) < 1e-3
