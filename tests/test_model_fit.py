"""Known-answer cases of the model fits."""

import numpy as np
import pytest

from model import fit

CODES = np.array([0, 1, 3, 7, 15, 31, 63, 95, 127])
I_T = 0.1e-6 * (CODES + 1)


def test_tune_pin_recovers_its_law():
    l = np.log(I_T / 1e-6)
    v = 0.53 + 0.043 * l + 0.0011 * l * l
    (t0, t1, t2), resid = fit.tune_pin(v, I_T)
    assert t0 == pytest.approx(0.53, abs=1e-9)
    assert t1 == pytest.approx(0.043, rel=1e-6)
    assert t2 == pytest.approx(0.0011, rel=1e-5)
    assert resid < 1e-12


def test_tune_pin_that_falls_is_refused():
    l = np.log(I_T / 1e-6)
    with pytest.raises(fit.FitError):
        fit.tune_pin(0.53 - 0.043 * l, I_T)


def test_tune_pin_refuses_a_zero_current():
    with pytest.raises(fit.FitError):
        fit.tune_pin([0.4, 0.5, 0.6], [0.0, 1e-6, 2e-6])


def test_gm_law_recovers_the_bend():
    l = np.log(I_T / 1e-6)
    gm = I_T * (60.2 - 3.48 * l - 0.107 * l * l)
    (g0, g1, g2), resid = fit.gm_law(I_T, gm)
    assert (g0, g1, g2) == pytest.approx((60.2, -3.48, -0.107), rel=1e-6)
    assert resid < 1e-9


def test_gm_law_reads_a_factor_of_two():
    gm = 50 * I_T
    gm[-1] *= 2
    _, resid = fit.gm_law(I_T, gm)
    assert resid > 0.2


def test_gm_law_refuses_a_negative_gm():
    with pytest.raises(fit.FitError):
        fit.gm_law(I_T, -50 * I_T)


def test_odd_cubic_recovers_a1_and_a3_with_an_offset():
    v = np.linspace(-0.3, 0.3, 25)
    a1, a3, resid = fit.odd_cubic(v, 2e-6 + 6.5e-4 * (v - 0.8 * v ** 3), 0.2)
    assert a1 == pytest.approx(6.5e-4, rel=1e-9)
    assert a3 / a1 == pytest.approx(-0.8, rel=1e-9)
    assert resid < 1e-9


def test_odd_cubic_keeps_the_sign_of_a3():
    v = np.linspace(-0.3, 0.3, 25)
    up = fit.odd_cubic(v, v + 0.5 * v ** 3, 0.2)
    down = fit.odd_cubic(v, v - 0.5 * v ** 3, 0.2)
    assert up[1] > 0 > down[1]


def test_odd_cubic_needs_both_signs():
    v = np.linspace(0.0, 0.3, 25)
    with pytest.raises(fit.FitError):
        fit.odd_cubic(v, v, 0.2)


def test_odd_cubic_refuses_a_garbled_point():
    v = np.linspace(-0.3, 0.3, 25)
    i = v.copy()
    i[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.odd_cubic(v, i, 0.2)


def test_rational_recovers_a_third_order_response():
    freq = np.logspace(3, 9, 121)
    w0 = 2 * np.pi * 3e7
    b, a = np.array([0.54, 0.26, -0.008]), np.array([0.73, 0.46, 0.017])
    h = fit.evaluate(b, a, freq, w0)
    bf, af, resid = fit.rational(freq, h, 3, w0, 3e8)
    assert bf == pytest.approx(b, abs=1e-6)
    assert af == pytest.approx(a, abs=1e-6)
    assert resid < 1e-9


def test_rational_tells_a_pole_a_factor_of_two_off():
    freq = np.logspace(3, 9, 121)
    w0 = 2 * np.pi * 3e7
    h = fit.evaluate([0.0], [1.0], freq, w0)
    _, a, _ = fit.rational(freq, h, 1, w0, 3e8)
    _, a2, _ = fit.rational(freq, fit.evaluate([0.0], [2.0], freq, w0), 1, w0, 3e8)
    assert a2[0] / a[0] == pytest.approx(2.0, rel=1e-6)


def test_rational_needs_points_in_its_band():
    freq = np.logspace(8, 9, 10)
    with pytest.raises(fit.FitError):
        fit.rational(freq, np.ones(10, dtype=complex), 3, 1e8, 1e6)


@pytest.mark.parametrize("a, expected", [
    ((0.73, 0.46, 0.017), True),
    ((0.1, 0.1, 0.5), False),      # a1 a2 < a3: a pair in the right half plane
    ((0.73, -0.46, 0.017), False),
    ((0.73, 0.46, -0.017), False),
])
def test_stable(a, expected):
    assert fit.stable(a) is expected
    roots = np.roots([a[2], a[1], a[0], 1.0])
    assert bool(np.all(roots.real < 0)) is expected


def test_admittance_reads_conductance_and_capacitance():
    freq = np.logspace(3, 6, 31)
    y = 1.05e-5 + 1j * 2 * np.pi * freq * 3.46e-13
    g, c = fit.admittance(freq, y, 1e5)
    assert g == pytest.approx(1.05e-5, rel=1e-9)
    assert c == pytest.approx(3.46e-13, rel=1e-9)


def test_admittance_sign_of_a_negative_conductance():
    freq = np.logspace(3, 6, 31)
    g, _ = fit.admittance(freq, -2e-6 + 1j * 2 * np.pi * freq * 1e-12, 1e5)
    assert g == pytest.approx(-2e-6)



def test_rational_reflects_a_pole_in_the_right_half_plane():
    freq = np.logspace(3, 9, 121)
    w0 = 2 * np.pi * 3e7
    # a pair at 0.2 w0 +- j w0, once stable and once mirrored into the right half plane
    stable_den = [0.4 / 1.04, 1 / 1.04]
    h = fit.evaluate([0.0, 0.0], [-stable_den[0], stable_den[1]], freq, w0)
    _, a, _ = fit.rational(freq, h, 2, w0, 3e8)
    assert a == pytest.approx(stable_den, rel=1e-6)
