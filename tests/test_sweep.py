"""benches/code_sweep.py on run folders of known content."""

import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "sweep"
SCRIPT = ROOT / "benches" / "code_sweep.py"

spec = importlib.util.spec_from_file_location("code_sweep", SCRIPT)
code_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(code_sweep)


def run(case, *args):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# The tt sweep of the first cut, copied from its run folders.
def test_rising_sweep_passes():
    proc = run("rising")
    assert proc.returncode == 0, proc.stderr
    rows = [line for line in proc.stdout.splitlines() if line.startswith("| ")]
    assert [row.split("|")[1].strip() for row in rows[1:]] == [
        "0", "1", "3", "7", "15", "31", "63", "64", "127"]
    assert rows[8] == "| 64 | 9.1537e+06 | 15.99 | 0.000 | -2.109 |"
    assert "fc rises at every step" in proc.stderr


def test_rising_sweep_figures():
    sweep = code_sweep.read_sweep(CASES / "rising")
    assert sweep[0]["fc_hz"] == pytest.approx(220018.2899)
    assert sweep[127]["fc_hz"] == pytest.approx(27593509.65)
    assert sweep[63]["atten_2fc_db"] == pytest.approx(16.064607)
    assert sweep[0]["peak_db"] == pytest.approx(0.044331, rel=1e-4)
    code_sweep.check_rising(sweep)


# Equal is not rising: code 64 reads code 63's cutoff.
def test_flat_step_fails():
    proc = run("flat", "--codes", "0,63,64")
    assert proc.returncode == 1
    assert "code 63 -> 64: fc 8.99691e+06 Hz is not above 8.99691e+06 Hz" in proc.stderr
    assert "| 64 | 8.9969e+06 |" in proc.stdout


def test_falling_step_fails():
    proc = run("falling", "--codes", "0,63,64")
    assert proc.returncode == 1
    assert "code 63 -> 64: fc 8.87123e+06 Hz is not above 8.99691e+06 Hz" in proc.stderr


def test_missing_code_fails():
    proc = run("missing", "--codes", "0,63,64")
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "code 63: no run folder" in proc.stderr


# A sweep with fewer codes than asked is refused, even if it rises.
def test_default_codes_required():
    proc = run("flat")
    assert proc.returncode == 1
    assert "code 1: no run folder" in proc.stderr


def test_garbled_line_fails():
    proc = run("garbled", "--codes", "0,63,64")
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "tt_code_63.0/post.log, line 3: not a figure: 'atten_2fc_db = 16.06e'" in proc.stderr


def test_empty_log_fails():
    proc = run("empty", "--codes", "0,63,64")
    assert proc.returncode == 1
    assert "code 63: no fc_hz, atten_2fc_db, peak_db, dc_gain_db in" in proc.stderr


def test_check_rising_arithmetic():
    rising = {0: {"fc_hz": 1.0}, 1: {"fc_hz": 1.0000001}, 3: {"fc_hz": 2.0}}
    code_sweep.check_rising(rising)
    with pytest.raises(code_sweep.SweepError, match="code 1 -> 3"):
        code_sweep.check_rising({0: {"fc_hz": 1.0}, 1: {"fc_hz": 2.0}, 3: {"fc_hz": 1.5}})
    with pytest.raises(code_sweep.SweepError, match="code 0 -> 1"):
        code_sweep.check_rising({1: {"fc_hz": 1.0}, 0: {"fc_hz": 2.0}})


def test_codes_must_increase():
    proc = run("rising", "--codes", "0,64,63")
    assert proc.returncode == 2
    assert "codes must increase" in proc.stderr
