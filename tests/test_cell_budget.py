"""sizing/cell_budget.py: its arithmetic and netlist copies on known answers."""

import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))
import cell_budget as cb  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cell_budget"
AVT = {"sky130_fd_pr__nfet_01v8": 3.356, "sky130_fd_pr__pfet_01v8": 5.856,
       "sky130_fd_pr__pfet_01v8_lvt": 10.89}


# odd fit and IM3

def sweep(a1, a3, a5=0.0, even=(0.0, 0.0), span=0.25, step=2.5e-3):
    v = np.arange(-span, span + step / 2, step)
    return v, even[0] + a1 * v + even[1] * v ** 2 + a3 * v ** 3 + a5 * v ** 5


@pytest.mark.parametrize("a1, a3", [(3e-4, -1.5e-4), (3e-4, 1.5e-4), (-2e-4, 4e-5)])
def test_odd_fit_exact(a1, a3):
    """A fifth-order odd curve with an offset and a square term: a1, a3 exact."""
    v, i = sweep(a1, a3, a5=2e-5, even=(1e-6, 5e-5))
    f1, f3 = cb.odd_fit(v, i)
    assert f1 == pytest.approx(a1, rel=1e-9)
    assert f3 == pytest.approx(a3, rel=1e-7)


def test_odd_fit_span():
    """Points beyond 0.2 V do not enter: a seventh-order term only there is ignored."""
    v, i = sweep(1e-3, -4e-4)
    i = i + np.where(np.abs(v) > 0.2001, 1.0, 0.0)
    f1, f3 = cb.odd_fit(v, i)
    assert (f1, f3) == (pytest.approx(1e-3, rel=1e-9), pytest.approx(-4e-4, rel=1e-7))


@pytest.mark.parametrize("v, i, words", [
    (np.array([0.0, 0.1]), np.array([0.0, 1.0]), "too few"),
    (np.linspace(-0.25, 0.1, 141), np.linspace(-0.25, 0.1, 141), "does not reach"),
    (np.linspace(-0.25, 0.25, 201), np.full(201, np.nan), "finite"),
    (np.linspace(-0.25, 0.25, 201), np.zeros(200), "shape"),
    (np.linspace(-0.25, 0.25, 201), np.zeros(201), "a1 is zero"),
])
def test_odd_fit_refuses(v, i, words):
    with pytest.raises(ValueError, match=words):
        cb.odd_fit(v, i)


def test_im3_known():
    """a3/a1 = -0.1 /V^2, 0.1 V tones: 0.75 x 0.1 x 0.01 = 7.5e-4, -62.50 dBc."""
    assert cb.im3_dbc(1.0, -0.1) == pytest.approx(-62.4988, abs=1e-3)
    assert cb.im3_dbc(-2.0, -0.2) == pytest.approx(-62.4988, abs=1e-3)
    assert cb.im3_dbc(1.0, 0.1, amplitude=0.2) == pytest.approx(-62.4988 + 12.0412, abs=1e-3)


@pytest.mark.parametrize("a1, a3", [(0.0, 1.0), (1.0, 0.0), (math.nan, 1.0)])
def test_im3_refuses(a1, a3):
    with pytest.raises(ValueError):
        cb.im3_dbc(a1, a3)


def test_slope():
    assert cb.slope(3e-7, 1e-7) == pytest.approx(2e-4)
    with pytest.raises(ValueError):
        cb.slope(math.nan, 0.0)


# offset by source

def test_sigma_vt():
    """pfet W 100 L 0.5 in two fingers: 5.856/sqrt(50); m=2 halves the power."""
    assert cb.sigma_vt_mv("sky130_fd_pr__pfet_01v8", 100, 0.5, 1, AVT) == pytest.approx(0.828164, rel=1e-5)
    assert cb.sigma_vt_mv("sky130_fd_pr__pfet_01v8", 100, 0.5, 2, AVT) == pytest.approx(0.585603, rel=1e-5)
    # nfet W 10 L 1: 3.356/sqrt(10) x the kit's geometry factor 1.056 x 0.9895 x 1.0046
    assert cb.sigma_vt_mv("sky130_fd_pr__nfet_01v8", 10, 1, 1, AVT) == pytest.approx(1.114025, rel=1e-5)


