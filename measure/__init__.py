"""Measurements of the lizwidetune filter benches.

Each module is a library function plus a command line,
``python3 -m measure.NAME FILE [options]``, run in the project's root after
an ngspice bench has written its data with ``wrdata`` (or ``print``) into
the run folder. A relative FILE not found in the working directory is looked
for in $SIGNOFF_DIR. The command prints its figures as lines
``name = number`` (SI units as the name says) and nothing else on stdout; on
any bad input it prints one message on stderr, no figure, and exits 1.

Modules:
    wrdata  -- reader (and writer) of ngspice's wrdata text format
    dft     -- coherent-window DFT shared by im3 and mask
    ac      -- dc_gain_db, fc_hz, atten_2fc_db, peak_db from an AC sweep
    im3     -- im3_dbc, fund1_dbv, fund2_dbv from a two-tone transient
    mask    -- gains at three tones and mask_db from a transient
    offset  -- vos_mv from a printed operating point
"""

import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """Bad or unusable input: the measurement cannot give a figure."""


def locate(path):
    """Return the file PATH names: as given, else inside $SIGNOFF_DIR."""
    p = Path(path)
    if p.is_file():
        return p
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not p.is_absolute() and run_dir:
        q = Path(run_dir) / p
        if q.is_file():
            return q
        raise MeasureError(f"no such file: {path} (nor in SIGNOFF_DIR={run_dir})")
    raise MeasureError(f"no such file: {path}")


def run_cli(prog, parser, compute, argv=None):
    """Parse ARGV, call COMPUTE(args) -> {name: value}, print the figures.

    Returns the exit status: 0 with every figure printed, or 1 with a
    message on stderr and nothing on stdout. Argument errors exit 2
    (argparse). A figure that is not a finite number is an error.
    """
    args = parser.parse_args(argv)
    try:
        figures = compute(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number ({value})")
    except MeasureError as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.10g}")
    return 0
