"""Tests of the trim response fit, the oscillator model from measured figures and the impedance fit"""
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import impedance  # noqa: E402
import model_bench  # noqa: E402
import noise  # noqa: E402
from core_runs import BenchError  # noqa: E402
from pll import model  # noqa: E402

GAINS = [1.1, 2.1, 3.0, 2.0, 3.9, 5.3]


def line_points(sensitivity, null_gain, gains=GAINS):
    return [(gain, sensitivity * (1 - gain / null_gain)) for gain in gains]


# Trim response fit

def test_null_fit_recovers_sensitivity_and_null_gain():
    sensitivity, null_gain, residual = noise.null_fit(line_points(1.0, 2.0))
    assert sensitivity == pytest.approx(1.0, rel=1e-9)
    assert null_gain == pytest.approx(2.0, rel=1e-9)
    assert residual < 1e-9


def test_null_fit_residual_is_the_worst_point_in_either_order():
    points = line_points(1.2, 2.5)
    points[1] = (points[1][0], points[1][1] + 0.06)
    points[4] = (points[4][0], points[4][1] - 0.02)
    forward = noise.null_fit(points)
    backward = noise.null_fit(points[::-1])
    assert forward == pytest.approx(backward, rel=1e-9)
    gains, ratios = np.array(points).T
    slope, intercept = np.polyfit(gains, ratios, 1)
    worst = np.max(np.abs(ratios - intercept - slope * gains)) / intercept
    assert forward[2] == pytest.approx(worst, rel=1e-9)
    assert 0.02 < forward[2] < 0.06


@pytest.mark.parametrize("points", [
    [],
    line_points(1.0, 2.0)[:2],
    [(2.0, 0.5), (2.0, 0.4), (2.0, 0.3)],
    [(1.0, 0.1), (2.0, 0.2), (3.0, 0.3)],
    [(1.0, float("nan")), (2.0, 0.2), (3.0, 0.1)],
])
def test_null_fit_refuses_unusable_points(points):
    with pytest.raises(BenchError):
        noise.null_fit(points)


def test_every_printed_takes_each_value_and_refuses_a_wrong_count():
    output = "amp_gain = 1.5\nother = 2\namp_gain = 2.5e+00\n"
    assert noise.every_printed(output, "amp_gain", 2) == [1.5, 2.5]
    with pytest.raises(BenchError):
        noise.every_printed(output, "amp_gain", 3)
    with pytest.raises(BenchError):
        noise.every_printed("amp_gain = oops\n", "amp_gain", 1)


def test_running_point_reads_the_state_and_refuses_a_missing_node():
    state = [".ic v(xcore.xvco.vpd)=1.07", ".ic v(xcore.vddr)=1.74", ".ic v(xcore.vn)=0.9",
             *[f".ic v(xcore.xvco.p{node})={0.1 * node:.2f}" for node in range(8)]]
    vpd, vddr, nodes = noise.running_point(state)
    assert (vpd, vddr) == (1.07, 1.74)
    assert nodes == pytest.approx([0.1 * node for node in range(8)])
    with pytest.raises(BenchError):
        noise.running_point(state[1:])


# Oscillator model from the bench's figures

TRIMS = [(0, 0, 0.67, 1.09), (8, 0, 0.02, 2.14), (15, 0, -0.37, 2.96),
         (0, 1, 0.11, 1.98), (8, 1, -0.78, 3.94), (15, 1, -1.39, 5.30)]


def bench_points(band12=6, band16=34):
    return {12: dict(band=band12, middle=572.7e6, low=520e6, high=625e6),
            16: dict(band=band16, middle=795.2e6, low=742.7e6, high=847.7e6)}


def test_oscillator_model_takes_the_band_law_kvco_and_gains():
    setting = SimpleNamespace(corner="tt")
    ring = model_bench.oscillator_model(setting, bench_points(), (0.6, 0.9, 1.2), 1.09, 2.29, TRIMS)
    assert ring.band_anchor_code == 34
    assert ring.band_anchor_mhz == pytest.approx(795.2)
    assert ring.band_step_mhz == pytest.approx((795.2 - 572.7) / 28)
    assert ring.band_mhz(6) == pytest.approx(572.7)
    assert ring.kvco_mhz_per_v == pytest.approx(175.0)
    assert ring.vcm == 0.9
    assert ring.trim_gain_low == (1.09, 2.14, 2.96)
    assert ring.trim_gain_high == (1.98, 3.94, 5.30)
    assert (ring.drift_cold_pct, ring.drift_hot_pct) == (0.0, 0.0)
    assert ring.drift_pct(27.0) == 0.0


