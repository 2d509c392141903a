"""Run a plain ngspice deck on the kit's models, for the sizing scripts.

A sizing run is not a bench: it characterises one block or one device at
a corner so that a script can derive sizes from it. The deck gets the
combined SKY130 models of the corner from $PDK_ROOT, the kit's scale option
and the same ngspice settings that signoff uses (ngbehavior=hsa, one
thread).
"""

import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="typ", cap="typ"),
    "slow_cold": dict(process="ss", vdd=1.62, temp=-20, res="high", cap="high"),
    "slow_hot": dict(process="ss", vdd=1.62, temp=85, res="high", cap="high"),
    "fast_hot": dict(process="ff", vdd=1.98, temp=85, res="low", cap="low"),
}


def _section(path, name):
    """The model cards of one section of the kit's combined library."""
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise SystemExit(f"sizing: no section {name} in {path}")
    for line in body[1].split("\n"):
        words = [w.strip("\"'") for w in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(process="tt", temp=27, vdd=1.8, res="typ", cap="typ", seed=None):
    """Model cards of a corner (passives swapped in), temperature and vdd.

    A SEED draws one mismatch sample from the kit's mismatch section.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("sizing: PDK_ROOT is not set")
    lib = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise SystemExit(f"sizing: no model library at {lib}")
    text = "\n".join(_section(lib, process + ("_mm" if seed else "")))
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return (f"{text}\n.option scale=1e-6 seed={seed or 1}\n.temp {temp}\n"
            f".param vdd={vdd}\n")


def cells(*names, folder=None):
    """.include lines for the named blocks, from cells/ or from FOLDER."""
    where = Path(folder) if folder else ROOT / "cells"
    return "".join(f".include {where / n}.spice\n" for n in names)


def run(title, body, files=(), keep=None, **corner):
    """Run TITLE + header + BODY in a fresh folder; return (stdout, folder).

    FILES are names that the deck writes (wrdata); each must exist after
    the run, or the run fails. Raises SystemExit on an ngspice error.
    """
    work = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="sizing-"))
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = work / "deck.sp"
    deck.write_text(f"{title}\n" + header(**corner) + body + "\n.end\n")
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

