"""The datasheet's curves, from signoff runs of the filter's schematic at tt.

Run: python3 doc/plots/make_plots.py   (make plots)

Writes doc/plots/ac_tt.png: the differential response of lwt_lpf3 at
codes 0, 16, 64 and 127, from `signoff sim signoff/filter.toml ac --corner
tt --at code=...` (benches/ac.sp, extracted lwt_gm, typical corner); and
doc/plots/ac_corners.png: the response at both end codes and the four
locked corners, read from the ac folders of the last `signoff run
signoff/filter.toml` (build/signoff/filter/spec/ac), which must exist.
Each figure's caption names its run. matplotlib is needed here only (not
by the tests).
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from measure.wrdata import read_signals  # noqa: E402

CODES = (0, 16, 64, 127)
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
RUN = ROOT / "build/signoff/filter/spec/ac"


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
    ax.set_title("lwt_lpf3, extracted lwt_gm, tt (signoff sim ... ac --corner tt)", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    out = ROOT / "doc/plots/ac_tt.png"
    fig.savefig(out)
    print(f"wrote {out}")
    corners(plt)


def corners(plt):
    """Both end codes at the four locked corners, from the last signoff run."""
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100, sharey=True)
    for ax, code in zip(axes, (0, 127)):
        for corner in CORNERS:
            path = RUN / f"{corner}_code_{code}" / "ac.txt"
            if not path.is_file():
                raise SystemExit(f"make_plots: no {path}; run signoff run signoff/filter.toml first")
            f, (h,) = read_signals(path, signals=1, pair=True, complex=True)
            ax.semilogx(f, 20 * np.log10(np.abs(h)), label=corner)
        ax.set_xlim(1e4 if code == 0 else 1e6, 1e7 if code == 0 else 3e8)
        ax.set_ylim(-40, 6)
        ax.grid(True, which="both", alpha=0.3)
        ax.set_xlabel("frequency (Hz)")
        ax.set_title(f"code {code}", fontsize=9)
    axes[0].set_ylabel("gain (dB), outp-outn over the source")
    axes[1].legend(fontsize=8)
    fig.suptitle("lwt_lpf3, extracted lwt_gm, four locked corners (signoff run signoff/filter.toml)", fontsize=9)
    fig.tight_layout()
    out = ROOT / "doc/plots/ac_corners.png"
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
