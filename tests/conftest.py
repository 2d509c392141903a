"""Shared helpers of the measure tests: the case folder and a CLI runner."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT))


class Run:
    """One command-line run of a measure module."""

    def __init__(self, proc):
        self.code = proc.returncode
        self.out = proc.stdout
        self.err = proc.stderr

    def figures(self):
        """The printed {name: value}; every stdout line must be 'name = number'."""
        figs = {}
        for line in self.out.splitlines():
            name, eq, value = line.partition(" = ")
            assert eq and name.isidentifier(), f"not a figure line: {line!r}"
            figs[name] = float(value)
        return figs


def run_measure(module, *args, env=None):
    """Run ``python3 -m measure.MODULE ARGS`` in the project's root."""
    base = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    proc = subprocess.run([sys.executable, "-m", f"measure.{module}",
                           *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, env={**base, **(env or {})}, timeout=60)
    return Run(proc)


def assert_fails(run, *words):
    """A refused input: exit 1, nothing on stdout, a message naming WORDS."""
    assert run.code == 1, (run.code, run.out, run.err)
    assert run.out == ""
    assert run.err.startswith("measure.")
    for w in words:
        assert w in run.err, run.err


@pytest.fixture
def cases():
    return CASES
