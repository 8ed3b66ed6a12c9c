"""Spur measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from spur_bench import spur_dbc, tone_amplitudes, worst_spur  # noqa: E402
from pll.measure import MeasureError, read_wrdata  # noqa: E402

F_REF = 50e6
KVCO = 190e6
STOP = 1.99e-6


def ripple(amplitude, second=0.0, points=60000, seed=3):
    """vctrl on a slow ramp with a 50 MHz ripple, sampled at uneven times as ngspice writes them."""
    time = np.sort(np.random.default_rng(seed).uniform(0, 2e-6, points))
    time = np.concatenate([[0.0], time, [2e-6]])
    values = (0.9 + 2e3 * time - 4e8 * time ** 2
              + amplitude * np.cos(2 * np.pi * F_REF * time + 0.7)
              + second * np.sin(2 * np.pi * 2 * F_REF * time - 1.1))
    return time, values


def expected_dbc(amplitude, harmonic=1):
    return 20 * math.log10(KVCO * amplitude / (2 * harmonic * F_REF))


# known ripple
def test_known_ripple_reads_its_spur():
    print("fitting 100 uV at 50 MHz on a ramp")
    time, values = ripple(100e-6)
    amplitudes = tone_amplitudes(time, values, STOP, F_REF)
    assert amplitudes[0] == pytest.approx(100e-6, rel=0.03)
    dbc = spur_dbc(KVCO, amplitudes[0], 1, F_REF)
    assert abs(dbc - expected_dbc(100e-6)) < 0.5
    assert dbc == pytest.approx(-74.42, abs=0.5)


def test_second_harmonic_is_its_own_line():
    time, values = ripple(100e-6, second=40e-6)
    amplitudes = tone_amplitudes(time, values, STOP, F_REF)
    assert amplitudes[0] == pytest.approx(100e-6, rel=0.03)
    assert amplitudes[1] == pytest.approx(40e-6, rel=0.03)
    assert spur_dbc(KVCO, amplitudes[1], 2, F_REF) == pytest.approx(expected_dbc(40e-6, 2), abs=0.5)


def test_double_amplitude_moves_six_db():
    print("fitting 100 and 200 uV")
    single = spur_dbc(KVCO, tone_amplitudes(*ripple(100e-6), STOP, F_REF)[0])
    double = spur_dbc(KVCO, tone_amplitudes(*ripple(200e-6), STOP, F_REF)[0])
    assert double - single == pytest.approx(6.02, abs=0.2)


def test_double_kvco_moves_six_db():
    assert spur_dbc(2 * KVCO, 100e-6) - spur_dbc(KVCO, 100e-6) == pytest.approx(6.02, abs=0.01)


def test_no_ripple_reads_far_below():
    time, values = ripple(0.0)
    assert tone_amplitudes(time, values, STOP, F_REF)[0] < 1e-7


# worst of N
def test_worst_picks_the_higher_in_both_orders():
    assert worst_spur({12: -60.0, 16: -52.5}) == (-52.5, 16)
    assert worst_spur({16: -60.0, 12: -52.5}) == (-52.5, 12)


def test_worst_refuses_empty_and_garbled():
    with pytest.raises(MeasureError):
        worst_spur({})
    with pytest.raises(MeasureError):
        worst_spur({12: -60.0, 16: float("nan")})
    with pytest.raises(MeasureError):
        worst_spur({12: "-60"})


# bad records
def test_too_short_record_fails():
    print("a record shorter than the window")
    time, values = ripple(100e-6)
    keep = time > 1.5e-6
    with pytest.raises(MeasureError, match="spans"):
        tone_amplitudes(time[keep], values[keep], STOP, F_REF)


def test_sparse_record_fails():
    time, values = ripple(100e-6, points=200)
    with pytest.raises(MeasureError, match="samples"):
        tone_amplitudes(time, values, STOP, F_REF)


def test_garbled_record_fails():
    time, values = ripple(100e-6)
    broken = values.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        tone_amplitudes(time, broken, STOP, F_REF)
    with pytest.raises(MeasureError):
        tone_amplitudes(time[::-1], values, STOP, F_REF)
    with pytest.raises(MeasureError):
        tone_amplitudes(time, values[:-1], STOP, F_REF)
    with pytest.raises(MeasureError):
        tone_amplitudes(time, ["a"] * time.size, STOP, F_REF)
    with pytest.raises(MeasureError):
        tone_amplitudes(time, values, None, F_REF)


def test_bad_spur_inputs_fail():
    for arguments in [(KVCO, 0.0), (KVCO, -1e-4), (-KVCO, 1e-4), (KVCO, float("nan")), (KVCO, 1e-4, 0),
                      (KVCO, 1e-4, 1.5), (None, 1e-4)]:
        with pytest.raises(MeasureError):
            spur_dbc(*arguments)


def test_garbled_and_missing_files_fail(tmp_path):
    print("reading a garbled and a missing wrdata file")
    garbled = tmp_path / "spur.txt"
    garbled.write_text(" time v(xcore.vctrl)\n 0 0.9\n 1e-9 oops\n 2e-9 0.9\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["time", "v(xcore.vctrl)"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt", ["time", "v(xcore.vctrl)"])


# band search with shared trials
def test_search_reuses_trials_and_finds_the_band(monkeypatch):
    import spur_bench
    from pll import model

    print("searching 600 and 800 MHz on a made-up tuning table")
    runs = []

    def fake_frequency(setting, name, band, vctrl, without, hold):
        runs.append(band)
        return 500e6 + 5e6 * band

    class Fake:
        vdd = 1.8

    monkeypatch.setattr(spur_bench, "frequency", fake_frequency)
    trials = {}
    for target in (600e6, 800e6):
        band, hertz = spur_bench.search_band(Fake(), target, trials)
        expected = model.band_search(lambda trial: 500e6 + 5e6 * trial, target)[0]
        assert band == expected
        assert hertz == 500e6 + 5e6 * band <= target
    assert len(runs) == len(set(runs))
    assert runs.count(66) == 1
