"""Known answers of the ladder's prototype arithmetic (sizing/ladder_prototype.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import ladder_prototype as lp  # noqa: E402


def butterworth3(freq, fc):
    """The third-order Butterworth lowpass at FC, complex, against FREQ."""
    s = 1j * np.asarray(freq) / fc
    return 1 / ((1 + s) * (1 + s + s ** 2))


# ideal-cell ladder

def test_prototype_ratios_give_butterworth():
    real, w0, q = lp.pole_summary(lp.ladder_poles(1.0, 2.0, 1.0))
    assert q == pytest.approx(1.0, abs=1e-9)
    assert real == pytest.approx(1.0, abs=1e-9)
    assert w0 == pytest.approx(1.0, abs=1e-9)


def test_poles_scale_with_gm_over_c():
    real, w0, q = lp.pole_summary(lp.ladder_poles(2e-12, 4e-12, 2e-12, gm=1e-3))
    assert w0 == pytest.approx(1e-3 / 2e-12, rel=1e-9)
    assert q == pytest.approx(1.0, abs=1e-9)


def test_released_node_totals_give_a_peaked_pair():
    # the review's node totals: 7.7 / 3.4 / 7.6 pF a side, Q about 2.1 and a
    # real pole at about 0.43 of the cutoff
    real, w0, q = lp.pole_summary(lp.ladder_poles(7.7, 3.4, 7.6))
    assert 1.9 < q < 2.3
    fc = 1 / 7.65      # the cutoff of Gm/C at the outer nodes' mean
    assert real < w0
    assert 0.3 < real / w0 < 0.6
    assert fc > 0


def test_small_middle_node_raises_q_and_large_lowers_it():
    q_small = lp.pole_summary(lp.ladder_poles(1.0, 1.0, 1.0))[2]
    q_large = lp.pole_summary(lp.ladder_poles(1.0, 4.0, 1.0))[2]
    assert q_small > 1.0 > q_large


def test_bad_capacitance_fails():
    with pytest.raises(lp.LadderError):
        lp.ladder_poles(1.0, 0.0, 1.0)
    with pytest.raises(lp.LadderError):
        lp.ladder_poles(1.0, 2.0, 1.0, gm=-1.0)


def test_summary_needs_a_stable_complex_pair():
    with pytest.raises(lp.LadderError):
        lp.pole_summary([-1, -2, -3])
    with pytest.raises(lp.LadderError):
        lp.pole_summary([-1, 0.5 + 1j, 0.5 - 1j])
    with pytest.raises(lp.LadderError):
        lp.pole_summary([-1, -1 + 1j])


# node capacitors

def test_prototype_mims_fill_nodes_to_one_two_one():
    pins = {"node1": 3.3e-12, "node2": 2.8e-12, "node3": 2.8e-12}
    mims, cu = lp.prototype_mims(pins)
    assert cu == pytest.approx(2.8e-12 + lp.C_WIRE + lp.C_PGA)
    assert mims["node3"] == pytest.approx(0.0, abs=1e-18)
    total = {n: pins[n] + mims[n] + lp.C_WIRE + (lp.C_PGA if n == "node3" else 0) for n in pins}
    assert total["node2"] / total["node1"] == pytest.approx(2.0)
    assert total["node3"] / total["node1"] == pytest.approx(1.0)


def test_prototype_mims_take_the_node_that_needs_most():
    # node 1 crowded: it sets Cu, and node 3 then needs a MIM of its own
    pins = {"node1": 6e-12, "node2": 2.8e-12, "node3": 2.8e-12}
    mims, cu = lp.prototype_mims(pins)
    assert cu == pytest.approx(6e-12 + lp.C_WIRE)
    assert mims["node1"] == pytest.approx(0.0, abs=1e-18)
    assert mims["node3"] > 0


def test_mim_side_inverts_area_and_edge():
    area, edge = 2.0e-15, 0.15e-15
    for side in (10.0, 48.9):
        cap = area * side ** 2 + 4 * edge * side
        assert lp.mim_side(cap, area, edge) == pytest.approx(side, rel=1e-9)
    assert lp.mim_side(0.0, area, edge) == 0.0


# fit of a measured response

def test_fit_of_butterworth_gives_q_one():
    freq = np.logspace(4, 8, 201)
    poles = lp.fit_all_pole(freq, 0.9 * butterworth3(freq, 20e6), f_max=30e6)
    real, w0, q = lp.pole_summary(poles)
    assert q == pytest.approx(1.0, abs=0.01)
    assert w0 / (2 * math.pi) == pytest.approx(20e6, rel=0.01)
    assert real / w0 == pytest.approx(1.0, abs=0.01)


def test_fit_reads_a_peaked_pair():
    freq = np.logspace(4, 8, 201)
    s = 1j * freq / 10e6
    h = 1 / ((1 + s / 0.43) * (1 + s / 2.1 + s ** 2))
    real, w0, q = lp.pole_summary(lp.fit_all_pole(freq, h, f_max=15e6))
    assert q == pytest.approx(2.1, rel=0.02)
    assert real / w0 == pytest.approx(0.43, rel=0.02)


def test_fit_needs_enough_good_points():
    freq = np.logspace(4, 8, 201)
    with pytest.raises(lp.LadderError):
        lp.fit_all_pole(freq, butterworth3(freq, 20e6), f_max=1.1e4)
    h = butterworth3(freq, 20e6)
    h[3] = np.nan
    with pytest.raises(lp.LadderError):
        lp.fit_all_pole(freq, h, f_max=30e6)
    with pytest.raises(lp.LadderError):
        lp.fit_all_pole(freq[:-1], h, f_max=30e6)
