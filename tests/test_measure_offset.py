"""measure.offset on printed operating points of known offset."""

import pytest

from conftest import assert_fails, run_measure
from measure import MeasureError, offset


@pytest.mark.parametrize("name", ["op_print.txt", "op_echo.txt"])
def test_from_ngspice(cases, name):
    """cases.sp: inputs 1.0005 and 1.0 V, gain -2 each: vod = -1 mV, vos = +0.5 mV."""
    run = run_measure("offset", cases / name)
    assert run.code == 0, run.err
    assert run.figures() == {"vos_mv": pytest.approx(0.5, abs=1e-9)}


# Both signs of each: a swapped sign or a factor of 2 misses by 0.5 mV or more.
@pytest.mark.parametrize("vod, gain, vos_mv", [
    ("-1.00000e-03", "-2.00000e+00", 0.5),
    ("1.00000e-03", "-2.00000e+00", -0.5),
    ("-1.00000e-03", "2.00000e+00", -0.5),
    ("1.00000e-03", "2.00000e+00", 0.5),
    ("3.6E-03", "1.2", 3.0),
])
def test_sign_and_scale(tmp_path, vod, gain, vos_mv):
    path = tmp_path / "op.txt"
    path.write_text(f"vod = {vod}\ngain = {gain}\nop_converged = 1\n")
    run = run_measure("offset", path)
    assert run.code == 0, run.err
    assert run.figures()["vos_mv"] == pytest.approx(vos_mv, rel=1e-9)


def test_gain_as_option(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vod = 1.23457E-03\nop_converged = 1\n")     # echo's %G format
    run = run_measure("offset", path, "--gain", -1.5)
    assert run.code == 0, run.err
    assert run.figures()["vos_mv"] == pytest.approx(-1.23457 / 1.5, rel=1e-9)


def test_other_names_ignored():
    text = "v(outp) = 2.500000e-01\nvod = 2.000000000000e-03\ngain = 4\nop_converged = 1\n"
    assert offset.measure(offset.parse(text)) == {"vos_mv": pytest.approx(0.5)}


def values(**kw):
    return {"vod": -1e-3, "gain": -2.0, "op_converged": 1.0, **kw}


@pytest.mark.parametrize("vals, gain, words", [
    (values(op_converged=0.0), None, "did not converge"),
    (values(op_converged=2.0), None, "expected 1 or 0"),
    ({"vod": -1e-3, "gain": -2.0}, None, "no op_converged"),
    ({"gain": -2.0, "op_converged": 1.0}, None, "no vod"),
    ({"vod": -1e-3, "op_converged": 1.0}, None, "no gain"),
    (values(), -2.0, "gain given twice"),
    (values(gain=0.0), None, "cannot refer"),
])
def test_refused_values(vals, gain, words):
    with pytest.raises(MeasureError, match=words):
        offset.measure(vals, gain)


# What ngspice prints besides one-point real vectors, and broken files.
TABLE = """\
                                  offset
                                  Operating Point  Wed Dec 23 03:55:17  2026
--------------------------------------------------------------------------------
Index   vod             
--------------------------------------------------------------------------------
0\t-1.000000000000e-03\t
1\t-1.000000000000e-03\t
"""


@pytest.mark.parametrize("text, words", [
    ("", "empty file"),
    ("vod = -1.00000e-03\ngain = -2.00000e+00\nop_conv", "no line end"),
    ("vod = -1.00000e-03\ngain = -2.0000", "no line end"),
    ("vod = -1.00000e-03\ngain = minus two\nop_converged = 1\n", "line 2 is not"),
    (TABLE, "line 1 is not"),                                        # print of a vector
    ("vod = -1.00000e-03,  0.00000e+00\n", "line 1 is not"),         # complex value
    ("vod = \ngain = -2\nop_converged = 1\n", "line 1 is not"),      # echo of a NaN
    ("vod = nan\ngain = -2\nop_converged = 1\n", "line 1 is not"),
    ("vod = -1e-3\n\ngain = -2\nop_converged = 1\n", "line 2 is not"),
    ("vod = -1e-3\ngain = -2\nop_converged = 1\nvod = 1e-3\n", "printed twice"),
    ("vod = \xff\n", "cannot read as text"),                       # not UTF-8
])
def test_bad_files(tmp_path, text, words):
    path = tmp_path / "op.txt"
    path.write_text(text, encoding="latin-1")
    assert_fails(run_measure("offset", path), words)


def test_missing_file(tmp_path):
    assert_fails(run_measure("offset", tmp_path / "none.txt"), "no such file")