@pytest.mark.parametrize("model, w, l, m", [
    ("sky130_fd_pr__nfet_01v8_lvt", 1, 1, 1), ("sky130_fd_pr__pfet_01v8", 0, 1, 1),
    ("sky130_fd_pr__pfet_01v8", 1, -1, 1), ("sky130_fd_pr__pfet_01v8", 1, 1, 0)])
def test_sigma_vt_refuses(model, w, l, m):
    with pytest.raises(ValueError):
        cb.sigma_vt_mv(model, w, l, m, AVT)


def test_offset_by_role():
    """3 and 4 mV in one role make 5; with 12 mV beside it the total is 13."""
    total, ranked = cb.offset_by_role([("xa1.xi1", 3.0), ("xmult.xm1", 12.0), ("xa1.xi1", 4.0)])
    assert total == pytest.approx(13.0)
    assert ranked == [("xmult.xm1", pytest.approx(12.0)), ("xa1.xi1", pytest.approx(5.0))]


@pytest.mark.parametrize("items", [[], [("x.y", math.nan)]])
def test_offset_by_role_refuses(items):
    with pytest.raises(ValueError):
        cb.offset_by_role(items)


# fc_full scaling

def test_fc_full():
    """Gm 0.8 of tt on the high MIM corner: 27.6 MHz x 0.8 x 2.00/2.23."""
    assert cb.fc_full(27.6e6, 0.8, 1.0, "high") == pytest.approx(19.8027e6, rel=1e-5)
    assert cb.fc_full(27.6e6, 1.2, 1.0, "low") == pytest.approx(37.2135e6, rel=1e-5)
    assert cb.fc_full(27.6e6, 1.0, 1.0, "typ") == pytest.approx(27.6e6)


@pytest.mark.parametrize("args", [(27.6e6, 1, 1, "nom"), (27.6e6, -1, 1, "high"),
                                  (27.6e6, 1, 0, "high"), (0, 1, 1, "high")])
def test_fc_full_refuses(args):
    with pytest.raises(ValueError):
        cb.fc_full(*args)


# lag and loop margins

FREQ = np.logspace(4, 10, 241)


def test_lag_one_pole():
    """One pole at 50 MHz: 45 deg there, 30 deg at 50/sqrt(3) MHz, either sign of Gm."""
    h = 300e-6 / (1 + 1j * FREQ / 50e6)
    assert cb.lag_deg(FREQ, h, 50e6) == pytest.approx(45.0, abs=0.05)
    assert cb.lag_deg(FREQ, -h, 50e6 / math.sqrt(3)) == pytest.approx(30.0, abs=0.1)


def test_lag_past_180():
    """A 10 ns delay lags 288 deg at 80 MHz: the phase is unwrapped."""
    h = np.exp(-2j * np.pi * FREQ * 10e-9)
    assert cb.lag_deg(FREQ, h, 80e6) == pytest.approx(288.0, abs=0.5)


def test_lag_refuses():
    with pytest.raises(ValueError, match="outside"):
        cb.lag_deg(FREQ, np.ones(len(FREQ)), 2e10)
    with pytest.raises(ValueError, match="shape"):
        cb.lag_deg(FREQ, np.ones(10), 1e6)
    with pytest.raises(ValueError, match="increase"):
        cb.lag_deg(FREQ[::-1], np.ones(len(FREQ)), 1e6)


def loop_parts(a0=1000.0, p1=1e5, p2=50e6):
    """A loop with an amplifier A0/(1 + s/p1) of output resistance R driving
    a capacitor C (1/RC = p2): the voltage and current injection answers in
    closed form, and T = A/(1 + s R C)."""
    s = 2j * np.pi * FREQ
    amp = a0 / (1 + s / (2 * np.pi * p1))
    zo = 1e3
    zl = 1 / (s * (1 / (2 * np.pi * p2 * zo)))
    v_x = -1 / (1 + amp + zo / zl)
    i_x = -(amp + 1) * zl / (zo + (amp + 1) * zl)
    return v_x, i_x, amp * zl / (zo + zl)


def two_pole_margin(a0, p1, p2):
    """Crossover and margin of A0/((1 + s/p1)(1 + s/p2)) in closed form."""
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - a0 ** 2
    u = (-b + math.sqrt(b * b - 4 * c / (p1 * p2) ** 2)) / (2 / (p1 * p2) ** 2)
    fc = math.sqrt(u)
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2)), fc


