"""measure.ac on responses of known cutoff, attenuation and peaking."""

import numpy as np
import pytest

from conftest import assert_fails, run_measure
from measure import MeasureError, ac, wrdata

X3DB = 10 ** 0.3 - 1      # |H|^-2 - 1 at exactly 3.000 dB down


def butter3(f, f0):
    """Third-order Butterworth lowpass, |H|^2 = 1/(1 + (f/f0)^6)."""
    s = 1j * f / f0
    return 1 / ((s + 1) * (s * s + s + 1))


def sweep(start, stop, per_decade):
    n = int(round(np.log10(stop / start) * per_decade))
    return start * 10 ** (np.arange(n + 1) / per_decade)


def test_butterworth_known_answer(tmp_path):
    f0 = 20e6
    f = sweep(10e3, 1e9, 100)
    path = tmp_path / "bw3.txt"
    wrdata.write(path, f, [butter3(f, f0)])
    fig = ac.from_file(path)
    fc = f0 * X3DB ** (1 / 6)                     # 19.984 MHz: 3.000 dB, not 3.010
    assert fig["fc_hz"] == pytest.approx(fc, rel=3e-4)
    # gain at 2 fc: 10 log10(1 + 64 X3DB) = 18.11 dB (18.13 dB at 2 f0)
    assert fig["atten_2fc_db"] == pytest.approx(10 * np.log10(1 + 64 * X3DB), abs=0.01)
    assert fig["dc_gain_db"] == pytest.approx(0, abs=1e-6)
    assert 0 <= fig["peak_db"] < 1e-6


def test_butterworth_with_gain_and_pair(tmp_path):
    """outp - outn is the output; a common mode in both must cancel."""
    f0 = 650e3
    f = sweep(1e3, 100e6, 100)
    h = 2.0 * butter3(f, f0)                       # +6.02 dB in the passband
    cm = 0.7 / (1 + 1j * f / 50e3)                 # would move fc if added
    path = tmp_path / "pair.txt"
    wrdata.write(path, f, [cm + h / 2, cm - h / 2],
                 names=["frequency", "v(outp)", "v(outn)"])
    run = run_measure("ac", path, "--pair")
    assert run.code == 0, run.err
    fig = run.figures()
    assert fig["dc_gain_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert fig["fc_hz"] == pytest.approx(f0 * X3DB ** (1 / 6), rel=3e-4)
    assert fig["atten_2fc_db"] == pytest.approx(10 * np.log10(1 + 64 * X3DB), abs=0.01)


@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5, 0.75])
def test_interpolation_bound(offset):
    """Linear in log f and dB: fc within 2/n^2 at n points a decade, any grid."""
    n = 50
    f = 1e3 * 10 ** ((np.arange(6 * n + 1) + offset) / n)
    fig = ac.measure(f, butter3(f, 1e6))
    assert fig["fc_hz"] == pytest.approx(1e6 * X3DB ** (1 / 6), rel=2 / n**2)
    assert fig["atten_2fc_db"] == pytest.approx(10 * np.log10(1 + 64 * X3DB), abs=0.025)


def test_rc_from_ngspice(cases):
    """RC lowpass, fc = 1/(2 pi R C) = 1.000 MHz, dec 10 from 1 kHz (a point at 1 MHz).

    3.000 dB down is at 0.99763 MHz; 2 fc is then 6.97 dB down (6.99 dB at 2 MHz).
    """
    run = run_measure("ac", cases / "rc_ac_one.txt")
    assert run.code == 0, run.err
    fig = run.figures()
    assert list(fig) == ["dc_gain_db", "fc_hz", "atten_2fc_db", "peak_db"]
    fc = 1e6 * X3DB ** 0.5
    assert fig["fc_hz"] == pytest.approx(fc, rel=1e-3)
    assert fig["atten_2fc_db"] == pytest.approx(10 * np.log10(1 + 4 * X3DB), abs=0.02)
    assert fig["dc_gain_db"] == pytest.approx(0, abs=1e-4)
    assert fig["peak_db"] == 0


def test_peaking_second_order():
    """Q = 2: peak 20 log10(Q / sqrt(1 - 1/(4 Q^2))) = 6.30 dB; fc past the peak."""
    q, f0 = 2.0, 1e6
    f = sweep(1e3, 1e8, 2000)
    s = 1j * f / f0
    fig = ac.measure(f, 1 / (1 + s / q + s * s))
    assert fig["peak_db"] == pytest.approx(20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q))), abs=1e-3)
    # |H|^-2 = (1 - u)^2 + u/Q^2 = 10^0.3 with u = (f/f0)^2
    u = max(np.roots([1, 1 / q**2 - 2, 1 - 10 ** 0.3]).real)
    assert fig["fc_hz"] == pytest.approx(f0 * np.sqrt(u), rel=1e-4)
    g2 = -10 * np.log10((1 - 4 * u) ** 2 + 4 * u / q**2)
    assert fig["atten_2fc_db"] == pytest.approx(-g2, abs=1e-3)


def test_never_falls_3db():
    f = sweep(1e3, 10e6, 20)                       # stops at f0 / 2
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        ac.measure(f, butter3(f, 20e6))


def test_2fc_past_sweep(tmp_path):
    f = sweep(1e3, 30e6, 20)                       # stops at 1.5 f0
    path = tmp_path / "short.txt"
    wrdata.write(path, f, [butter3(f, 20e6)])
    assert_fails(run_measure("ac", path), "past the end of the sweep")


def test_zero_gain():
    f = sweep(1e3, 1e8, 10)
    with pytest.raises(MeasureError, match="exactly zero"):
        ac.measure(f, np.zeros_like(f))


def test_two_vectors_without_pair(cases):
    """rc_ac_two holds v(in) and v(out): one vector is asked for, so refused."""
    assert_fails(run_measure("ac", cases / "rc_ac_two.txt"), "6 columns")


def test_transient_is_not_ac(cases):
    assert_fails(run_measure("ac", cases / "rc_tran_one.txt"), "complex")
