"""Code sweep of the filter's ac bench at tt"""

import argparse
import math
import re
import sys
from pathlib import Path

CODES = (0, 1, 3, 7, 15, 31, 63, 64, 127)
FIGURES = ("fc_hz", "atten_2fc_db", "peak_db", "dc_gain_db")
LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
FOLDER = re.compile(r"tt_code_(\d+)(?:\.0+)?")


class SweepError(Exception):
    """A point that is missing or unreadable, or a cutoff that does not rise."""


def read_figures(path):
    """The figures of one post log: every line must read 'name = number'."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SweepError(f"{path}, line {number}: not a figure: {line.strip()!r}")
        figures[match[1]] = value
    return figures


def read_sweep(runs_folder, codes=CODES):
    """{code: {figure: value}} from the ac run folders in RUNS_FOLDER (signoff sim's spec/ac)."""
    # Find one run folder a code
    runs = {}
    for folder in sorted(Path(runs_folder).glob("tt_code_*")):
        match = FOLDER.fullmatch(folder.name)
        if not match:
            raise SweepError(f"{folder}: not a run folder of one code at tt")
        code = int(match[1])
        if code in runs:
            raise SweepError(f"code {code}: two run folders ({runs[code].name}, {folder.name})")
        runs[code] = folder

    # Read every code that the sweep must hold
    sweep = {}
    for code in codes:
        if code not in runs:
            raise SweepError(f"code {code}: no run folder in {runs_folder}")
        log = runs[code] / "post.log"
        if not log.is_file():
            raise SweepError(f"code {code}: no post log in {runs[code]} (the run failed)")
        figures = read_figures(log)
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise SweepError(f"code {code}: no {', '.join(missing)} in {log}")
        sweep[code] = figures
    return sweep


def check_rising(sweep):
    """Raise SweepError at the first code step where fc does not rise."""
    codes = sorted(sweep)
    for low, high in zip(codes, codes[1:]):
        fc_low, fc_high = sweep[low]["fc_hz"], sweep[high]["fc_hz"]
        if not fc_high > fc_low:
            raise SweepError(f"code {low} -> {high}: fc {fc_high:.6g} Hz is not above "
                             f"{fc_low:.6g} Hz")


def table(sweep):
    """The sweep as a markdown table, one row a code."""
    lines = ["| code | fc_hz | atten_2fc_db | peak_db | dc_gain_db |",
             "|---:|---:|---:|---:|---:|"]
    for code in sorted(sweep):
        fig = sweep[code]
        lines.append(f"| {code} | {fig['fc_hz']:.4e} | {fig['atten_2fc_db']:.2f} | "
                     f"{fig['peak_db']:.3f} | {fig['dc_gain_db']:.3f} |")
    return "\n".join(lines)


def codes_list(text):
    codes = [int(word) for word in text.split(",")]
    if sorted(set(codes)) != codes:
        raise argparse.ArgumentTypeError("codes must increase, without repeats")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="code_sweep", description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="spec/ac in the --out folder of signoff sim ... ac --at code=...")
    parser.add_argument("--codes", type=codes_list, default=list(CODES),
                        help="codes that must be present (default: %(default)s)")
    args = parser.parse_args(argv)

    print(f"code-sweep: reading {len(args.codes)} ac runs in {args.runs}", file=sys.stderr)
    try:
        sweep = read_sweep(args.runs, args.codes)
        print(table(sweep))
        check_rising(sweep)
    except SweepError as err:
        print(f"code-sweep: FAILED: {err}", file=sys.stderr)
        return 1
    print(f"code-sweep: fc rises at every step from code {args.codes[0]} "
          f"to {args.codes[-1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