def test_tian_matches_closed_form():
    v_x, i_x, loop = loop_parts()
    assert np.allclose(cb.tian(v_x, i_x), loop, rtol=1e-9)


@pytest.mark.parametrize("a0, p1, p2", [(1000.0, 1e5, 50e6), (1000.0, 1e5, 200e6), (300.0, 1e6, 20e6)])
def test_phase_margin_known(a0, p1, p2):
    v_x, i_x, _ = loop_parts(a0, p1, p2)
    pm, fc = cb.phase_margin(FREQ, cb.tian(v_x, i_x))
    want_pm, want_fc = two_pole_margin(a0, p1, p2)
    assert pm == pytest.approx(want_pm, abs=0.3)
    assert fc == pytest.approx(want_fc, rel=0.01)


def test_phase_margin_refuses():
    _, _, loop = loop_parts()
    with pytest.raises(ValueError, match="negative feedback"):
        cb.phase_margin(FREQ, -loop)
    with pytest.raises(ValueError, match="below 1"):
        cb.phase_margin(FREQ, loop / 1e4)
    with pytest.raises(ValueError, match="no crossover"):
        cb.phase_margin(FREQ[:100], loop[:100])
    bad = loop.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError, match="finite"):
        cb.phase_margin(FREQ, bad)


# candidate and netlist copies

def test_candidate_loads():
    cand = cb.load_candidate(CASES / "candidate.toml")
    assert cand["name"] == "cell_budget"
    assert cand["vcm"] == {c: 0.25 for c in cb.CORNERS}
    assert cand["files"] == [CASES / "tiny.spice"]
    assert cand["probes"] == {"amp_out_v": "v(x1.g1)"}
    assert cand["fold"] == {"amplifiers": ["x1.xcore.xa1", "x1.xcore.xa2"],
                            "sides": [["xi"], ["xl"]], "tail": ["xb"]}
    assert cand["ibias"] == {c: 5e-6 for c in cb.CORNERS}


def test_candidate_ibias_per_corner(tmp_path):
    (tmp_path / "tiny.spice").write_text((CASES / "tiny.spice").read_text())
    table = "{tt = 5e-6, slow_cold = 3.5e-6, slow_hot = 3.8e-6, fast_hot = 7.5e-6}"
    path = tmp_path / "candidate.toml"
    path.write_text((CASES / "candidate.toml").read_text().replace("ibias = 5e-6", f"ibias = {table}"))
    cand = cb.load_candidate(path)
    assert cand["ibias"] == {"tt": 5e-6, "slow_cold": 3.5e-6, "slow_hot": 3.8e-6, "fast_hot": 7.5e-6}
    assert cand["ibias"]["slow_cold"] != cand["ibias"]["fast_hot"]


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("ibias = 5e-6\n", ""), "no ibias"),
    (lambda t: t.replace("vcm = 0.25", "vcm = {tt = 0.25}"), "vcm must name"),
    (lambda t: t.replace("vcm = 0.25", "vcm = 2.5"), "vcm at"),
    (lambda t: t.replace("ibias = 5e-6", "ibias = {tt = 5e-6}"), "ibias must name"),
    (lambda t: t.replace("ibias = 5e-6", "ibias = -5e-6"), "ibias at"),
    (lambda t: t.replace("ibias = 5e-6", "ibias = '5u'"), "ibias is str"),
    (lambda t: t.replace("tiny.spice", "none.spice"), "no file"),
    (lambda t: t.replace("cload = 2e-12", "cload = -2e-12"), "positive"),
    (lambda t: t.replace("cload = 2e-12", "cload = '2p'"), "cload is str"),
    (lambda t: "extra = 1\n" + t, "unknown"),
    (lambda t: t + "bad = 1\n", "probe 'bad'"),
    (lambda t: t.replace("[probes]", "[probes\n"), "candidate.toml"),
    (lambda t: t.replace("[fold]", "[other]"), "no fold"),
    (lambda t: t.replace('tail = ["xb"]\n', ""), "exactly amplifiers, sides and tail"),
    (lambda t: t.replace('tail = ["xb"]', 'tail = ["xb"]\nextra = 1'), "exactly amplifiers"),
    (lambda t: t.replace('tail = ["xb"]', "tail = []"), "fold tail"),
    (lambda t: t.replace('tail = ["xb"]', 'tail = "xb"'), "fold tail"),
    (lambda t: t.replace('sides = [["xi"], ["xl"]]', 'sides = [["xi", "xl"]]'), "two sides"),
    (lambda t: t.replace('sides = [["xi"], ["xl"]]', 'sides = [["xi"], []]'), "fold sides"),
    (lambda t: t.replace('sides = [["xi"], ["xl"]]', 'sides = [["xi"], ["x l"]]'), "fold sides"),
    (lambda t: t.replace('tail = ["xb"]', 'tail = ["XI"]'), "device xi more than once"),
    (lambda t: t.replace('"x1.xcore.xa2"]', '"x1.xcore.xa1"]'), "amplifier x1.xcore.xa1 more"),
])
def test_candidate_refuses(tmp_path, edit, words):
    (tmp_path / "tiny.spice").write_text((CASES / "tiny.spice").read_text())
    path = tmp_path / "candidate.toml"
    path.write_text(edit((CASES / "candidate.toml").read_text()))
    with pytest.raises(cb.BudgetError, match=words):
        cb.load_candidate(path)


