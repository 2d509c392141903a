"""measure.overload on burst transients of known residue."""

import math

import numpy as np
import pytest

from conftest import assert_fails, run_measure
from measure import MeasureError, overload, wrdata

LEAD = 1e-6          # rest before the first burst
BURST = 2e-6         # 10 periods of 5 MHz
REST = 3.5e-6        # quiet after each burst
TONE = 5e6


def starts(count):
    return [LEAD + k * (BURST + REST) for k in range(count)]


def transient(residues, rest_level=0.0, tstop=None, dt=2e-9):
    """Input bursts and an output pair whose difference is RESIDUES after each.

    RESIDUES holds one function of the time since its burst ended, in V.
    During a burst the differential output carries the tone at 0.3 V, so a
    window read inside a burst reads about 300 mV. Time steps are DT times
    a factor between 0.5 and 1.5, as ngspice writes them.
    """
    ends = [s + BURST for s in starts(len(residues))]
    tstop = tstop or ends[-1] + REST
    rng = np.random.default_rng(11)
    t = np.concatenate([[0.0], np.cumsum(dt * rng.uniform(0.5, 1.5, int(tstop / dt) + 10))])
    t = np.append(t[t < tstop], tstop)
    vin = np.zeros_like(t)
    vod = np.full_like(t, rest_level)
    for start, end, residue in zip(starts(len(residues)), ends, residues):
        on = (t >= start) & (t <= end)
        tone = np.sin(2 * np.pi * TONE * (t[on] - start))
        vin[on] = 0.5 * tone
        vod[on] += 0.3 * tone
        after = t > end
        vod[after] += residue(t[after] - end)
    vcm = 1.35
    return t, vin, vcm + vod / 2, vcm - vod / 2


def decay(amplitude, tau=1e-6):
    return lambda x: amplitude * np.exp(-x / tau)


def ring(amplitude, freq=17.5e6):
    return lambda x: amplitude * np.sin(2 * np.pi * freq * x)


def write(path, t, vin, outp, outn):
    wrdata.write(path, t, [vin, outp, outn], digits=12)
    return path


# A residue of 100 mV decaying with 1 us reads 100 e^-2 = 13.5 mV at the
# window's start, 2 us after the burst ends; read from the burst's start, the
# window would lie inside the burst and read about 300 mV.
@pytest.mark.parametrize("sign", [1, -1])
def test_decaying_residue(tmp_path, sign):
    path = write(tmp_path / "decay.txt", *transient([decay(sign * 0.1)]))
    run = run_measure("overload", path, "--bursts", 1)
    assert run.code == 0, run.err
    figures = run.figures()
    assert figures["residue_mv"] == pytest.approx(100 * math.exp(-2), rel=1e-3)
    assert figures["residue1_mv"] == figures["residue_mv"]
    assert figures["worst_burst"] == 1
    assert figures["bursts"] == 1
    assert figures["rest_pp_mv"] == pytest.approx(0, abs=1e-9)


def test_residue_against_the_rest_level():
    """The departure counts from the output's own rest level, not from zero."""
    t, vin, p, n = transient([decay(0.1)], rest_level=-0.003)
    fig = overload.measure(t, vin, p, n)
    assert fig["residue_mv"] == pytest.approx(100 * math.exp(-2), rel=1e-3)


def test_sustained_oscillation_reads_large(tmp_path):
    """A 17.5 MHz limit cycle of 270 mV that never dies reads its amplitude."""
    path = write(tmp_path / "ring.txt", *transient([ring(0.27)]))
    run = run_measure("overload", path)
    assert run.code == 0, run.err
    assert run.figures()["residue_mv"] == pytest.approx(270, rel=0.01)


def test_factor_of_two_in_amplitude():
    small = overload.measure(*transient([decay(0.05)]))["residue_mv"]
    large = overload.measure(*transient([decay(0.1)]))["residue_mv"]
    assert small == pytest.approx(50 * math.exp(-2), rel=1e-3)
    assert large == pytest.approx(100 * math.exp(-2), rel=1e-3)


