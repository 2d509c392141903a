"""measure.settle on start-up transients of known settling time."""

import math

import numpy as np
import pytest

from conftest import assert_fails, run_measure
from measure import MeasureError, settle, wrdata

VDD = 1.8
RAMP = 1e-6          # supply 0 -> VDD in 1 us: 90 % at 0.9 us
T90 = 0.9e-6


def startup(tau_p, tau_n, tstop=30e-6, dt=10e-9, start=1e-6, level=0.25):
    """Supply ramp, outputs rising from 0 to LEVEL as 1 - exp(-(t - START)/tau).

    Time steps are uneven (as ngspice writes them): each step is DT times a
    factor between 0.5 and 1.5.
    """
    rng = np.random.default_rng(7)
    steps = dt * rng.uniform(0.5, 1.5, int(tstop / dt) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < tstop]
    t = np.append(t, tstop)
    vdd = np.minimum(t / RAMP, 1.0) * VDD
    rise = lambda tau: level * (1 - np.exp(-np.maximum(t - start, 0) / tau))
    return t, vdd, rise(tau_p), rise(tau_n)


def exit_time(tau, tol=0.010, start=1e-6, level=0.25, tstop=30e-6):
    """When level (1 - exp(-x/tau)) comes within TOL of its value at TSTOP."""
    final = level * (1 - math.exp(-(tstop - start) / tau))
    return start + tau * math.log(level / (level - final + tol))


