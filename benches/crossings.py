"""Shortest benches at the process, supply, temperature and passive crossings"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizing import spice  # noqa: E402

CONFIG = ROOT / "signoff" / "filter.toml"
OUT = ROOT / "build" / "crossings"
TIMEOUT = 1800

CASES = [dict(process=process, vdd=vdd, temp=temp, passives=passives)
         for process, vdd, temp, passives
         in product(("ss", "ff"), (1.62, 1.98), (-20, 85), ("high", "low"))]

# bench, code, figures
RUNS = [
    ("ac", 0, ("fc_hz", "atten_2fc_db", "peak_db")),
    ("ac", 127, ("fc_hz", "atten_2fc_db", "peak_db")),
    ("core_loop", 0, ("pm_deg", "pm_cm_deg", "phase_err_deg", "tail_vds_v", "amp_out_v")),
    ("core_loop", 127, ("pm_deg", "pm_cm_deg", "phase_err_deg", "tail_vds_v", "amp_out_v")),
    ("cm_loop", 0, ("pm_deg",)),
    ("cm_loop", 127, ("pm_deg",)),
    ("noise", 127, ("vn_2mhz_nv",)),
]

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
INCLUDE = re.compile(r"\.include\s+['\"]?([^'\"\s]+)['\"]?\s*", re.I)
ERROR = re.compile(r"error", re.I)


def case_name(case):
    return f"{case['process']}_{case['vdd']:.2f}v_{case['temp']}c_{case['passives']}"


def parse_case(text):
    """A case from 'ss,1.62,85,high'."""
    try:
        process, vdd, temp, passives = text.split(",")
        case = dict(process=process, vdd=float(vdd), temp=int(temp), passives=passives)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: give process,vdd,temp,passives")
    if case not in CASES:
        raise argparse.ArgumentTypeError(f"{text!r} is not one of the 16 crossings")
    return case


def configuration(path=CONFIG):
    """(cell files, {bench: (deck, post)}) from the sign-off configuration."""
    config = tomllib.loads(Path(path).read_text())
    files = [ROOT / name for cell in config.get("cell", []) for name in cell["schematic"]]
    benches = {bench["name"]: (ROOT / bench["deck"], bench.get("post"))
               for bench in config.get("bench", []) if "deck" in bench}
    return files, benches


def included(cell_files, extracted=None):
    """The files a run includes: the cells, with lwt_gm's own file replaced by
    EXTRACTED when given (its block files stay, for the benches that break
    nets inside the cell)."""
    if extracted is None:
        return list(cell_files)
    return [Path(extracted) if Path(f).name == "lwt_gm.spice" else f for f in cell_files]


def deck_text(deck, cell_files, case, code, extracted=None):
    """The plain ngspice deck of one run, as signoff would build it."""
    title, *lines = Path(deck).read_text().splitlines()
    cells = {Path(f).resolve() for f in cell_files}
    body = [f".include {f}" for f in included(cell_files, extracted)]
    for line in lines:
        include = INCLUDE.fullmatch(line)
        if include:
            path = (ROOT / include[1]).resolve()
            # Drop the deck's own copies of the cells, as signoff does.
            if path in cells:
                continue
            line = f".include {path}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    body.append(f".param code={code}")
    header = spice.header(process=case["process"], temp=case["temp"], vdd=case["vdd"],
                          res=case["passives"], cap=case["passives"])
    return f"{title}\n{header}" + "\n".join(body) + "\n.end\n"


def figures(text):
    """Every 'name = number' line of TEXT; a later line overrides."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if math.isfinite(value):
            found[match[1]] = value
    return found


