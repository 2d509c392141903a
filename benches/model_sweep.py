"""Model records: fc and selectivity at every code, and IM3 against input level."""

import argparse
import csv
import importlib.util
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import im3 as measure_im3  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
TRANSISTOR_CODES = [0, 15, 63, 127]
IM3_LEVELS_MV = [12.5, 25, 50, 100]

IM3_STIMULUS = """* two tones through the mixer's 500 ohm a side
V1p a1p vcm dc 0 sin(0 {level}m 8meg)
V2p sp a1p dc 0 sin(0 {level}m 9meg)
V1n a1n vcm dc 0 sin(0 -{level}m 8meg)
V2n sn a1n dc 0 sin(0 -{level}m 9meg)"""

IM3_ANALYSIS = """tran 0.5n 1.4995u 0.5u
linearize
set numdgt=15"""


def fit_at(corner, out):
    """Run the model bench at CORNER; returns its run folder, which holds the fitted model."""
    print(f"model_sweep: model bench at {corner}", flush=True)
    subprocess.run(["signoff", "sim", "signoff/filter.toml", "model", "--corner", corner,
                    "--out", str(out / corner)], cwd=ROOT, check=False)
    run = out / corner / "spec" / "model" / corner
    for need in ("lwt_gm.osdi", "cells_model.spice", "header.spice", "cells.spice"):
        if not (run / need).exists():
            raise SystemExit(f"model_sweep: {run / need} missing: the model bench failed at {corner}")
    return run


def vdd_of(run):
    for line in (run / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            return line.split("=", 1)[1]
    raise SystemExit(f"model_sweep: no vdd in {run / 'header.spice'}")


def ac_point(run, kind, code):
    """fc, attenuation at 2 fc and peaking of the filter at CODE, model or transistor cells."""
    model = kind == "model"
    return model_bench.filter_ac(run, run / "header.spice",
                                 run / ("cells_model.spice" if model else "cells.spice"),
                                 vdd_of(run), kind, code, f"sweep_{kind}_{code}",
                                 run / "lwt_gm.osdi" if model else None)


def im3_point(run, level):
    name = f"im3_model_{level}".replace(".", "p")
    deck = model_bench.FILTER_DECK.format(
        title=f"filter, model lwt_gm, two tones of {level} mV a side", code=127,
        header=run / "header.spice", cells=f".include {run / 'cells_model.spice'}", root=ROOT,
        vdd=vdd_of(run), bits=model_bench.CODE_BITS, pins=model_bench.CODE_PINS,
        stimulus=IM3_STIMULUS.format(level=level), osdi=f"pre_osdi {run / 'lwt_gm.osdi'}",
        analysis=IM3_ANALYSIS, dir=run, name=name)
    model_bench.run_ngspice(deck, name, run)
    data = model_bench.table(run / f"{name}.txt", 4)
    return measure_im3.measure(data[:, 0], data[:, 1] - data[:, 3], 8e6, 9e6, 0.5e-6)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", action="append", choices=CORNERS,
                    help="one locked corner (repeat; default: all four)")
    ap.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    ap.add_argument("--out", default="build/model-sweep")
    args = ap.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    rows, failures = [], []
    for corner in args.corner or CORNERS:
        run = fit_at(corner, out)
        jobs = [("model", c) for c in range(128)] + [("transistor", c) for c in TRANSISTOR_CODES]

        def point(job):
            try:
                return job, ac_point(run, *job), None
            except (SystemExit, Exception) as err:  # a failed point is recorded, not dropped
                return job, None, str(err)

        with ThreadPoolExecutor(args.jobs) as pool:
            for (kind, code), fig, err in pool.map(point, jobs):
                if err:
                    failures.append(f"{corner} {kind} code {code}: {err}")
                    print(f"model_sweep: FAILED {corner} {kind} code {code}: {err}", flush=True)
                    continue
                rows.append({"corner": corner, "cells": kind, "code": code,
                             "fc_hz": fig["fc_hz"], "atten_2fc_db": fig["atten_2fc_db"],
                             "peak_db": fig["peak_db"]})
        if corner == "tt":
            for level in IM3_LEVELS_MV:
                try:
                    fig = im3_point(run, level)
                    rows.append({"corner": corner, "cells": "model", "code": 127,
                                 "im3_level_mv": level, "im3_dbc": fig["im3_dbc"]})
                    print(f"model_sweep: im3 at {level} mV a side: {fig['im3_dbc']:.2f} dBc", flush=True)
                except (SystemExit, Exception) as err:
                    failures.append(f"tt im3 {level} mV: {err}")
                    print(f"model_sweep: FAILED im3 at {level} mV: {err}", flush=True)
    fields = ["corner", "cells", "code", "fc_hz", "atten_2fc_db", "peak_db", "im3_level_mv", "im3_dbc"]
    with open(out / "sweep.csv", "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    print(f"model_sweep: {len(rows)} points in {out / 'sweep.csv'}, {len(failures)} failed")
    for line in failures:
        print(f"model_sweep: failed: {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
