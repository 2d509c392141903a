"""Coherent DFT of a uniformly sampled transient (shared by im3 and mask).

The window runs from tstart to the end of the data and is taken whole, with
no taper (rectangular). Each tone must then sit on an exact DFT bin, i.e.
the window must hold a whole number of its periods; otherwise its energy
leaks into other bins and every figure read from them is wrong. Such a
window is refused, never measured.

A bench gets a coherent window from ``linearize`` with a step dt and a
window of N samples, N*dt a whole number of periods of every tone: the
window's last sample is one step before the end of a period, so the
transient ends at tstart + (N-1)*dt, not at tstart + N*dt. Write time with
``set numdgt=15`` before ``wrdata``: wrdata's default 8 digits can round
time by more than 1e-6 of a step.
"""

import math
from typing import NamedTuple

import numpy as np

from . import MeasureError

UNIFORM_TOL = 1e-6   # max minus min time step, over the mean step
BIN_TOL = 1e-6       # allowed distance of f*T from a whole number
START_TOL = 1e-3     # a sample this many steps before tstart counts as at it


class Window(NamedTuple):
    start: int       # index of the first sample in the window
    n: int           # samples in the window
    dt: float        # time step, s


def window(t, tstart):
    """The uniformly sampled window from TSTART to the end of T."""
    t = np.asarray(t, dtype=float)
    if not (math.isfinite(tstart) and tstart >= 0):
        raise MeasureError(f"tstart = {tstart} must be a finite time >= 0")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    tol = START_TOL * (t[-1] - t[0]) / (len(t) - 1)
    if tstart < t[0] - tol:
        raise MeasureError(f"tstart = {tstart:g} s is before the data, "
                           f"which start at {t[0]:g} s")
    start = int(np.searchsorted(t, tstart - tol))
    n = len(t) - start
    if n < 4:
        raise MeasureError(f"the window from tstart = {tstart:g} s to the end of "
                           f"the data ({t[-1]:g} s) holds only {n} samples")
    steps = np.diff(t[start:])
    dt = (t[-1] - t[start]) / (n - 1)
    spread = (steps.max() - steps.min()) / dt
    if spread > UNIFORM_TOL:
        raise MeasureError(
            f"time steps are not uniform: they spread by {spread:.3g} of the mean "
            f"step (limit {UNIFORM_TOL:g}); linearize before wrdata, and set "
            f"numdgt=15 so that time is written with enough digits")
    return Window(start, n, dt)


def tone_bins(win, freqs):
    """DFT bin of each frequency in FREQS (Hz): exact, above 0, below Nyquist."""
    period = win.n * win.dt
    for f in freqs:
        if not (math.isfinite(f) and f > 0):
            raise MeasureError(f"tone frequency {f} must be a finite number > 0 Hz")
    cycles = [f * period for f in freqs]
    off = [(f, c) for f, c in zip(freqs, cycles) if abs(c - round(c)) > BIN_TOL]
    if off:
        f, c = off[0]
        msg = (f"the window is not coherent: {f:g} Hz makes {c:.6f} periods in "
               f"T = {win.n} samples x {win.dt:.6g} s = {period:.6g} s, "
               f"not a whole number")
        shorter = [f * (win.n - 1) * win.dt for f in freqs]
        if all(abs(c - round(c)) <= BIN_TOL for c in shorter):
            msg += (" (it would be without its last sample: end the transient "
                    "one step earlier, or start the window one step later)")
        raise MeasureError(msg)
    bins = [int(round(c)) for c in cycles]
    for f, k in zip(freqs, bins):
        if not 1 <= k < win.n / 2:
            raise MeasureError(
                f"{f:g} Hz falls on bin {k}, outside 1..{(win.n - 1) // 2} of a "
                f"{win.n}-sample window: window too short or sampled too slowly")
    return bins


def amplitudes(x, win):
    """Complex spectrum of the window, scaled so |X[k]| is a tone's peak amplitude."""
    x = np.asarray(x, dtype=float)[win.start:]
    return np.fft.rfft(x) * (2.0 / win.n)


def alias(k, n):
    """The bin (0..n/2) at which a component at bin K of an N-sample window shows."""
    k = abs(int(k)) % n
    return n - k if k > n // 2 else k
