"""Print each bench's run time from the signoff run folders (R7).

Usage: python3 .ci/bench_times.py build/signoff/filter/report.json

signoff writes each run of a bench (one corner, code or sample) into its own
folder under build/signoff/NAME/spec/BENCH/; the time of a run is taken from
the folder's files: from the earliest written (the deck and its command
line, at the start) to the latest (the log and the post script's output, at
the end). A deck's run folder holds its run.log, a command bench's its
command.log. The report must exist and say that the spec check ran; a
missing report or run folder is an error.
"""

import json
import sys
from pathlib import Path


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py REPORT.json", file=sys.stderr)
        return 2
    report = Path(argv[1])
    try:
        data = json.loads(report.read_text())
    except (OSError, ValueError) as err:
        print(f"bench_times: cannot read {report}: {err}", file=sys.stderr)
        return 1
    spec = data.get("checks", {}).get("spec")
    if spec is None:
        print(f"bench_times: {report} has no spec check", file=sys.stderr)
        return 1
    root = report.parent / "spec"
    benches = sorted(p for p in root.iterdir() if p.is_dir()) if root.is_dir() else []
    if not benches:
        print(f"bench_times: no bench run folders under {root}", file=sys.stderr)
        return 1
    print(f"{'bench':12s} {'runs':>5s} {'total s':>9s} {'longest s':>10s}")
    grand = 0.0
    for bench in benches:
        times = []
        for run in sorted(p for p in bench.rglob("*")
                          if p.is_dir() and ((p / "run.log").exists() or (p / "command.log").exists())):
            stamps = [f.stat().st_mtime for f in run.iterdir() if f.is_file()]
            times.append(max(stamps) - min(stamps))
        if not times:
            print(f"bench_times: {bench.name}: no run folder with a run.log or command.log", file=sys.stderr)
            return 1
        grand += sum(times)
        print(f"{bench.name:12s} {len(times):5d} {sum(times):9.1f} {max(times):10.1f}")
    print(f"{'all':12s} {'':5s} {grand:9.1f}   (spec check: {spec.get('seconds', 0):.0f} s wall)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