def test_open_loop_copy():
    text = cb.open_loop_copy((CASES / "tiny.spice").read_text())
    lines = text.splitlines()
    assert lines[0] == (".subckt lwt_gm_open inp inn outp outn cmsp cmsn vcm itune ibias "
                        "vdd vss g1 g2 gq1 gq2")
    assert "Xmult gq1 gq2 outp outn itune vdd vss lwt_mult" in lines
    assert "Xcore inp inn g1 g2 vdd vss tiny_core" in lines
    assert lines[-1] == ".ends lwt_gm_open"


def released_text():
    files = ["lwt_gm", "lwt_vicore", "lwt_mult", "lwt_cmfb"]
    return "".join((ROOT / "cells" / f"{f}.spice").read_text() + "\n" for f in files)


def test_open_loop_copy_released():
    """The released cell's amplifier outputs are g1 g2."""
    head = cb.open_loop_copy(released_text()).splitlines()[0]
    assert head.endswith("vdd vss g1 g2 gq1 gq2")


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("lwt_mult\n.ends lwt_gm", "other\n.ends lwt_gm"), "0 lwt_mult"),
    (lambda t: t.replace("Xcore", "Xm2 g1 g2 a b c d e lwt_mult\nXcore"), "2 lwt_mult"),
    (lambda t: t.replace(".subckt lwt_gm ", ".subckt other_gm "), "no .subckt lwt_gm"),
    (lambda t: t.replace(".ends lwt_mult", ""), "no .ends"),
])
def test_open_loop_copy_refuses(edit, words):
    with pytest.raises(ValueError, match=words):
        cb.open_loop_copy(edit((CASES / "tiny.spice").read_text()))


def test_offset_copy():
    text, devices = cb.offset_copy((CASES / "tiny.spice").read_text(), AVT)
    assert "Vvt_xi vt_xi in dc 0" in text
    assert "XI out vt_xi vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=2" in text
    assert "XL out vt_xl vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2" in text
    assert "XC g1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10" in text
    got = {d["path"]: (d["source"], d["role"], d["sigma_mv"]) for d in devices}
    assert got == {
        "x1.xcore.xa1.xi": ("v.x1.xcore.xa1.vvt_xi", "xa1.xi", pytest.approx(0.828164, rel=1e-5)),
        "x1.xcore.xa1.xl": ("v.x1.xcore.xa1.vvt_xl", "xa1.xl", pytest.approx(0.787734, rel=1e-5)),
        "x1.xcore.xa1.xb": ("v.x1.xcore.xa1.vvt_xb", "xa1.xb", pytest.approx(2.928, rel=1e-5)),
        "x1.xcore.xa2.xi": ("v.x1.xcore.xa2.vvt_xi", "xa2.xi", pytest.approx(0.828164, rel=1e-5)),
        "x1.xcore.xa2.xl": ("v.x1.xcore.xa2.vvt_xl", "xa2.xl", pytest.approx(0.787734, rel=1e-5)),
        "x1.xcore.xa2.xb": ("v.x1.xcore.xa2.vvt_xb", "xa2.xb", pytest.approx(2.928, rel=1e-5)),
        "x1.xcore.xt": ("v.x1.xcore.vvt_xt", "xcore.xt", pytest.approx(0.870082, rel=1e-5)),
        "x1.xmult.xm1": ("v.x1.xmult.vvt_xm1", "xmult.xm1", pytest.approx(2.178, rel=1e-5)),
        "x1.xmult.xm2": ("v.x1.xmult.vvt_xm2", "xmult.xm2", pytest.approx(2.178, rel=1e-5)),
    }


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("tiny_amp\nXa2", "no_such_cell\nXa2"), "defined nowhere"),
    (lambda t: t.replace("W=5 L=5\nXM2", "W=5\nXM2"), "numeric W and L"),
    (lambda t: t.replace("sky130_fd_pr__pfet_01v8_lvt W=5 L=5\nXM2",
                         "sky130_fd_pr__pfet_01v8_hvt W=5 L=5\nXM2"), "no matching constant"),
])
def test_offset_copy_refuses(edit, words):
    with pytest.raises(ValueError, match=words):
        cb.offset_copy(edit((CASES / "tiny.spice").read_text()), AVT)


