"""The datasheet's curves, from signoff runs of the filter's schematic at tt.

Run: python3 doc/plots/make_plots.py   (make plots)

Writes doc/plots/ac_tt.png: the differential response of lwt_lpf3 at
codes 0, 16, 64 and 127, from `signoff sim signoff/filter.toml ac --corner
tt --at code=...` (benches/ac.sp, schematic, typical corner). The figure's
caption names that run. matplotlib is needed here only (not by the tests).
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from measure.wrdata import read_signals  # noqa: E402

CODES = (0, 16, 64, 127)


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    at = ",".join(str(c) for c in CODES)
    # signoff sim judges the fc rows at every point of --at, so its exit
    # status says nothing here; each point's data file must exist instead
    subprocess.run(["signoff", "sim", "signoff/filter.toml", "ac", "--corner", "tt",
                    "--at", f"code={at}"], cwd=ROOT)
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for code in CODES:
        runs = ROOT / "build/signoff/filter.sim.ac/spec/ac"
        found = [p for p in (runs / f"tt_code_{code}.0/ac.txt", runs / f"tt_code_{code}/ac.txt")
                 if p.is_file()]
        if not found:
            raise SystemExit(f"make_plots: no ac data for code {code} under {runs}")
        path = found[0]
        f, (h,) = read_signals(path, signals=1, pair=True, complex=True)
        ax.semilogx(f, 20 * np.log10(np.abs(h)), label=f"code {code}")
    ax.set_ylim(-60, 5)
    ax.set_xlim(1e4, 1e9)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB), outp-outn over the source")
    ax.set_title("lwt_lpf3, schematic, tt (signoff sim ... ac --corner tt)", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    out = ROOT / "doc/plots/ac_tt.png"
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
