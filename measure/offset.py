"""Input-referred offset from a printed operating point.

Input: a text file that the offset bench writes in its .control section,
after ``op`` with zero differential input, by either of

    print vod gain op_converged > FILE        vod = -1.00000e-03
    echo "vod = $&vod" > FILE                 vod = -0.001

(``print`` of one-point vectors writes ``name = %e`` with numdgt digits;
``echo`` of ``$&name`` writes %G with 6 digits, e.g. ``1.23457E-07``).
Every line must be ``name = number``, one name a line, each name once,
the file ending in a line end; anything else (a table that ``print``
writes for a vector of several points, a complex value, an empty ``echo``
of a NaN, a blank line) is an error. Names other than these are ignored:

    vod           differential output voltage outp - outn at zero input, V
    gain          differential DC gain (outp - outn)/(inp - inn), signed;
                  or given as --gain, never both
    op_converged  1 if the deck's operating point converged; 0 or missing
                  is an error

    vos_mv        1000 vod / gain: the input voltage inp - inn that gives
                  the same output, signed, mV

    python3 -m measure.offset FILE [--gain G]
"""

import argparse
import math
import re
import sys

from . import MeasureError, locate, run_cli

LINE = re.compile(r"\s*([^\s=]+)\s*=\s*(\S+)\s*")


def parse(text, source="input"):
    """The {name: value} of TEXT, every line ``name = number``."""
    if not text.strip():
        raise MeasureError(f"{source}: empty file")
    if not text.endswith("\n"):
        raise MeasureError(f"{source}: last line has no line end: file truncated?")
    values = {}
    for i, line in enumerate(text.splitlines(), 1):
        m = LINE.fullmatch(line)
        value = _number(m.group(2)) if m else None
        if value is None:
            raise MeasureError(f"{source}: line {i} is not 'name = number': "
                               f"{line.strip()[:60]!r}")
        name = m.group(1)
        if name in values:
            raise MeasureError(f"{source}: line {i}: {name} is printed twice "
                               f"(appended runs?)")
        values[name] = value
    return values


def measure(values, gain=None):
    """vos_mv from the printed VALUES, with GAIN given here or printed."""
    conv = values.get("op_converged")
    if conv is None:
        raise MeasureError("no op_converged line: the deck must print that "
                           "its operating point converged")
    if conv != 1:
        raise MeasureError("op_converged = 0: the operating point did not converge"
                           if conv == 0 else
                           f"op_converged = {conv:g}, expected 1 or 0")
    if "vod" not in values:
        raise MeasureError("no vod line (differential output at zero input)")
    if gain is None:
        if "gain" not in values:
            raise MeasureError("no gain: print a gain line or give --gain")
        gain = values["gain"]
    elif "gain" in values:
        raise MeasureError(f"gain given twice: --gain {gain:g} and a printed "
                           f"gain = {values['gain']:g}")
    if not math.isfinite(gain) or gain == 0:
        raise MeasureError(f"gain = {gain:g} cannot refer the offset to the input")
    return {"vos_mv": 1000.0 * values["vod"] / gain}


def from_file(path, gain=None):
    path = locate(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot read as text: {err}") from None
    return measure(parse(text, str(path)), gain)


def _number(field):
    try:
        x = float(field)
    except ValueError:
        return None
    return x if math.isfinite(x) else None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.offset", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="text file of 'name = number' lines")
    parser.add_argument("--gain", type=float,
                        help="differential DC gain, if the file does not print it")
    return run_cli("measure.offset", parser,
                   lambda a: from_file(a.file, a.gain), argv)


if __name__ == "__main__":
    sys.exit(main())