# fold margin

def test_fold_margin_known():
    """Sides of 39 and 41 uA against a 53 uA tail: 39 - 53 = -14 uA, 39/53."""
    sides = [[25e-6, 14e-6], [26e-6, 15e-6]]
    margin, ratio = cb.fold_margin(sides, [34e-6, 19e-6])
    assert margin == pytest.approx(-14e-6, rel=1e-9)
    assert ratio == pytest.approx(39 / 53, rel=1e-9)
    assert cb.fold_margin(sides[::-1], [19e-6, 34e-6]) == (pytest.approx(margin), pytest.approx(ratio))


def test_fold_margin_positive():
    """Sides of 70 and 69 uA against a 40 uA tail: 29 uA, 1.725, either order."""
    for sides in ([[50e-6, 20e-6], [48e-6, 21e-6]], [[48e-6, 21e-6], [50e-6, 20e-6]]):
        margin, ratio = cb.fold_margin(sides, [30e-6, 10e-6])
        assert margin == pytest.approx(29e-6, rel=1e-9)
        assert ratio == pytest.approx(1.725, rel=1e-9)


@pytest.mark.parametrize("sides, tail, words", [
    ([[1e-6, 1e-6]], [1e-6], "two sides"),
    ([[1e-6], []], [1e-6], "two sides"),
    ([[1e-6], [1e-6]], [], "two sides"),
    ([[1e-6], [math.nan]], [1e-6], "side current"),
    ([[1e-6], [-1e-6]], [1e-6], "side current"),
    ([[1e-6], [1e-6]], [0.0], "tail current"),
])
def test_fold_margin_refuses(sides, tail, words):
    with pytest.raises(ValueError, match=words):
        cb.fold_margin(sides, tail)


def tiny_fold():
    cand = cb.load_candidate(CASES / "candidate.toml")
    _, devices = cb.offset_copy((CASES / "tiny.spice").read_text(), AVT)
    return cb.fold_devices(cand["fold"], devices)


def test_fold_devices_tiny():
    found = tiny_fold()
    pfet, nfet = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"
    assert found == {
        f"x1.xcore.{a}": dict(sides=[[("xi", f"x1.xcore.{a}.xi", pfet)], [("xl", f"x1.xcore.{a}.xl", nfet)]],
                              tail=[("xb", f"x1.xcore.{a}.xb", pfet)])
        for a in ("xa1", "xa2")}
    assert cb.fold_vectors(found, 0) == [
        ("fold0_a1_xi", "@m.x1.xcore.xa1.xi.msky130_fd_pr__pfet_01v8[id]"),
        ("fold0_a1_xl", "@m.x1.xcore.xa1.xl.msky130_fd_pr__nfet_01v8[id]"),
        ("fold0_a1_xb", "@m.x1.xcore.xa1.xb.msky130_fd_pr__pfet_01v8[id]"),
        ("fold0_a2_xi", "@m.x1.xcore.xa2.xi.msky130_fd_pr__pfet_01v8[id]"),
        ("fold0_a2_xl", "@m.x1.xcore.xa2.xl.msky130_fd_pr__nfet_01v8[id]"),
        ("fold0_a2_xb", "@m.x1.xcore.xa2.xb.msky130_fd_pr__pfet_01v8[id]"),
    ]


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("XB vdd", "XB2 vdd"), "no MOS device x1.xcore.xa1.xb "),
    (lambda t: t.replace("XB vdd vdd vss vss sky130_fd_pr__pfet_01v8 W=4 L=1",
                         "XB vdd vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4"), "no MOS device x1.xcore.xa1.xb "),
    (lambda t: t.replace("Xa2 b", "Xa3 b"), "no MOS device x1.xcore.xa2.xi "),
])
def test_fold_devices_missing(edit, words):
    """A renamed or replaced device fails by name, before any run."""
    cand = cb.load_candidate(CASES / "candidate.toml")
    _, devices = cb.offset_copy(edit((CASES / "tiny.spice").read_text()), AVT)
    with pytest.raises(ValueError, match=words):
        cb.fold_devices(cand["fold"], devices)


