"""Run a plain ngspice deck on the kit's models, for the sizing scripts.

A sizing run is not a bench: it characterises one block or one device at
the typical corner so that a script can derive sizes from it. The deck
gets the combined SKY130 models from $PDK_ROOT, the kit's scale option and
the same ngspice settings that signoff uses (ngbehavior=hsa, one thread).
"""

import os
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def header(corner="tt", temp=27, vdd=1.8):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("sizing: PDK_ROOT is not set")
    lib = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise SystemExit(f"sizing: no model library at {lib}")
    return (f".lib {lib} {corner}\n.option scale=1e-6\n.temp {temp}\n"
            f".param vdd={vdd}\n")


def cells(*names):
    return "".join(f".include {ROOT / 'cells' / n}.spice\n" for n in names)


def run(title, body, files=(), corner="tt", temp=27, vdd=1.8, keep=None):
    """Run TITLE + header + BODY in a fresh folder; return (stdout, folder).

    FILES are names that the deck writes (wrdata); each must exist after
    the run, or the run fails. Raises SystemExit on an ngspice error.
    """
    work = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="sizing-"))
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = work / "deck.sp"
    deck.write_text(f"{title}\n" + header(corner, temp, vdd) + body + "\n.end\n")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                          capture_output=True, text=True, timeout=600)
    out = proc.stdout + proc.stderr
    if proc.returncode != 0 or "rror" in out:
        bad = [l for l in out.splitlines() if "rror" in l][:5]
        raise SystemExit(f"sizing: ngspice failed in {work}: {bad}")
    for f in files:
        if not (work / f).is_file():
            raise SystemExit(f"sizing: ngspice wrote no {f} in {work}")
    return out, work


def held_cell(itune, vcm=0.25):
    """One lwt_gm at dc test: inputs and outputs held at vcm by 0 V sources
    (Vip, Vin, Vop, Von), itune fed ITUNE and ibias 5 uA by test sources."""
    return f"""Vdd vdd 0 {{vdd}}
Vcm vcm 0 {vcm}
Vip inp vcm 0
Vin inn vcm 0
It vdd itune {itune}
Ib vdd ibias 5u
X1 inp inn outp outn outp outn vcm itune ibias vdd 0 lwt_gm
Vop outp vcm 0
Von outn vcm 0
"""


def figures(out, names, who):
    """The lines 'name = number' of ngspice output OUT for each of NAMES.

    Raises SystemExit naming WHO if any is missing.
    """
    val = {}
    for line in out.splitlines():
        key, _, rest = line.partition("=")
        key = key.strip()
        if key in names and rest.strip():
            val[key] = float(rest.split()[0].rstrip(","))
    missing = [n for n in names if n not in val]
    if missing:
        raise SystemExit(f"{who}: no figure {missing} in ngspice output")
    return val

