"""Output residue after blocker bursts, from an overload transient.

Input: a wrdata file of three real vectors, in this order: the differential
input (``v(sp) - v(sn)``, zero between bursts) and the two outputs
(``wrdata FILE vin v(outp) v(outn)``). Time steps may be uneven.

A burst is a run of samples where the input's magnitude exceeds
--threshold (default 1 mV), with no quiet stretch longer than --gap
(default 0.5 us) inside it; it starts at the last quiet sample before the
run and ends at the first quiet sample after it. The rest level is the
mean of outp - outn over the --rest (default 0.5 us) before the first burst.

    residue_mv     worst over the bursts of the largest departure of
                   outp - outn from the rest level within the window
                   --window (default 2 us to 3 us) after a burst ends, mV
    worst_burst    the burst that gives it, counted from 1
    residueK_mv    the same for burst K alone
    rest_pp_mv     peak-to-peak of outp - outn over the rest window, mV
    bursts         the number of bursts found

A file in which no burst is found, a count other than --bursts, a burst
at the first or last sample, and a rest or residue window outside the data
or running into the next burst are errors.

    python3 -m measure.overload FILE [--bursts N] [--window T0 T1]
        [--rest T] [--threshold V] [--gap T]
"""

import argparse
import sys

import numpy as np

from . import MeasureError, run_cli
from .wrdata import read_signals


def find_bursts(t, vin, threshold=1e-3, gap=0.5e-6):
    """(start, end) times of each burst of VIN above THRESHOLD."""
    active = np.nonzero(np.abs(vin) > threshold)[0]
    if active.size == 0:
        raise MeasureError(f"no burst found: the input never exceeds "
                           f"{threshold * 1e3:g} mV")
    splits = np.nonzero(np.diff(t[active]) > gap)[0]
    firsts = np.concatenate([[active[0]], active[splits + 1]])
    lasts = np.concatenate([active[splits], [active[-1]]])
    if firsts[0] == 0:
        raise MeasureError("the input is active at the first sample: "
                           "no rest before the first burst")
    if lasts[-1] == len(t) - 1:
        raise MeasureError("the last burst runs to the end of the data")
    return [(float(t[i - 1]), float(t[j + 1])) for i, j in zip(firsts, lasts)]


def span(t, v, t0, t1):
    """Samples of V from T0 to T1, the two ends interpolated."""
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0 * 1e6:.4g}-{t1 * 1e6:.4g} us is outside "
                           f"the data ({t[0] * 1e6:.4g}-{t[-1] * 1e6:.4g} us)")
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return times, values


def measure(t, vin, outp, outn, window=(2e-6, 3e-6), rest=0.5e-6,
            threshold=1e-3, gap=0.5e-6, bursts=None):
    """Residue figures of outp - outn after each burst of VIN."""
    t = np.asarray(t, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vod = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    start, stop = window
    if not 0 <= start < stop:
        raise MeasureError(f"--window {start:g} {stop:g} s must satisfy 0 <= T0 < T1")
    if not rest > 0:
        raise MeasureError(f"--rest {rest:g} s must be above 0")
    if not threshold > 0:
        raise MeasureError(f"--threshold {threshold:g} V must be above 0")
    if len(t) < 3:
        raise MeasureError("fewer than three samples")

    # find the bursts
    found = find_bursts(t, vin, threshold, gap)
    if bursts is not None and len(found) != bursts:
        raise MeasureError(f"found {len(found)} bursts, expected {bursts}")

    # take the rest level before the first burst
    first = found[0][0]
    times, values = span(t, vod, first - rest, first)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    level = area / (times[-1] - times[0])
    figures = {"rest_pp_mv": float(np.ptp(values)) * 1e3}

    # read each burst's residue
    residues = []
    for k, (_, end) in enumerate(found):
        t0, t1 = end + start, end + stop
        if k + 1 < len(found) and t1 > found[k + 1][0]:
            raise MeasureError(f"the window after burst {k + 1} ({t0 * 1e6:.4g}-"
                               f"{t1 * 1e6:.4g} us) runs into burst {k + 2} "
                               f"(from {found[k + 1][0] * 1e6:.4g} us)")
        _, values = span(t, vod, t0, t1)
        residues.append(float(np.max(np.abs(values - level))) * 1e3)
        figures[f"residue{k + 1}_mv"] = residues[-1]

    worst = int(np.argmax(residues))
    figures.update(residue_mv=residues[worst], worst_burst=worst + 1,
                   bursts=len(found))
    return figures


def from_file(path, **options):
    t, (vin, outp, outn) = read_signals(path, signals=3)
    return measure(t, vin, outp, outn, **options)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.overload", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file of vin v(outp) v(outn)")
    parser.add_argument("--bursts", type=int,
                        help="the number of bursts the file must hold")
    parser.add_argument("--window", type=float, nargs=2, default=(2e-6, 3e-6),
                        metavar=("T0", "T1"),
                        help="residue window after each burst ends, s")
    parser.add_argument("--rest", type=float, default=0.5e-6,
                        help="length of the rest window before the first burst, s")
    parser.add_argument("--threshold", type=float, default=1e-3,
                        help="input magnitude that marks a burst, V")
    parser.add_argument("--gap", type=float, default=0.5e-6,
                        help="longest quiet stretch inside one burst, s")
    return run_cli("measure.overload", parser, lambda a: from_file(
        a.file, window=tuple(a.window), rest=a.rest, threshold=a.threshold,
        gap=a.gap, bursts=a.bursts), argv)


if __name__ == "__main__":
    sys.exit(main())
