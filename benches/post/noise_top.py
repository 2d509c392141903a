"""The largest noise contributors of the noise bench, for its log.

Reads the file that benches/noise.sp writes with ``print all`` after a
one-point ``.noise`` with pts_per_summary = 1 (every line ``name = value``:
frequency, inoise_spectrum, onoise_spectrum and each source's output noise
density, a device's total followed by its parts, e.g. ``onoise.m.xf.x1.xm1...``
then ``onoise.m.xf.x1.xm1....id``, or ``onoise_r.xf.r1`` then
``onoise_r.xf.r1_thermal``). Prints the TOP largest device totals referred
to the input (output density times inoise/onoise), in nV/rtHz, with their
share of the noise power; then the same power summed by device role (the
last two levels of the instance path, e.g. ``xcmfb.xsc1`` over all eight
Gm cells) and by top-level instance (e.g. ``xf.xg12``). Prints no figure (no line with an equals sign):
the bench's figure is vn_2mhz_nv from the deck. Exits 1 on a missing or
garbled file, so that a broken log is seen.

    python3 benches/post/noise_top.py FILE [--top N]
"""

import argparse
import math
import re
import sys

LINE = re.compile(r"\s*(\S+)\s*=\s*(\S+)\s*")


def contributors(text):
    """(frequency, inoise, onoise, [(name, output density), ...] largest first)."""
    values = {}
    for i, line in enumerate(text.splitlines(), 1):
        m = LINE.fullmatch(line)
        if not m:
            raise ValueError(f"line {i} is not 'name = value': {line[:60]!r}")
        values[m.group(1)] = float(m.group(2))
    for need in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if need not in values:
            raise ValueError(f"no {need} line: not a one-point .noise plot")
    onoise = values["onoise_spectrum"]
    if not (math.isfinite(onoise) and onoise > 0):
        raise ValueError(f"onoise_spectrum = {onoise}: no output noise")
    names = [n for n in values if n.startswith("onoise")
             and n != "onoise_spectrum" and not n.startswith("onoise_total")]
    if not names:
        raise ValueError("no per-source lines: run .noise with pts_per_summary = 1")
    # a part's name is its device's name plus "." or "_" and a suffix
    # Look the prefixes up in a set: the extracted filter has about 27,000
    # lines, and comparing every pair took minutes a run.
    known = set(names)
    parts = {n for n in names
             if any(n[i] in "._" and n[:i] in known for i in range(1, len(n)))}
    devices = [(n, values[n]) for n in names if n not in parts]
    devices.sort(key=lambda nv: -nv[1])
    return values["frequency"], values["inoise_spectrum"], onoise, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("--top", type=int, default=12)
    args = parser.parse_args(argv)
    try:
        with open(args.file, encoding="utf-8") as f:
            freq, inoise, onoise, devices = contributors(f.read())
    except (OSError, ValueError) as err:
        print(f"noise_top: error: {err}", file=sys.stderr)
        return 1
    ratio = inoise / onoise
    total = sum(v * v for _, v in devices)
    print(f"noise_top: {len(devices)} sources at {freq:.6g} Hz, input-referred "
          f"total {inoise * 1e9:.4g} nV/rtHz (sum of sources {math.sqrt(total) * ratio * 1e9:.4g})")
    def show(title, rows):
        print(f"noise_top: {title}")
        for label, power in rows[:args.top]:
            print(f"noise_top: {math.sqrt(power) * ratio * 1e9:9.4f} nV/rtHz "
                  f"{100 * power / onoise ** 2:6.2f} %  {label}")

    labelled = [(label(n), v * v) for n, v in devices]
    show("largest sources", labelled)
    for title, key in (("by device role", role), ("by instance", instance)):
        sums = {}
        for name, power in labelled:
            sums[key(name)] = sums.get(key(name), 0.0) + power
        show(title, sorted(sums.items(), key=lambda kv: -kv[1]))
    return 0


def label(name):
    """The source's instance path: onoise.m.xf.x1.xm1.msky130_... -> m.xf.x1.xm1."""
    path = name[len("onoise"):].lstrip("._").split(".")
    if len(path) > 1 and path[-1].startswith("msky130"):
        path = path[:-1]              # the kit's model device inside its subckt
    return ".".join(path)


def role(path):
    """The last two levels of the path (the device in its block), or the path."""
    parts = path.split(".")[1:]       # drop the device letter (m, r, ...)
    return ".".join(parts[-2:]) if len(parts) > 2 else path


def instance(path):
    """The top-level instance in the bench (xf.xg12 of m.xf.xg12...), or the path."""
    parts = path.split(".")[1:]
    return ".".join(parts[:2]) if len(parts) > 2 else path


if __name__ == "__main__":
    sys.exit(main())