def test_fold_figures():
    """Amplifier 1's sides 3 and 5 uA against a 2 uA tail; amplifier 2's 7 and 4 against 8."""
    figs = {"fold127_a1_xi": 3e-6, "fold127_a1_xl": 5e-6, "fold127_a1_xb": 2e-6,
            "fold127_a2_xi": 7e-6, "fold127_a2_xl": 4e-6, "fold127_a2_xb": 8e-6}
    got = cb.fold_figures(tiny_fold(), 127, figs)
    assert got == {"x1.xcore.xa1": (pytest.approx(1e-6), pytest.approx(1.5)),
                   "x1.xcore.xa2": (pytest.approx(-4e-6), pytest.approx(0.5))}
    del figs["fold127_a2_xb"]
    with pytest.raises(KeyError):
        cb.fold_figures(tiny_fold(), 127, figs)


def test_fold_devices_released():
    """The released candidate's fold names are pfet sources and nfet tails in both amplifiers."""
    cand = cb.load_candidate(ROOT / "sizing/candidates/released/candidate.toml")
    _, devices = cb.offset_copy(released_text(), AVT)
    found = cb.fold_devices(cand["fold"], devices)
    assert list(found) == ["x1.xcore.xa1", "x1.xcore.xa2"]
    for amp in found.values():
        assert [[d[2] for d in side] for side in amp["sides"]] == [["sky130_fd_pr__pfet_01v8"]] * 2
        assert [d[2] for d in amp["tail"]] == ["sky130_fd_pr__nfet_01v8"]


def test_held_deck_reads_fold_at_end_codes():
    cand = cb.load_candidate(CASES / "candidate.toml")
    deck = cb.held_deck(cand, "tt", tiny_fold())
    lines = deck.splitlines()
    for code in cb.FOLD_CODES:
        want = f"let fold{code}_a2_xb = @m.x1.xcore.xa2.xb.msky130_fd_pr__pfet_01v8[id]"
        assert want in lines
        assert lines.index(want) > lines.index(f"print idd{code}")
    assert not any(l.startswith("let fold64") for l in lines)


def test_table_fold_rows():
    cand = cb.load_candidate(CASES / "candidate.toml")
    figures = {("tt", "fold"): {0: {"x1.xcore.xa1": (-14e-6, 0.736), "x1.xcore.xa2": (2e-6, 1.04)},
                                127: {"x1.xcore.xa1": (5e-6, 1.1), "x1.xcore.xa2": (-3.5e-6, 0.9)}}}
    text, missing = cb.table(cand, figures)
    rows = text.splitlines()
    assert "| fold less tail, xa1, code 0 (uA) | -14.0 | FAILED | FAILED | FAILED |" in rows
    assert "| fold over tail, xa1, code 0 | 0.736 | FAILED | FAILED | FAILED |" in rows
    assert "| fold less tail, xa2, code 127 (uA) | -3.5 | FAILED | FAILED | FAILED |" in rows
    assert "slow_cold fold" in missing and "tt fold" not in missing


def test_kit_matching_constants():
    """The kit's models give the slopes that the plan quotes (mV um)."""
    avt = cb.kit_avt()
    assert avt["sky130_fd_pr__nfet_01v8"] == pytest.approx(3.356)
    assert avt["sky130_fd_pr__pfet_01v8"] == pytest.approx(5.856)
    assert avt["sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(10.89)
