"""Cutoff, selectivity and peaking from an AC sweep.

Input: a wrdata file of one complex vector, the differential output over a
frequency sweep (``wrdata FILE v(outp,outn)``); or, with ``--pair``, of two
complex vectors outp and outn, whose difference is the output
(``wrdata FILE v(outp) v(outn)``). The gain is the output's magnitude in
dB, so the bench drives a differential AC input of magnitude 1.

    dc_gain_db    gain at the lowest frequency of the sweep
    fc_hz         first frequency where the gain is 3 dB below dc_gain_db
                  (3.000 dB, not 10 log10(2)), interpolated linearly in
                  log f and dB between the two points that bracket it
    atten_2fc_db  dc_gain_db minus the gain at 2 fc_hz, interpolated alike
    peak_db       highest gain of the sweep minus dc_gain_db (>= 0)

Linear interpolation is exact only on a straight line: at n points a decade
a third-order knee puts fc within about 2/n^2 (0.08% at 50 a decade, 2% at
10) and atten_2fc_db within about 50/n^2 dB, so a bench sweeps at least 50
points a decade.

A sweep whose gain never falls 3 dB, or that ends below 2 fc, is an error:
it must start well inside the passband and reach past twice the cutoff.

    python3 -m measure.ac FILE [--pair]
"""

import argparse
import sys

import numpy as np

from . import MeasureError, run_cli
from .wrdata import read_signals

DROP_DB = 3.0


def measure(freq, h):
    """Figures of the response H (complex or magnitude) over FREQ (Hz, increasing)."""
    freq = np.asarray(freq, dtype=float)
    mag = np.abs(np.asarray(h))
    if len(freq) < 2 or len(mag) != len(freq):
        raise MeasureError("need at least two frequencies, each with one gain")
    if freq[0] <= 0:
        raise MeasureError(f"sweep starts at {freq[0]:g} Hz: not an AC sweep in f > 0")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies do not increase")
    if np.any(mag == 0):
        f0 = freq[np.argmax(mag == 0)]
        raise MeasureError(f"gain is exactly zero at {f0:g} Hz (output not connected?)")
    gain = 20 * np.log10(mag)
    logf = np.log(freq)
    dc = gain[0]

    target = dc - DROP_DB
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasureError(
            f"the gain never falls 3 dB below its {dc:.4g} dB at {freq[0]:g} Hz "
            f"(sweep ends at {freq[-1]:g} Hz with {gain[-1]:.4g} dB)")
    k = below[0]             # first point at or below target; k >= 1, gain[k-1] > target
    fc = np.exp(np.interp(target, [gain[k], gain[k - 1]], [logf[k], logf[k - 1]]))

    if 2 * fc > freq[-1]:
        raise MeasureError(f"2 fc = {2 * fc:g} Hz is past the end of the sweep "
                           f"({freq[-1]:g} Hz)")
    g2 = np.interp(np.log(2 * fc), logf, gain)
    return {
        "dc_gain_db": dc,
        "fc_hz": fc,
        "atten_2fc_db": dc - g2,
        "peak_db": gain.max() - dc,
    }


def from_file(path, pair=False):
    freq, (h,) = read_signals(path, signals=1, pair=pair, complex=True)
    return measure(freq, h)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.ac", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file of an AC sweep (complex vectors)")
    parser.add_argument("--pair", action="store_true",
                        help="the file holds outp and outn; the output is outp - outn")
    return run_cli("measure.ac", parser,
                   lambda a: from_file(a.file, a.pair), argv)


if __name__ == "__main__":
    sys.exit(main())