def run_one(folder, deck, post, cell_files, case, code, names, extracted=None):
    """Run one deck in FOLDER; return ({figure: value}, [reasons it failed])."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck_text(deck, cell_files, case, code, extracted))

    # Simulate
    try:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        (folder / "run.log").write_text(f"time-out after {TIMEOUT} s\n")
        return {}, [f"ngspice timed out after {TIMEOUT} s"]
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if proc.returncode != 0 or errors:
        return {}, [f"ngspice exit {proc.returncode}: {'; '.join(errors[:3])}"]
    found = figures(proc.stdout)

    # Measure, as the bench's post line does
    if post:
        env = {**os.environ, "SIGNOFF_DIR": str(folder)}
        proc = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=TIMEOUT)
        (folder / "post.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            return {}, [f"post exit {proc.returncode}: {proc.stderr.strip()[:200]}"]
        found.update(figures(proc.stdout))

    missing = [name for name in names if name not in found]
    return found, [f"no figure {', '.join(missing)}"] if missing else []


def guarded(*args):
    """run_one, with any crash of the runner itself counted as a failed run."""
    try:
        return run_one(*args)
    except Exception as err:
        return {}, [f"runner: {type(err).__name__}: {err}"]


def column(bench, code, name):
    return f"{bench}.{name} ({code})"


def table(results, cases, runs=RUNS):
    """Markdown table: cases as rows, figures as columns; 'failed' where a run failed."""
    heads = ["process", "vdd (V)", "temp (C)", "passives"]
    heads += [column(bench, code, name) for bench, code, names in runs for name in names]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for case in cases:
        cells = [case["process"], f"{case['vdd']:.2f}", str(case["temp"]), case["passives"]]
        for bench, code, names in runs:
            found, _ = results[case_name(case), bench, code]
            for name in names:
                cells.append(f"{found[name]:.4g}" if name in found else "failed")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def revision():
    proc = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True)
    return proc.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings", description=__doc__.splitlines()[0])
    parser.add_argument("--case", type=parse_case, action="append",
                        help="one crossing, e.g. ss,1.62,85,high (repeat; default: all 16)")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2,
                        help="ngspice runs at a time (default 2)")
    parser.add_argument("--bench", action="append", choices=sorted({run[0] for run in RUNS}),
                        help="run only this bench (repeat; default: every bench)")
    parser.add_argument("--extracted", type=Path, metavar="NETLIST",
                        help="simulate this extracted lwt_gm (signoff run signoff/gm_cell.toml "
                             "--only pex writes build/signoff/gm_cell/netlists/lwt_gm.spice) "
                             "in place of its schematic")
    parser.add_argument("--out", type=Path, default=OUT, help="run folders and table.md")
    args = parser.parse_args(argv)
    cases = args.case or CASES
    runs = [run for run in RUNS if not args.bench or run[0] in args.bench]
    if args.extracted:
        args.extracted = args.extracted.resolve()
        if not args.extracted.is_file():
            raise SystemExit(f"crossings: no extracted netlist {args.extracted}")

    cell_files, benches = configuration()
    for bench, _, _ in runs:
        if bench not in benches:
            raise SystemExit(f"crossings: no bench {bench} with a deck in {CONFIG}")
    missing = [f for f in cell_files if not f.is_file()]
    if missing:
        raise SystemExit(f"crossings: no cell file {missing[0]}")

    # Run every case's benches, two at a time
    jobs = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for case in cases:
            for bench, code, names in runs:
                deck, post = benches[bench]
                folder = args.out / case_name(case) / f"{bench}_code{code}"
                jobs[case_name(case), bench, code] = pool.submit(
                    guarded, folder, deck, post, cell_files, case, code, names, args.extracted)
        results = {}
        for key, job in jobs.items():
            results[key] = job.result()
            state = "failed: " + "; ".join(results[key][1]) if results[key][1] else "done"
            print(f"crossings: {key[0]} {key[1]} code {key[2]}: {state}", file=sys.stderr,
                  flush=True)

    # Write the table, then fail if any run failed
    source = (f"extracted lwt_gm ({args.extracted}) with schematic lwt_bias and lwt_dac7"
              if args.extracted else "schematic")
    text = (f"Crossings of the filter's shortest benches: benches/crossings.py at {revision()}, "
            f"{source}, plain ngspice with the kit's corner models.\n\n"
            + table(results, cases, runs))
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "table.md").write_text(text)
    print(text)
    failed = [key for key, (_, reasons) in results.items() if reasons]
    if failed:
        for key in failed:
            print(f"crossings: FAILED: {key[0]} {key[1]} code {key[2]}: "
                  f"{'; '.join(results[key][1])} ({args.out / key[0]})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
