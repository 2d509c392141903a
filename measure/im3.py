"""Third-order intermodulation from a coherent two-tone transient.

Input: a wrdata file of one real vector, the differential output, sampled
uniformly (``linearize``, then ``wrdata FILE v(outp,outn)``); or, with
``--pair``, of two vectors outp and outn, whose difference is the output.
The window runs from --tstart to the end of the data and must hold a whole
number of periods of f1, f2, 2 f1 - f2 and 2 f2 - f1 (see measure.dft): a
window that is not coherent is refused, never measured.

    im3_dbc    the larger of the two products at 2 f1 - f2 and 2 f2 - f1,
               in dB relative to the weaker of the two fundamentals
    fund1_dbv  peak amplitude of the output at f1, dBV
    fund2_dbv  peak amplitude of the output at f2, dBV

    python3 -m measure.im3 FILE --f1 HZ --f2 HZ --tstart S [--pair]
"""

import argparse
import sys

import numpy as np

from . import MeasureError, dft, run_cli
from .wrdata import read_signals


def measure(t, v, f1, f2, tstart):
    """Figures of the two-tone output V(T) at F1 and F2 (Hz), window from TSTART."""
    if f1 == f2:
        raise MeasureError(f"f1 and f2 are both {f1:g} Hz: two tones needed")
    lo, hi = 2 * f1 - f2, 2 * f2 - f1
    if lo <= 0 or hi <= 0:
        raise MeasureError(f"an IM3 product falls at or below 0 Hz "
                           f"(2 f1 - f2 = {lo:g}, 2 f2 - f1 = {hi:g} Hz): "
                           f"tones too far apart")
    win = dft.window(t, tstart)
    k1, k2, klo, khi = dft.tone_bins(win, [f1, f2, lo, hi])

    # The products must not share a bin with any other low-order product,
    # aliases included, or that product would be read as IM3.
    others = {"f2 - f1": abs(k2 - k1), "2 f1": 2 * k1, "2 f2": 2 * k2,
              "f1 + f2": k1 + k2, "3 f1": 3 * k1, "3 f2": 3 * k2,
              "2 f1 + f2": 2 * k1 + k2, "2 f2 + f1": 2 * k2 + k1}
    for name, k in (("2 f1 - f2", klo), ("2 f2 - f1", khi)):
        for other, ko in others.items():
            if dft.alias(ko, win.n) == k:
                raise MeasureError(
                    f"the product {name} shares bin {k} with {other} in a "
                    f"{win.n}-sample window: choose other tones or sample faster")

    x = np.abs(dft.amplitudes(v, win))
    a1, a2 = x[k1], x[k2]
    if min(a1, a2) == 0:
        raise MeasureError(f"no tone at {f1 if a1 == 0 else f2:g} Hz in the output")
    worst = max(x[klo], x[khi])
    if worst == 0:
        raise MeasureError("both IM3 products are exactly zero: not a simulated output")
    return {
        "im3_dbc": 20 * np.log10(worst / min(a1, a2)),
        "fund1_dbv": 20 * np.log10(a1),
        "fund2_dbv": 20 * np.log10(a2),
    }


def from_file(path, f1, f2, tstart, pair=False):
    t, (v,) = read_signals(path, signals=1, pair=pair)
    return measure(t, v, f1, f2, tstart)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.im3", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file of a uniformly sampled transient")
    parser.add_argument("--f1", type=float, required=True, help="first tone, Hz")
    parser.add_argument("--f2", type=float, required=True, help="second tone, Hz")
    parser.add_argument("--tstart", type=float, required=True,
                        help="start of the DFT window, s; it ends with the data")
    parser.add_argument("--pair", action="store_true",
                        help="the file holds outp and outn; the output is outp - outn")
    return run_cli("measure.im3", parser,
                   lambda a: from_file(a.file, a.f1, a.f2, a.tstart, a.pair), argv)


if __name__ == "__main__":
    sys.exit(main())
