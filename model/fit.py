"""Fits of lwt_gm's block runs for the Verilog-A model."""

import numpy as np


class FitError(Exception):
    """The data cannot give the fit asked for."""


def _check(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError(f"x and y must be vectors of one length, not {x.shape} and {y.shape}")
    if len(x) < least:
        raise FitError(f"{len(x)} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("a point is not a finite number")
    return x, y


def log_current(i_t, unit=1e-6):
    """L = ln(I_t / unit), the abscissa of every fit against the tune current."""
    i_t = np.asarray(i_t, dtype=float)
    if np.any(i_t <= 0):
        raise FitError("a tune current is zero or negative")
    return np.log(i_t / unit)


def quadratic(x, y):
    """Coefficients (c0, c1, c2) of y = c0 + c1 x + c2 x^2, and the largest residual."""
    x, y = _check(x, y, 3)
    c2, c1, c0 = np.polyfit(x, y, 2)
    resid = np.max(np.abs(y - (c0 + c1 * x + c2 * x * x)))
    return (c0, c1, c2), resid


def tune_pin(v_pin, i_t):
    """(t0, t1, t2) of V = t0 + t1 L + t2 L^2, and the largest voltage residual.

    The model inverts this law, so it must rise with the current over the
    fitted range."""
    l = log_current(i_t)
    coef, resid = quadratic(l, v_pin)
    slope = coef[1] + 2 * coef[2] * l
    if np.any(slope <= 0):
        raise FitError("the tune pin's voltage does not rise with its current")
    return coef, resid


def gm_law(i_t, gm):
    """(g0, g1, g2) of Gm / I_t = g0 + g1 L + g2 L^2, and the largest relative residual of Gm."""
    l = log_current(i_t)
    ratio = np.asarray(gm, dtype=float) / np.asarray(i_t, dtype=float)
    if np.any(ratio <= 0):
        raise FitError("a Gm is zero or of the wrong sign")
    coef, _ = quadratic(l, ratio)
    fitted = coef[0] + coef[1] * l + coef[2] * l * l
    return coef, float(np.max(np.abs(fitted / ratio - 1)))


def odd_cubic(v, i, vmax):
    """a1, a3 of i = i0 + a1 v + a3 v^3 + a5 v^5 over |v| <= vmax, and the residual relative to a1 vmax.

    The fifth-order term takes up the curvature at the ends, so that a1
    and a3 are those of small signals."""
    v, i = _check(v, i, 5)
    keep = np.abs(v) <= vmax * (1 + 1e-9)
    if np.count_nonzero(keep) < 5 or v[keep].max() <= 0 or v[keep].min() >= 0:
        raise FitError(f"fewer than five points within +-{vmax} V, or not both signs")
    vk, ik = v[keep], i[keep]
    basis = np.stack([np.ones(len(vk)), vk, vk ** 3, vk ** 5], 1)
    coef, *_ = np.linalg.lstsq(basis, ik, rcond=None)
    a1, a3 = coef[1], coef[2]
    if a1 == 0:
        raise FitError("no linear term")
    resid = np.max(np.abs(ik - basis @ coef))
    return a1, a3, float(resid / abs(a1 * vmax))


def rational(freq, h, order, w0, fmax, iterations=40):
    """Fit H(jw) ~ (1 + sum b_k s^k) / (1 + sum a_k s^k), s = jw / w0, k = 1..order.

    Sanathanan-Koerner iteration on the points up to fmax; a pole found in
    the right half plane is reflected into the left. Returns b, a
    (arrays of length order) and the largest error |fit - H| relative to
    |H(0)| = 1. H must be normalized to 1 at its lowest frequency."""
    freq, h = _check(freq, h, 2 * order + 1)
    keep = freq <= fmax
    if np.count_nonzero(keep) < 2 * order + 1:
        raise FitError(f"fewer than {2 * order + 1} points up to {fmax:g} Hz")
    s = 1j * 2 * np.pi * freq[keep] / w0
    hk = h[keep]
    weight = np.ones(len(s))
    powers = np.stack([s ** k for k in range(1, order + 1)], 1)
    for _ in range(iterations):
        design = np.hstack([powers, -hk[:, None] * powers]) * weight[:, None]
        rhs = (hk - 1) * weight
        x, *_ = np.linalg.lstsq(np.vstack([design.real, design.imag]),
                                np.concatenate([rhs.real, rhs.imag]), rcond=None)
        b, a = x[:order], x[order:]
        den = 1 + powers @ a
        weight = 1 / np.abs(den)
    # Reflect poles in the right half plane, as vector fitting does, and
    # fit the numerator again to the stable denominator.
    roots = np.roots(np.concatenate([a[::-1], [1.0]]))
    if np.any(roots.real >= 0):
        roots = np.where(roots.real >= 0, -np.abs(roots.real) + 1j * roots.imag, roots)
        roots = np.where(np.abs(roots.real) < 1e-6, -1e-6 + 1j * roots.imag, roots)
        poly = np.real(np.poly(roots))
        a = (poly / poly[-1])[::-1][1:]
        den = 1 + powers @ a
        design = powers / den[:, None]
        rhs = hk - 1 / den
        b, *_ = np.linalg.lstsq(np.vstack([design.real, design.imag]),
                                np.concatenate([rhs.real, rhs.imag]), rcond=None)
    fitted = (1 + powers @ b) / den
    return b, a, float(np.max(np.abs(fitted - hk)))


def stable(a):
    """True when 1 + a1 s + a2 s^2 + a3 s^3 has every root in the left half plane."""
    a1, a2, a3 = a
    return a1 > 0 and a2 > 0 and a3 > 0 and a1 * a2 > a3


def evaluate(b, a, freq, w0):
    """The fitted H at freq (Hz)."""
    s = 1j * 2 * np.pi * np.asarray(freq, dtype=float) / w0
    num = 1 + sum(bk * s ** (k + 1) for k, bk in enumerate(b))
    den = 1 + sum(ak * s ** (k + 1) for k, ak in enumerate(a))
    return num / den


def admittance(freq, y, fmax):
    """Conductance G and capacitance C of Y = G + jwC, least squares over the points up to fmax."""
    freq, y = _check(freq, y, 2)
    keep = freq <= fmax
    if np.count_nonzero(keep) < 2:
        raise FitError(f"fewer than two points up to {fmax:g} Hz")
    w = 2 * np.pi * freq[keep]
    conductance = float(np.mean(y[keep].real))
    capacitance = float(np.sum(y[keep].imag * w) / np.sum(w * w))
    return conductance, capacitance