# 37 mV and 148 mV at t = 0 give 5 mV and 20 mV at the window's start; the
# second window also holds the first residue's tail, 5.5 us further on.
@pytest.mark.parametrize("first, second, worst", [(0.037, 0.148, 2), (0.148, 0.037, 1)])
def test_worst_of_two_bursts(tmp_path, first, second, worst):
    path = write(tmp_path / "two.txt", *transient([decay(first), decay(second)]))
    run = run_measure("overload", path, "--bursts", 2)
    assert run.code == 0, run.err
    fig = run.figures()
    big = 148 * math.exp(-2) + (37 * math.exp(-7.5) if worst == 2 else 0)
    small = 37 * math.exp(-2) + (148 * math.exp(-7.5) if worst == 1 else 0)
    assert fig["residue_mv"] == pytest.approx(big, rel=1e-3)
    assert fig["worst_burst"] == worst
    assert fig[f"residue{worst}_mv"] == pytest.approx(big, rel=1e-3)
    assert fig[f"residue{3 - worst}_mv"] == pytest.approx(small, rel=1e-3)


def test_window_option():
    """A window from 1 us reads e^-1 of the residue."""
    fig = overload.measure(*transient([decay(0.1)]), window=(1e-6, 2e-6))
    assert fig["residue_mv"] == pytest.approx(100 * math.exp(-1), rel=1e-3)


def test_ngspice_rc_bursts(cases):
    """Two bursts of ngspice into an RC lowpass of 1 us, 0.1 V then 0.2 V a side.

    Each side holds y(T) = a w tau (exp(-T/tau) - 1)/(1 + (w tau)^2) at a
    burst's end and decays from there; the second window also holds the
    first burst's tail.
    """
    tau, w, length = 1e-6, 2 * math.pi * 5e6, 2e-6
    held = lambda a: 2 * a * w * tau * (math.exp(-length / tau) - 1) / (1 + (w * tau) ** 2)
    first = abs(held(0.1)) * math.exp(-2)
    second = abs(held(0.2) * math.exp(-2) + held(0.1) * math.exp(-7.5))
    run = run_measure("overload", cases / "overload_rc.txt", "--bursts", 2)
    assert run.code == 0, run.err
    fig = run.figures()
    assert fig["residue1_mv"] == pytest.approx(first * 1e3, rel=2e-3)
    assert fig["residue2_mv"] == pytest.approx(second * 1e3, rel=2e-3)
    assert fig["residue_mv"] == fig["residue2_mv"]
    assert fig["worst_burst"] == 2


def test_missing_file(tmp_path):
    assert_fails(run_measure("overload", tmp_path / "none.txt"), "no such file")


def test_short_file(tmp_path):
    """Data that stop 1.5 us after the last burst: the window is outside them."""
    path = write(tmp_path / "short.txt", *transient([decay(0.1)], tstop=LEAD + BURST + 1.5e-6))
    assert_fails(run_measure("overload", path), "outside the data")


def test_truncated_file(tmp_path):
    path = write(tmp_path / "cut.txt", *transient([decay(0.1)]))
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert_fails(run_measure("overload", path))


def test_garbled_line(tmp_path):
    path = write(tmp_path / "garbled.txt", *transient([decay(0.1)]))
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[500].split()
    fields[2] = "1.2e-3x"
    lines[500] = " ".join(fields) + " \n"
    path.write_text("".join(lines))
    assert_fails(run_measure("overload", path), "line 501", "not a finite number")


def test_no_burst(tmp_path):
    t, vin, p, n = transient([decay(0.1)])
    path = write(tmp_path / "quiet.txt", t, 0 * vin, p, n)
    assert_fails(run_measure("overload", path), "no burst found")


def test_burst_count(tmp_path):
    path = write(tmp_path / "two.txt", *transient([decay(0.1), decay(0.1)]))
    assert_fails(run_measure("overload", path, "--bursts", 3), "found 2 bursts, expected 3")


def test_window_into_next_burst():
    with pytest.raises(MeasureError, match="runs into burst 2"):
        overload.measure(*transient([decay(0.1), decay(0.1)]), window=(2e-6, 4e-6))


def test_rest_window_before_the_data():
    with pytest.raises(MeasureError, match="outside the data"):
        overload.measure(*transient([decay(0.1)]), rest=1.5e-6)


def test_burst_at_the_edges():
    t, vin, p, n = transient([decay(0.1)])
    early = vin.copy()
    early[0] = 0.1
    with pytest.raises(MeasureError, match="first sample"):
        overload.measure(t, early, p, n)
    late = vin.copy()
    late[-1] = 0.1
    with pytest.raises(MeasureError, match="end of the data"):
        overload.measure(t, late, p, n)
