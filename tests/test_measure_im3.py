"""measure.im3 on two-tone signals of known intermodulation."""

import numpy as np
import pytest

from conftest import assert_fails, run_measure
from measure import MeasureError, im3, wrdata

# cases.sp: two tones of 0.1 V at 4 and 5 MHz through y = x - x^3 give IM3
# products of 3/4 0.1^3 = 0.75 mV and fundamentals of 0.1 - 9/4 0.1^3 =
# 97.75 mV; the window 0.6 .. 1.58 us is 50 samples of 20 ns = 1 us.
CUBIC_IM3 = 20 * np.log10(0.75 / 97.75)          # -42.30 dBc
CUBIC_FUND = 20 * np.log10(0.09775)              # -20.20 dBV
CUBIC = ["--f1", 4e6, "--f2", 5e6, "--tstart", 0.6e-6]


@pytest.mark.parametrize("name", ["cubic_tran8.txt", "cubic_tran12.txt"])
def test_cubic_from_ngspice(cases, name):
    run = run_measure("im3", cases / name, *CUBIC)
    assert run.code == 0, run.err
    fig = run.figures()
    assert list(fig) == ["im3_dbc", "fund1_dbv", "fund2_dbv"]
    assert fig["im3_dbc"] == pytest.approx(CUBIC_IM3, abs=0.02)
    assert fig["fund1_dbv"] == pytest.approx(CUBIC_FUND, abs=0.005)
    assert fig["fund2_dbv"] == pytest.approx(CUBIC_FUND, abs=0.005)


def two_tone(a1, a2, p_lo, p_hi, f1=8e6, f2=9e6, dt=1e-9, n=1000, skip=100):
    """Tones A1 at F1, A2 at F2, products P_LO at 2f1-f2, P_HI at 2f2-f1 (window 1 us)."""
    t = np.arange(skip + n) * dt
    tone = lambda a, f, ph: a * np.sin(2 * np.pi * f * t + ph)
    v = (tone(a1, f1, 0.3) + tone(a2, f2, 1.1) + tone(p_lo, 2 * f1 - f2, 2.0)
         + tone(p_hi, 2 * f2 - f1, -0.7) + 0.25)
    return t, v, skip * dt


# Unequal in both orders: the worse product over the weaker fundamental.
@pytest.mark.parametrize("a1, a2", [(0.2, 0.1), (0.1, 0.2)])
@pytest.mark.parametrize("p_lo, p_hi", [(2e-3, 5e-4), (5e-4, 2e-3)])
def test_worst_product_over_weaker_tone(a1, a2, p_lo, p_hi):
    t, v, tstart = two_tone(a1, a2, p_lo, p_hi)
    fig = im3.measure(t, v, 8e6, 9e6, tstart)
    assert fig["im3_dbc"] == pytest.approx(20 * np.log10(2e-3 / 0.1), abs=1e-6)  # -33.98
    assert fig["fund1_dbv"] == pytest.approx(20 * np.log10(a1), abs=1e-6)
    assert fig["fund2_dbv"] == pytest.approx(20 * np.log10(a2), abs=1e-6)


def test_pair_takes_difference(tmp_path):
    """outp - outn: a common-mode tone at 2 f2 - f1 must cancel."""
    t, v, tstart = two_tone(0.1, 0.1, 1e-4, 2e-4)
    cm = 0.9 + 0.05 * np.sin(2 * np.pi * 10e6 * t)
    path = tmp_path / "pair.txt"
    wrdata.write(path, t, [cm + v / 2, cm - v / 2], digits=15)
    run = run_measure("im3", path, "--f1", 8e6, "--f2", 9e6, "--tstart", tstart, "--pair")
    assert run.code == 0, run.err
    assert run.figures()["im3_dbc"] == pytest.approx(20 * np.log10(2e-4 / 0.1), abs=1e-4)


def test_window_not_whole_periods(cases):
    """0.62 .. 1.58 us is 49 samples: 3.92 periods of 4 MHz."""
    assert_fails(run_measure("im3", cases / "cubic_tran8.txt", "--f1", 4e6,
                             "--f2", 5e6, "--tstart", 0.62e-6), "not coherent")


def test_tone_off_bin(cases):
    assert_fails(run_measure("im3", cases / "cubic_tran8.txt", "--f1", 4.1e6,
                             "--f2", 5e6, "--tstart", 0.6e-6), "not coherent")


def test_raw_steps_refused(cases):
    """rc_tran_one is ngspice's own time steps, not linearized."""
    assert_fails(run_measure("im3", cases / "rc_tran_one.txt", "--f1", 2e6,
                             "--f2", 3e6, "--tstart", 0), "not uniform")


def test_product_on_another_bin():
    """f1 = 2, f2 = 3 MHz: 2 f1 - f2 = f2 - f1 = 1 MHz, a second-order product."""
    t, v, tstart = two_tone(0.1, 0.1, 0, 0, f1=2e6, f2=3e6)
    with pytest.raises(MeasureError, match="shares bin"):
        im3.measure(t, v, 2e6, 3e6, tstart)


def test_product_aliased_onto():
    """34 samples in 1 us: 3 f2 = 27 MHz shows at 34 - 27 = 7 MHz, on 2 f1 - f2."""
    t, v, tstart = two_tone(0.1, 0.1, 1e-3, 1e-3, dt=1e-6 / 34, n=34, skip=10)
    with pytest.raises(MeasureError, match="shares bin 7 with 3 f2"):
        im3.measure(t, v, 8e6, 9e6, tstart)


def test_no_tones():
    t, v, tstart = two_tone(0, 0, 0, 0)
    with pytest.raises(MeasureError, match="no tone at 8e"):
        im3.measure(t, v, 8e6, 9e6, tstart)


def test_usage_error(cases):
    """A missing option is argparse's usage error: exit 2, nothing on stdout."""
    run = run_measure("im3", cases / "cubic_tran8.txt", "--f1", 4e6, "--f2", 5e6)
    assert run.code == 2 and run.out == "" and "--tstart" in run.err