def test_oscillator_model_refuses_one_band_for_both_n_and_a_falling_gain():
    setting = SimpleNamespace(corner="tt")
    with pytest.raises(BenchError):
        model_bench.oscillator_model(setting, bench_points(34, 34), (0.6, 0.9, 1.2), 1.09, 2.29, TRIMS)
    swapped = [(code, trim_range, ratio, 6.0 - gain if trim_range == 0 else gain)
               for code, trim_range, ratio, gain in TRIMS]
    with pytest.raises(BenchError):
        model_bench.oscillator_model(setting, bench_points(), (0.6, 0.9, 1.2), 1.09, 2.29, swapped)


def test_sequence_runs_log_a_run_without_lock_and_fail_one_that_cannot_finish(monkeypatch, tmp_path):
    setting = SimpleNamespace(folder=tmp_path)
    points = {12: dict(band=6, code=20), 16: dict(band=34, code=18)}
    locked = {"lock_time_us": 120.5, "band": 34, "cp_code": 18, "trim": 9, "trim_range": 0, "cal_fail": False,
              "trim_saturated": False}

    def no_lock_at_12(ring, n, folder, loop=None, temperature=27.0):
        assert loop == {"resistance": 40e3, "c1": 30e-12} and temperature == 27.0
        if n == 12:
            raise model_bench.sequence.SequenceError("no lock within 400 us of reset at N = 12")
        return dict(locked)

    monkeypatch.setattr(model_bench.sequence, "run_sequence", no_lock_at_12)
    found = model_bench.sequence_runs(setting, None, 40e3, 30e-12, points)
    assert found[12] == {"locked": False}
    assert found[16]["locked"] and found[16]["trim"] == 9

    def crashed(ring, n, folder, loop=None, temperature=27.0):
        raise model_bench.sequence.SequenceError("Icarus run failed")

    monkeypatch.setattr(model_bench.sequence, "run_sequence", crashed)
    with pytest.raises(BenchError):
        model_bench.sequence_runs(setting, None, 40e3, 30e-12, points)


# Impedance fit

def test_impedance_fit_keeps_a_branch_inside_the_band_and_drops_one_outside():
    frequencies = np.logspace(3, 9, 121)
    filter_cell = dict(r_ohm=40e3, c1_f=30e-12, c2_f=1.5e-12)
    base = dict(kvco_hz_per_v=1.0, icp_up_a=1.0, icp_down_a=1.0, n=1)
    with_branch = model.Loop(**base, **filter_cell, branches=((100e3, 1.5e-12),))
    network = impedance.fitted(frequencies, with_branch.impedance(frequencies))
    (r, c), = network["branches"]
    assert r == pytest.approx(100e3, rel=0.02) and c == pytest.approx(1.5e-12, rel=0.02)
    plain = model.Loop(**base, r_ohm=40e3, c1_f=30e-12, c2_f=1.6e-12)
    network = impedance.fitted(frequencies, plain.impedance(frequencies))
    assert network["branches"] == ()
    assert network["c2_f"] == pytest.approx(1.6e-12, rel=0.01)
    assert network["r_ohm"] == pytest.approx(40e3, rel=0.01)


def test_impedance_fit_refits_when_the_filter_pair_leaves_the_band(monkeypatch):
    frequencies = np.logspace(3, 9, 121)
    base = dict(kvco_hz_per_v=1.0, icp_up_a=1.0, icp_down_a=1.0, n=1)
    plain = model.Loop(**base, r_ohm=40e3, c1_f=30e-12, c2_f=1.6e-12)
    real_fit = model.fit_network
    calls = []

    def swapped(frequency, impedance_table, extra, low_hz, high_hz):
        calls.append(extra)
        if extra:
            return dict(r_ohm=35.8e6, c1_f=4.36e-3, c2_f=1.58e-12, branches=((40e3, 30e-12),))
        return real_fit(frequency, impedance_table, extra=extra, low_hz=low_hz, high_hz=high_hz)

    monkeypatch.setattr(impedance.model, "fit_network", swapped)
    network = impedance.fitted(frequencies, plain.impedance(frequencies))
    assert calls == [1, 0]
    assert network["branches"] == ()
    assert network["r_ohm"] == pytest.approx(40e3, rel=0.01)
    assert network["c1_f"] == pytest.approx(30e-12, rel=0.01)
