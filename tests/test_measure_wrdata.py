"""The wrdata reader on real ngspice layouts, and bad files through every CLI."""

import numpy as np
import pytest

from conftest import assert_fails, run_measure
from measure import MeasureError, wrdata


def test_layouts_agree(cases):
    """Scale before each vector, single scale, with and without names."""
    ref = wrdata.read(cases / "rc_ac_two.txt", vectors=2, complex=True)
    for name in ("rc_ac_two_names.txt", "rc_ac_two_single_names.txt"):
        d = wrdata.read(cases / name, vectors=2, complex=True)
        assert np.array_equal(d.scale, ref.scale)
        assert all(np.array_equal(a, b) for a, b in zip(d.values, ref.values))
        assert d.names == ["v(in)", "v(out)"]
    assert ref.names is None
    assert ref.values[0][0] == 1 and ref.values[1][0] == pytest.approx(0.990099 - 0.0990099j)


def test_real_layouts_agree(cases):
    a = wrdata.read(cases / "rc_tran_two.txt", vectors=2)
    b = wrdata.read(cases / "rc_tran_two_single_names.txt", vectors=2)
    assert np.array_equal(a.scale, b.scale)
    assert np.array_equal(a.values[1], b.values[1])
    assert np.array_equal(wrdata.read(cases / "rc_tran_one.txt").values[0], a.values[1])


def test_pair_difference(tmp_path):
    path = tmp_path / "p.txt"
    t = np.arange(5.0)
    wrdata.write(path, t, [t + 1, 3 * t, t, t * 0 + 2], single_scale=True)
    scale, (x, y) = wrdata.read_signals(path, signals=2, pair=True)
    assert np.array_equal(x, 1 - 2 * t) and np.array_equal(y, t - 2)


def test_signoff_dir(cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases))
    monkeypatch.chdir(cases.parent)
    assert len(wrdata.read("rc_ac_one.txt", complex=True).scale) == 51
    with pytest.raises(MeasureError, match="nor in SIGNOFF_DIR"):
        wrdata.read("none.txt")


def line(ncol, t=1e5, x="9.90099003e-01"):
    """One wrdata line of NCOL columns: scale T, then X in every value column."""
    return f"{t: .8e} " + f" {x} " * (ncol - 1) + "\n"


# Each module's file: (columns of one line, arguments).
MODULES = {
    "ac": (3, []),
    "im3": (2, ["--f1", 4e6, "--f2", 5e6, "--tstart", 0]),
    "mask": (3, ["--tstart", 0, "--tones", 1e6, 2e6, 5e6]),
}

BAD = {
    "empty": (lambda n: "", "empty file"),
    "blank lines": (lambda n: "\n\n", "empty file"),
    "cut mid-line": (lambda n: line(n) + line(n, 2e5)[:25], "no line end"),
    "short last line": (lambda n: line(n) + line(n - 1, 2e5), "fields, the first data line"),
    "garbled number": (lambda n: line(n) + line(n, 2e5, "9.7549661x-01"), "is not a finite number"),
    "nan": (lambda n: line(n) + line(n, 2e5, "nan"), "is not a finite number"),
    "appended runs": (lambda n: line(n) + line(n, 2e5) + line(n), "scale does not increase"),
    "header only": (lambda n: " frequency v(out) v(out)\n", "header but no data"),
    "one line": (lambda n: line(n), "only 1 data line"),
    "binary": (lambda n: "\x89PNG\r\n\x1a\n\x00\x00", "cannot read as text"),
}


@pytest.mark.parametrize("case", BAD)
@pytest.mark.parametrize("module", MODULES)
def test_bad_files(tmp_path, module, case):
    ncol, args = MODULES[module]
    make, words = BAD[case]
    path = tmp_path / "bad.txt"
    path.write_bytes(make(ncol).encode("latin-1"))
    assert_fails(run_measure(module, path, *args), words)


@pytest.mark.parametrize("module, args", [
    ("ac", []),
    ("im3", ["--f1", 4e6, "--f2", 5e6, "--tstart", 0]),
    ("mask", ["--tstart", 0]),
])
def test_missing_file(tmp_path, module, args):
    assert_fails(run_measure(module, tmp_path / "none.txt", *args), "no such file")


def test_scale_per_vector_not_read_as_more_vectors(tmp_path):
    """Two real vectors, a scale before each (4 columns), asked as three
    single-scale vectors (also 4 columns): refused, not read with the time
    column as a vector."""
    import numpy as np
    from measure import MeasureError, wrdata
    t = np.linspace(0, 1e-6, 11)
    path = tmp_path / "two.txt"
    wrdata.write(path, t, [np.sin(1e6 * t), np.cos(1e6 * t)])
    with pytest.raises(MeasureError, match="repeats the scale"):
        wrdata.read(path, vectors=3)
    got = wrdata.read(path, vectors=2)
    assert np.allclose(got.values[1], np.cos(1e6 * t))
