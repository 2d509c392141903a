"""benches/crossings.py: decks, figures, failures and the table, on small decks."""

import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "crossings"
SCRIPT = ROOT / "benches" / "crossings.py"

spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

SLOW_HOT = dict(process="ss", vdd=1.62, temp=85, passives="high")


@pytest.fixture
def header(monkeypatch):
    """Stand in for the kit's header: the corner's temperature and vdd only."""
    calls = []

    def stub(**corner):
        calls.append(corner)
        return f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n"

    monkeypatch.setattr(crossings.spice, "header", stub)
    return calls


def test_sixteen_crossings():
    assert len(crossings.CASES) == 16
    names = {crossings.case_name(case) for case in crossings.CASES}
    assert len(names) == 16
    assert "ss_1.62v_85c_high" in names and "ff_1.98v_-20c_low" in names


def test_parse_case():
    assert crossings.parse_case("ss,1.62,85,high") == SLOW_HOT
    with pytest.raises(Exception, match="not one of the 16"):
        crossings.parse_case("tt,1.8,27,typ")
    with pytest.raises(Exception, match="process,vdd,temp,passives"):
        crossings.parse_case("ss,1.62,85")


def test_configuration_lists_cells_and_decks():
    files, benches = crossings.configuration(CASES / "filter.toml")
    assert files == [ROOT / "cells/lwt_gm.spice", ROOT / "cells/lwt_vicore.spice",
                     ROOT / "cells/lwt_bias.spice"]
    assert set(benches) == {"divider", "silent"}
    assert benches["divider"] == (CASES / "divider.sp", "cat $SIGNOFF_DIR/half.txt")
    assert benches["silent"] == (CASES / "silent.sp", None)


# The deck's copy of a listed cell goes, every listed file comes in ahead
# of the deck, other includes point into the project, and the code follows
# the deck as signoff appends it.
def test_deck_text(header):
    files, _ = crossings.configuration(CASES / "filter.toml")
    text = crossings.deck_text(CASES / "divider.sp", files, SLOW_HOT, 63)
    lines = text.splitlines()
    assert lines[0] == "* divider: a resistor divider from vdd, at .param code"
    assert lines[1:3] == [".temp 85", ".param vdd=1.62"]
    assert lines[3:6] == [f".include {ROOT}/cells/lwt_gm.spice",
                          f".include {ROOT}/cells/lwt_vicore.spice",
                          f".include {ROOT}/cells/lwt_bias.spice"]
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[3:] == [f".include {ROOT}/cells/lwt_lpf3.spice"]
    assert lines[-2:] == [".param code=63", ".end"]
    assert lines.index(".param code=0") < lines.index(".endc") < lines.index(".param code=63")
    assert header == [dict(process="ss", temp=85, vdd=1.62, res="high", cap="high")]


def test_figures():
    text = ("pm_deg = 4.73e+01\nugf_hz              =  1.25e+08\n"
            "vn = nan\nnote: x = 3 y\n 0\t1.6e+06\t8.7e+01\npm_deg = 48\n")
    assert crossings.figures(text) == {"pm_deg": 48.0, "ugf_hz": 1.25e8}


def run_bench(tmp_path, deck, post, code, names):
    return crossings.run_one(tmp_path / "run", CASES / deck, post, [], SLOW_HOT, code, names)


# half_v = 1.62 V x 1k/(1k (code + 1) + 1k): 0.405 V at code 2.
def test_run_with_post(tmp_path, header):
    found, failed = run_bench(tmp_path, "divider.sp", "cat $SIGNOFF_DIR/half.txt", 2,
                              ("half_v",))
    assert failed == []
    assert found["half_v"] == pytest.approx(0.405, rel=1e-6)
    assert (tmp_path / "run" / "run.sp").is_file()
    assert "half_v" in (tmp_path / "run" / "post.log").read_text()


def test_ngspice_error_fails(tmp_path, header):
    found, failed = run_bench(tmp_path, "broken.sp", None, 0, ("half_v",))
    assert found == {}
    assert len(failed) == 1 and failed[0].startswith("ngspice exit")


def test_missing_figure_fails(tmp_path, header):
    found, failed = run_bench(tmp_path, "silent.sp", None, 0, ("half_v",))
    assert failed == ["no figure half_v"]


def test_failed_post_fails(tmp_path, header):
    found, failed = run_bench(tmp_path, "divider.sp", "echo half_v = 1; exit 3", 0,
                              ("half_v",))
    assert found == {}
    assert failed[0].startswith("post exit 3")


def test_table_marks_failed_cells():
    cases = [SLOW_HOT]
    name = crossings.case_name(SLOW_HOT)
    results = {(name, bench, code): ({}, ["ngspice exit 1"])
               for bench, code, _ in crossings.RUNS}
    results[name, "ac", 127] = ({"fc_hz": 2.1234567e7, "atten_2fc_db": 16.04}, ["no figure peak_db"])
    text = crossings.table(results, cases)
    head, rule, row = text.splitlines()
    assert head.startswith("| process | vdd (V) | temp (C) | passives | ac.fc_hz (0) |")
    assert head.count("|") == rule.count("|") == row.count("|") == 4 + 19 + 1
    cells = [cell.strip() for cell in row.split("|")[1:-1]]
    assert cells[:4] == ["ss", "1.62", "85", "high"]
    assert cells[4:10] == ["failed", "failed", "failed", "2.123e+07", "16.04", "failed"]
    assert cells[10:].count("failed") == 13


def test_unknown_case_refused():
    proc = subprocess.run([sys.executable, str(SCRIPT), "--case", "tt,1.8,27,typ"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 2
    assert "not one of the 16 crossings" in proc.stderr


def test_runner_crash_counts_as_failed(tmp_path, header):
    found, failed = crossings.guarded(tmp_path / "run", CASES / "none.sp", None, [],
                                      SLOW_HOT, 0, ("half_v",))
    assert found == {}
    assert failed[0].startswith("runner: FileNotFoundError")


# An extracted lwt_gm takes the place of its schematic file alone; the deck's
# own copy of the schematic still goes.
def test_deck_text_extracted(header, tmp_path):
    netlist = tmp_path / "lwt_gm_pex.spice"
    netlist.write_text(".subckt lwt_gm a b\n.ends lwt_gm\n")
    files, _ = crossings.configuration(CASES / "filter.toml")
    text = crossings.deck_text(CASES / "divider.sp", files, SLOW_HOT, 63, netlist)
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes == [f".include {netlist}", f".include {ROOT}/cells/lwt_vicore.spice",
                        f".include {ROOT}/cells/lwt_bias.spice",
                        f".include {ROOT}/cells/lwt_lpf3.spice"]


def test_included_keeps_schematic_without_netlist():
    files, _ = crossings.configuration(CASES / "filter.toml")
    assert crossings.included(files) == files
    assert crossings.included(files, "x/lwt_gm.spice")[0] == crossings.Path("x/lwt_gm.spice")


def test_missing_netlist_refused(tmp_path):
    proc = subprocess.run([sys.executable, str(SCRIPT), "--extracted", str(tmp_path / "none.spice"),
                           "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert proc.returncode != 0
    assert "no extracted netlist" in proc.stderr
