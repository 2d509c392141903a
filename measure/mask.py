"""Function mask: the gains of three coherent tones through the filter.

Input: a wrdata file of two real vectors, the filter's differential input
and output, sampled uniformly (``linearize``, then ``wrdata FILE
v(inp,inn) v(outp,outn)``); or, with ``--pair``, of four vectors inp inn
outp outn, whose differences are the input and output. The input carries
three tones at once, by default 1, 10 and 150 MHz. The window runs from
--tstart to the end of the data and must hold a whole number of periods of
each tone (see measure.dft).

    g1_db     output over input amplitude at the first tone (passband), dB
    g10_db    the same at the second tone (top of the passband), dB
    g150_db   the same at the third tone (stopband), dB
    mask_db   min(1 - |g10 - g1|, g1 - g150 - 20): at least 0 when the
              passband is flat within 1 dB and the stopband tone is at
              least 20 dB down

The names follow the tones' roles, also when --tones moves them.

    python3 -m measure.mask FILE --tstart S [--tones F1 F10 F150] [--pair]
"""

import argparse
import sys

import numpy as np

from . import MeasureError, dft, run_cli
from .wrdata import read_signals

TONES = (1e6, 10e6, 150e6)
FLAT_DB = 1.0        # allowed passband difference, g1 to g10
STOP_DB = 20.0       # required stopband depth, g1 to g150


def measure(t, vin, vout, tstart, tones=TONES):
    """Figures of the transient VIN(T) -> VOUT(T) at TONES (Hz), window from TSTART."""
    tones = [float(f) for f in tones]
    if len(tones) != 3 or not tones[0] < tones[1] < tones[2]:
        raise MeasureError(f"tones {tones} must be three increasing frequencies")
    win = dft.window(t, tstart)
    bins = dft.tone_bins(win, tones)
    xin = np.abs(dft.amplitudes(vin, win))
    xout = np.abs(dft.amplitudes(vout, win))
    gains = []
    for f, k in zip(tones, bins):
        if xin[k] == 0:
            raise MeasureError(f"no input tone at {f:g} Hz")
        if xout[k] == 0:
            raise MeasureError(f"output is exactly zero at {f:g} Hz: "
                               f"not a simulated output")
        gains.append(20 * np.log10(xout[k] / xin[k]))
    g1, g10, g150 = gains
    return {
        "g1_db": g1,
        "g10_db": g10,
        "g150_db": g150,
        "mask_db": min(FLAT_DB - abs(g10 - g1), g1 - g150 - STOP_DB),
    }


def from_file(path, tstart, tones=TONES, pair=False):
    t, (vin, vout) = read_signals(path, signals=2, pair=pair)
    return measure(t, vin, vout, tstart, tones)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.mask", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file of a uniformly sampled transient")
    parser.add_argument("--tstart", type=float, required=True,
                        help="start of the DFT window, s; it ends with the data")
    parser.add_argument("--tones", type=float, nargs=3, default=TONES,
                        metavar=("F1", "F10", "F150"), help="the three tones, Hz")
    parser.add_argument("--pair", action="store_true",
                        help="the file holds inp inn outp outn; differences are taken")
    return run_cli("measure.mask", parser,
                   lambda a: from_file(a.file, a.tstart, a.tones, a.pair), argv)


if __name__ == "__main__":
    sys.exit(main())