# The slower output sets the figure, in either order; 1 us against 2 us of
# tau is a factor of 2 in the answer.
@pytest.mark.parametrize("tau_p, tau_n", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_slower_output_counts(tmp_path, tau_p, tau_n):
    t, vdd, p, n = startup(tau_p, tau_n)
    path = tmp_path / "startup.txt"
    wrdata.write(path, t, [vdd, p, n], digits=12)
    run = run_measure("settle", path)
    assert run.code == 0, run.err
    want = (exit_time(2e-6) - T90) * 1e6          # 7.34 us
    assert run.figures() == {"settle_us": pytest.approx(want, abs=0.01)}


def test_band_and_level_options():
    """A 20 mV band settles tau ln 2 earlier; 50 % of the supply starts at 0.5 us."""
    t, vdd, p, n = startup(1e-6, 1e-6)
    base = settle.measure(t, vdd, p, n)["settle_us"]
    wide = settle.measure(t, vdd, p, n, tol=0.020)["settle_us"]
    assert base == pytest.approx((exit_time(1e-6) - T90) * 1e6, abs=0.01)
    assert wide == pytest.approx((exit_time(1e-6, tol=0.020) - T90) * 1e6, abs=0.01)
    assert base - wide == pytest.approx(math.log(2), abs=0.01)
    half = settle.measure(t, vdd, p, n, frac=0.5)["settle_us"]
    assert half - base == pytest.approx(0.4, abs=1e-6)


def test_falling_and_ringing_outputs():
    """An overshoot that comes back, from above: the last exit counts, not the first."""
    t, vdd, _, _ = startup(1e-6, 1e-6)
    x = np.maximum(t - 1e-6, 0)
    # 0.25 V + 0.1 V e^(-x/2us) cos(2 pi 1MHz x): leaves +-10 mV for the last
    # time where the envelope 0.1 e^(-x/2us) meets 10 mV near a peak
    ring = 0.25 + 0.1 * np.exp(-x / 2e-6) * np.cos(2 * np.pi * 1e6 * x)
    fall = 0.6 - 0.35 * (1 - np.exp(-x / 0.5e-6))          # falls to 0.25 V
    fig = settle.measure(t, vdd, fall, ring)
    env = 1e-6 + 2e-6 * math.log(10)                      # 5.6 us: envelope = 10 mV
    # the last crossing lies within one half period before the envelope time
    assert env - 0.5e-6 - T90 <= fig["settle_us"] * 1e-6 <= env - T90
    alone = settle.measure(t, vdd, fall, fall)["settle_us"]
    assert alone == pytest.approx((1e-6 + 0.5e-6 * math.log(35) - T90) * 1e6, abs=0.01)


def test_settled_before_supply_is_zero():
    t, vdd, p, n = startup(1e-6, 1e-6)
    flat = np.full_like(t, 0.25)
    assert settle.measure(t, vdd, flat, flat) == {"settle_us": 0.0}


def test_still_out_of_band_near_the_end():
    """A step at 28 us: settle is read at the step (within a time step), past 20 us."""
    t, vdd, p, n = startup(0.1e-6, 0.1e-6)
    late = np.where(t < 28e-6, 0.30, 0.25)
    fig = settle.measure(t, vdd, p, late)
    assert fig["settle_us"] == pytest.approx((28e-6 - T90) * 1e6, abs=0.02)


def test_supply_never_rises():
    t, vdd, p, n = startup(1e-6, 1e-6)
    with pytest.raises(MeasureError, match="not a powered run"):
        settle.measure(t, 0 * vdd, p, n)
    with pytest.raises(MeasureError, match="not a power-up"):
        settle.measure(t, np.full_like(t, VDD), p, n)


def test_two_vectors_refused(tmp_path):
    t, vdd, p, n = startup(1e-6, 1e-6)
    path = tmp_path / "two.txt"
    wrdata.write(path, t, [vdd, p], single_scale=True)
    assert_fails(run_measure("settle", path), "columns")


def test_missing_and_truncated(tmp_path):
    assert_fails(run_measure("settle", tmp_path / "none.txt"), "no such file")
    t, vdd, p, n = startup(1e-6, 1e-6)
    path = tmp_path / "cut.txt"
    wrdata.write(path, t, [vdd, p, n])
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert_fails(run_measure("settle", path))


# --ref-tol: a dead or stuck circuit is flat and would read as settled.
@pytest.mark.parametrize("stuck", ["both", "outp", "outn"])
def test_outputs_away_from_reference_not_settled(tmp_path, stuck):
    """Outputs that end 60 mV or more from vcm: settle_us is the whole run after 90 %."""
    t, vdd, p, n = startup(1e-6, 1e-6)
    vcm = np.minimum(t / RAMP, 1.0) * 0.25
    dead = np.full_like(t, 0.08)          # 170 mV below vcm, flat
    high = p + 0.06                       # 60 mV above vcm at the end
    p2, n2 = {"both": (dead, dead), "outp": (high, n), "outn": (p, dead)}[stuck]
    path = tmp_path / "stuck.txt"
    wrdata.write(path, t, [vdd, p2, n2, vcm], digits=12)
    run = run_measure("settle", path, "--ref-tol", 0.05)
    assert run.code == 0, run.err
    assert run.figures() == {"settle_us": pytest.approx((30e-6 - T90) * 1e6, abs=1e-6)}
    # without the reference check the flat outputs read as settled (the hole it shuts)
    if stuck == "both":
        assert settle.measure(t, vdd, p2, n2) == {"settle_us": 0.0}


def test_outputs_at_reference_settle_as_usual(tmp_path):
    """Outputs within 50 mV of vcm: the same figure as without --ref-tol."""
    t, vdd, p, n = startup(1e-6, 2e-6)
    vcm = np.full_like(t, 0.27)           # outputs end at 0.25 V: 20 mV off
    path = tmp_path / "alive.txt"
    wrdata.write(path, t, [vdd, p, n, vcm], digits=12)
    run = run_measure("settle", path, "--ref-tol", 0.05)
    assert run.code == 0, run.err
    want = (exit_time(2e-6) - T90) * 1e6
    assert run.figures() == {"settle_us": pytest.approx(want, abs=0.01)}


def test_reference_vector_missing(tmp_path):
    t, vdd, p, n = startup(1e-6, 1e-6)
    path = tmp_path / "three.txt"
    wrdata.write(path, t, [vdd, p, n])
    assert_fails(run_measure("settle", path, "--ref-tol", 0.05), "columns")
    with pytest.raises(MeasureError, match="ref-tol"):
        settle.measure(t, vdd, p, n, ref=p, ref_tol=0.0)
