"""Settling time after power-up, from a start-up transient.

Input: a wrdata file of three real vectors, in this order: the supply, and
the two outputs (``wrdata FILE v(vdd) v(outp) v(outn)``); with --ref-tol, a
fourth, the level that the outputs must come up to (``v(vcm)``). Time
steps may be uneven (no linearize needed). The supply's final value and
each output's final value are their values at the last sample (the end of
the transient).

    settle_us  time from the supply first reaching --frac (default 0.9) of
               its final value until both outputs stay within --tol
               (default 0.010 V) of their final values, us; 0 if they are
               already within it when the supply gets there. The last exit
               from the band is interpolated linearly between the two
               samples around it.

With --ref-tol, both outputs must also end within that much of the
reference's final value; an output that ends farther away has not come up
(a dead or stuck circuit is flat, and would read as settled), so settle_us
is then the whole run after the supply's 90 %: not settled within the run.

The figure can say no more than the run shows: an output still drifting
slower than the band over the rest of the run reads as settled. A bench
therefore runs well past the limit it judges (the start-up row's 20 us).

A supply that is already up at the first sample, or whose final value is
not positive, is an error.

    python3 -m measure.settle FILE [--frac 0.9] [--tol 0.01] [--ref-tol V]
"""

import argparse
import math
import sys

import numpy as np

from . import MeasureError, run_cli
from .wrdata import read_signals


def supply_time(t, vdd, frac):
    """First time VDD reaches FRAC of its final value, interpolated."""
    final = vdd[-1]
    if not final > 0:
        raise MeasureError(f"the supply ends at {final:g} V: not a powered run")
    level = frac * final
    above = np.nonzero(vdd >= level)[0]
    if above.size == 0:        # cannot happen with frac <= 1, kept for frac > 1
        raise MeasureError(f"the supply never reaches {frac:g} of its final "
                           f"{final:g} V")
    k = above[0]
    if k == 0:
        raise MeasureError(f"the supply is already at {vdd[0]:g} V (>= {level:g} V) "
                           f"at the first sample: not a power-up")
    return float(np.interp(level, [vdd[k - 1], vdd[k]], [t[k - 1], t[k]]))


def last_exit(t, v, tol, t0):
    """Last time V leaves the band final +- TOL, or T0 if that is earlier."""
    err = v - v[-1]
    out = np.nonzero(np.abs(err) > tol)[0]
    if out.size == 0:
        return t0
    k = out[-1]                          # k < len - 1: the last sample's err is 0
    edge = math.copysign(tol, err[k])    # the band edge it crosses, + or -
    share = (err[k] - edge) / (err[k] - err[k + 1])
    return max(t[k] + share * (t[k + 1] - t[k]), t0)


def measure(t, vdd, outp, outn, frac=0.9, tol=0.010, ref=None, ref_tol=None):
    """settle_us of OUTP and OUTN after VDD reaches FRAC of its final value.

    With REF and REF_TOL, an output that ends more than REF_TOL from REF's
    final value has not settled within the run.
    """
    t = np.asarray(t, dtype=float)
    if not (0 < frac <= 1):
        raise MeasureError(f"--frac {frac:g} must lie in (0, 1]")
    if not tol > 0:
        raise MeasureError(f"--tol {tol:g} V must be above 0")
    if len(t) < 3:
        raise MeasureError("fewer than three samples")
    t0 = supply_time(t, np.asarray(vdd, dtype=float), frac)
    outs = [np.asarray(v, dtype=float) for v in (outp, outn)]
    if ref is not None:
        if not (ref_tol is not None and ref_tol > 0):
            raise MeasureError(f"--ref-tol {ref_tol} V must be above 0")
        level = float(np.asarray(ref, dtype=float)[-1])
        if any(abs(v[-1] - level) > ref_tol for v in outs):
            return {"settle_us": (t[-1] - t0) * 1e6}
    done = max(last_exit(t, v, tol, t0) for v in outs)
    return {"settle_us": (done - t0) * 1e6}


def from_file(path, frac=0.9, tol=0.010, ref_tol=None):
    if ref_tol is None:
        t, (vdd, outp, outn) = read_signals(path, signals=3)
        return measure(t, vdd, outp, outn, frac, tol)
    t, (vdd, outp, outn, ref) = read_signals(path, signals=4)
    return measure(t, vdd, outp, outn, frac, tol, ref, ref_tol)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.settle", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file of v(vdd) v(outp) v(outn) [v(ref)]")
    parser.add_argument("--frac", type=float, default=0.9,
                        help="share of the final supply that starts the clock")
    parser.add_argument("--tol", type=float, default=0.010,
                        help="band around each output's final value, V")
    parser.add_argument("--ref-tol", type=float,
                        help="the file's fourth vector is a reference; both outputs "
                             "must end within this many V of it")
    return run_cli("measure.settle", parser,
                   lambda a: from_file(a.file, a.frac, a.tol, a.ref_tol), argv)


if __name__ == "__main__":
    sys.exit(main())
