"""benches/post/noise_top.py: sources, parts and sums on a small noise log."""

import importlib.util

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "noise_top"
SCRIPT = ROOT / "benches" / "post" / "noise_top.py"

spec = importlib.util.spec_from_file_location("noise_top", SCRIPT)
noise_top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_top)


def test_devices_without_their_parts():
    freq, inoise, onoise, devices = noise_top.contributors(
        (CASES / "two_cells.txt").read_text())
    assert (freq, inoise, onoise) == (2e6, 4e-8, 2e-8)
    names = [name for name, _ in devices]
    assert names == ["onoise.m.xf.xg23.x1.xm1.msky130_fd_pr__nfet_01v8",
                     "onoise.m.xf.xg12.x1.xm1.msky130_fd_pr__nfet_01v8",
                     "onoise_r.xf.xbias.r1"]
    assert devices[0][1] == pytest.approx(1.6e-8)


# Largest first, whichever order the log gives.
def test_order_does_not_follow_the_log():
    text = (CASES / "two_cells.txt").read_text().splitlines()
    swapped = text[:3] + text[6:8] + text[3:6] + text[8:]
    _, _, _, devices = noise_top.contributors("\n".join(swapped))
    assert [round(v * 1e9, 3) for _, v in devices] == [16.0, 12.0, 0.0]


def test_report_refers_to_the_input(capsys):
    assert noise_top.main([str(CASES / "two_cells.txt")]) == 0
    out = capsys.readouterr().out
    # input-referred: output density times inoise/onoise = 2
    assert "input-referred total 40 nV/rtHz (sum of sources 40)" in out
    assert "32.0000 nV/rtHz  64.00 %  m.xf.xg23.x1.xm1" in out
    assert "24.0000 nV/rtHz  36.00 %  xf.xg12" in out
    assert "=" not in out.replace("input-referred", "")


def test_labels_and_groups():
    path = noise_top.label("onoise.m.xf.xg12.xcmfb.xsc1.msky130_fd_pr__pfet_01v8_lvt")
    assert path == "m.xf.xg12.xcmfb.xsc1"
    assert noise_top.role(path) == "xcmfb.xsc1"
    assert noise_top.instance(path) == "xf.xg12"


@pytest.mark.parametrize("text, message", [
    ("frequency = 2e6\nonoise_spectrum = 1e-8\n", "no inoise_spectrum"),
    ("frequency = 2e6\ninoise_spectrum = 1e-8\nonoise_spectrum = 0\n", "no output noise"),
    ("frequency = 2e6\ninoise_spectrum = 1e-8\nonoise_spectrum = 1e-8\n", "no per-source"),
    ("frequency = 2e6\ninoise_spectrum 1e-8\n", "not 'name = value'"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(ValueError, match=message):
        noise_top.contributors(text)


def test_missing_file_fails(tmp_path, capsys):
    assert noise_top.main([str(tmp_path / "none.txt")]) == 1
    assert "noise_top: error" in capsys.readouterr().err
