"""measure.mask on three-tone transients of known gains."""

import numpy as np
import pytest

from conftest import assert_fails, run_measure
from measure import MeasureError, mask, wrdata


def rc_db(f, fc=3e6):
    return -10 * np.log10(1 + (f / fc) ** 2)


def test_rc_from_ngspice(cases):
    """cases.sp: 1, 2, 5 MHz through an RC of fc = 3 MHz (window 0.6 .. 1.58 us)."""
    run = run_measure("mask", cases / "rc_mask.txt", "--tstart", 0.6e-6,
                      "--tones", 1e6, 2e6, 5e6)
    assert run.code == 0, run.err
    fig = run.figures()
    assert list(fig) == ["g1_db", "g10_db", "g150_db", "mask_db"]
    g = [rc_db(f) for f in (1e6, 2e6, 5e6)]       # -0.458, -1.597, -5.772 dB
    assert [fig["g1_db"], fig["g10_db"], fig["g150_db"]] == pytest.approx(g, abs=0.01)
    assert fig["mask_db"] == pytest.approx(g[0] - g[2] - 20, abs=0.02)   # -14.69 dB


def three_tone(gains_db, tones=mask.TONES, dt=1e-9, n=1000, skip=50):
    """Input of 0.1 V tones at TONES, output at GAINS_DB with phase shifts (window 1 us)."""
    t = np.arange(skip + n) * dt
    vin = sum(0.1 * np.sin(2 * np.pi * f * t) for f in tones)
    vout = sum(0.1 * 10 ** (g / 20) * np.sin(2 * np.pi * f * t - 0.4 * k - 0.2)
               for k, (f, g) in enumerate(zip(tones, gains_db)))
    return t, vin, vout, skip * dt


# Each term of min(1 - |g10 - g1|, g1 - g150 - 20) limits in turn, and the
# passband difference counts in both signs.
@pytest.mark.parametrize("gains, margin", [
    ((0.0, -0.5, -30.0), 0.5),      # flatness limits
    ((0.0, +0.8, -30.0), 0.2),      # peaking limits just as a droop would
    ((-1.0, -1.2, -16.0), -5.0),    # stopband limits
    ((0.0, -1.5, -40.0), -0.5),     # passband too steep
])
def test_margin_terms(gains, margin):
    t, vin, vout, tstart = three_tone(gains)
    fig = mask.measure(t, vin, vout, tstart)
    assert [fig["g1_db"], fig["g10_db"], fig["g150_db"]] == pytest.approx(gains, abs=1e-9)
    assert fig["mask_db"] == pytest.approx(margin, abs=1e-9)


def test_pair_takes_differences(tmp_path):
    """inp - inn and outp - outn; common modes in each pair must cancel."""
    t, vin, vout, tstart = three_tone((0.0, -0.6, -27.0))
    cm = 0.9 + 0.1 * np.sin(2 * np.pi * 150e6 * t)
    path = tmp_path / "pair.txt"
    wrdata.write(path, t, [cm + vin / 2, cm - vin / 2, 0.5 + vout / 2, 0.5 - vout / 2],
                 single_scale=True, digits=15)
    run = run_measure("mask", path, "--tstart", tstart, "--pair")
    assert run.code == 0, run.err
    fig = run.figures()
    assert fig["g150_db"] == pytest.approx(-27.0, abs=1e-6)
    assert fig["mask_db"] == pytest.approx(0.4, abs=1e-6)


def test_one_vector_per_signal_without_pair(tmp_path):
    t, vin, vout, tstart = three_tone((0.0, -0.6, -27.0))
    path = tmp_path / "four.txt"
    wrdata.write(path, t, [vin, -vin, vout, -vout], digits=15)
    assert_fails(run_measure("mask", path, "--tstart", tstart), "8 columns")


def test_window_not_coherent(cases):
    assert_fails(run_measure("mask", cases / "rc_mask.txt", "--tstart", 0.6e-6,
                             "--tones", 1e6, 2.5e6, 5e6), "not coherent")


def test_default_tones_need_fast_sampling(cases):
    """150 MHz on a 20 ns step is past Nyquist."""
    assert_fails(run_measure("mask", cases / "rc_mask.txt", "--tstart", 0.6e-6),
                 "outside")


def test_tones_out_of_order():
    t, vin, vout, tstart = three_tone((0, 0, -30))
    with pytest.raises(MeasureError, match="increasing"):
        mask.measure(t, vin, vout, tstart, tones=(10e6, 1e6, 150e6))


def test_no_input_tone():
    t, vin, vout, tstart = three_tone((0, 0, -30))
    with pytest.raises(MeasureError, match="no input tone"):
        mask.measure(t, 0 * vin, vout, tstart)
