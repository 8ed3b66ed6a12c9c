"""Band bench arithmetic tests."""

import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bands_bench  # noqa: E402
from bands_bench import (  # noqa: E402
    BenchError,
    coarse_code,
    cycle_frequency,
    lock_slope,
    operating_point_reached,
    overlap_pct,
    pair_in_range,
    search_coarse,
    smallest_overlap,
    walk_pairs,
)
from pll import measure  # noqa: E402


def square_wave(periods, step=1e-12, high=1.8):
    """Samples of a square wave whose successive cycles take the given periods, rising at each cycle's start."""
    starts = np.concatenate(([0.2e-9], 0.2e-9 + np.cumsum(periods)))
    time = np.arange(0, starts[-1] + 0.5e-9, step)
    value = np.zeros_like(time)
    for start, period in zip(starts[:-1], periods):
        value[(time >= start) & (time < start + period / 2)] = high
    return time, value


# Frequency from counted cycles
def test_cycle_frequency_skips_the_settling_cycles():
    periods = [1 / 900e6] * 4 + [1 / 700e6] * 8
    time, value = square_wave(periods)
    edges = measure.edge_times(time, value, 0.9)
    print(f"{edges.size} rising edges")
    assert cycle_frequency(edges, settle=4, count=6) == pytest.approx(700e6, rel=1e-4)


def test_cycle_frequency_counts_rising_edges_only():
    time, value = square_wave([1 / 600e6] * 14)
    rising = measure.edge_times(time, value, 0.9)
    falling = measure.edge_times(time, value, 0.9, rising=False)
    both = np.sort(np.concatenate((rising, falling)))
    assert cycle_frequency(rising) == pytest.approx(600e6, rel=1e-4)
    assert cycle_frequency(both) == pytest.approx(1200e6, rel=1e-3)


def test_cycle_frequency_needs_every_counted_edge():
    edges = np.arange(10) * 1e-9
    assert cycle_frequency(edges, settle=4, count=6) is None
    assert cycle_frequency(np.arange(11) * 1e-9, settle=4, count=6) == pytest.approx(1e9)


@pytest.mark.parametrize("edges", [[0, 1e-9, np.nan, 3e-9], [0, 2e-9, 1e-9, 3e-9], [[0, 1e-9]]])
def test_cycle_frequency_refuses_garbled_edges(edges):
    with pytest.raises(BenchError):
        cycle_frequency(edges)


def test_settle_drift_sign_and_size():
    time, value = square_wave([1 / 700e6] * 5 + [1 / 707e6] * 7)
    edges = measure.edge_times(time, value, 0.9)
    assert bands_bench.settle_drift(edges, settle=3, count=5) == pytest.approx(0.01, rel=0.02)
    time, value = square_wave([1 / 707e6] * 5 + [1 / 700e6] * 7)
    edges = measure.edge_times(time, value, 0.9)
    assert bands_bench.settle_drift(edges, settle=3, count=5) == pytest.approx(-0.0099, rel=0.02)
    with pytest.raises(BenchError):
        bands_bench.settle_drift(edges[:6], settle=3, count=5)


# Overlap of adjacent bands
def test_overlap_sign_and_reference():
    assert overlap_pct(840e6, 800e6) == pytest.approx(5.0)
    assert overlap_pct(800e6, 840e6) == pytest.approx(-40 / 840 * 100)


def test_overlap_against_a_stopped_band():
    assert overlap_pct(700e6, 0.0) == -100.0
    assert overlap_pct(0.0, 700e6) == pytest.approx(-100.0)


@pytest.mark.parametrize("ends", [(None, 700e6), (700e6, float("nan")), (-1.0, 700e6), ("700", 700e6)])
def test_overlap_refuses_garbled_ends(ends):
    with pytest.raises(BenchError):
        overlap_pct(*ends)


def test_pair_in_range_takes_gaps_across_the_range():
    assert pair_in_range(590e6, 610e6)
    assert pair_in_range(610e6, 590e6)
    assert pair_in_range(500e6, 900e6)
    assert not pair_in_range(550e6, 590e6)
    assert not pair_in_range(820e6, 810e6)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_overlap_in_both_orders(order):
    pairs = {3: (700e6, 660e6), 4: (730e6, 700e6), 5: (780e6, 740e6)}
    pairs = dict(list(pairs.items())[::order])
    overlap, coarse = smallest_overlap(pairs)
    assert coarse == 4
    assert overlap == pytest.approx(30 / 700 * 100)


def test_smallest_overlap_leaves_out_pairs_outside_the_range():
    pairs = {0: (560e6, 580e6), 1: (700e6, 650e6), 2: (900e6, 880e6)}
    overlap, coarse = smallest_overlap(pairs)
    assert coarse == 1
    assert smallest_overlap({0: (560e6, 580e6)}) == (-100.0, -1)
    with pytest.raises(BenchError):
        smallest_overlap({})


# Tuning slope at a lock point
def test_lock_slope_of_a_known_parabola():
    levels = [0.5, 0.9, 1.3]
    curve = lambda volts: 700e6 + 180e6 * (volts - 0.9) - 60e6 * (volts - 0.9) ** 2
    hertz = [curve(volts) for volts in levels]
    # 700 MHz sits at 0.9 V, where the slope is the linear term alone
    assert lock_slope(levels, hertz, 700e6) == pytest.approx(180e6, rel=1e-9)
    # Off the middle the quadratic term counts twice
    volts = 1.1
    assert lock_slope(levels, hertz, curve(volts)) == pytest.approx(180e6 - 2 * 60e6 * 0.2, rel=1e-9)


def test_lock_slope_out_of_reach_reads_zero():
    assert lock_slope([0.5, 0.9, 1.3], [600e6, 680e6, 750e6], 800e6) == 0.0
    assert lock_slope([0.5, 0.9, 1.3], [0.0, 680e6, 750e6], 700e6) == 0.0


@pytest.mark.parametrize("levels, hertz", [([0.9, 0.5, 1.3], [6e8, 7e8, 8e8]), ([0.5, 0.9], [6e8, 7e8]),
                                           ([0.5, 0.9, 1.3], [6e8, np.nan, 8e8])])
def test_lock_slope_refuses_garbled_points(levels, hertz):
    with pytest.raises(BenchError):
        lock_slope(levels, hertz, 7e8)


# Band search as the logic does it
def test_search_keeps_the_highest_band_below_target():
    law = lambda coarse: 500e6 + 10e6 * coarse
    asked = []

    def frequency(coarse):
        asked.append(coarse)
        return law(coarse)

    assert search_coarse(frequency, 655e6) == 15
    assert len(asked) == 5
    print(f"search asked bands {asked}")
    assert search_coarse(law, 600e6) == 9
    assert search_coarse(law, 400e6) == 0
    assert search_coarse(law, 2e9) == 31


def test_search_agrees_with_a_sweep():
    law = lambda coarse: 450e6 + 40e6 * np.sqrt(coarse + 1) * 5
    for target in np.linspace(500e6, 1500e6, 23):
        swept = max([coarse for coarse in range(32) if law(coarse) < target], default=0)
        assert search_coarse(law, target) == swept


def test_coarse_code_sets_the_fine_bits():
    assert coarse_code(0) == 2
    assert coarse_code(9) == 38
    assert coarse_code(31) == 126
    with pytest.raises(BenchError):
        coarse_code(32)


# Walk over the bands around the range
def test_walk_covers_every_pair_in_range_and_stops_past_it():
    bottom = lambda coarse: 450e6 + 25e6 * coarse
    top = lambda coarse: bottom(coarse) + 120e6
    pairs = walk_pairs(top, bottom, 5)
    inside = sorted(coarse for coarse, ends in pairs.items() if pair_in_range(*ends))
    expected = [coarse for coarse in range(31) if pair_in_range(top(coarse), bottom(coarse + 1))]
    assert inside == expected
    assert min(pairs) == max(0, expected[0] - 1)
    assert max(pairs) == expected[-1] + 1
    assert smallest_overlap(pairs)[0] == pytest.approx(min(overlap_pct(top(c), bottom(c + 1)) for c in expected))


def test_walk_stops_at_the_ends_of_the_code():
    pairs = walk_pairs(lambda coarse: 900e6, lambda coarse: 500e6, 0)
    assert sorted(pairs) == list(range(31))


# Stopped ring from the end of one run
def tail_wave(crossing, stop, step=10e-12):
    """1.8 V until crossing, then 0 V, sampled up to stop; a crossing past stop never falls."""
    time = np.arange(0, stop + step / 2, step)
    return time, np.where(time < crossing, 1.8, 0.0)


def test_flat_tail_looks_back_one_floor_period():
    # At 200 MHz the tail is the last 5 ns of the run
    assert bands_bench.flat_tail(*tail_wave(8e-9, 12e-9), 0.9) is False
    assert bands_bench.flat_tail(*tail_wave(6e-9, 12e-9), 0.9) is True
    assert bands_bench.flat_tail(*tail_wave(16e-9, 24e-9), 0.9, floor=100e6) is False
    assert bands_bench.flat_tail(*tail_wave(13e-9, 24e-9), 0.9, floor=100e6) is True


def test_flat_tail_on_either_rail_and_either_edge():
    time, high = tail_wave(20e-9, 12e-9)
    assert bands_bench.flat_tail(time, high, 0.9) is True
    assert bands_bench.flat_tail(time, 1.8 - high, 0.9) is True
    time, falling = tail_wave(10e-9, 12e-9)
    assert bands_bench.flat_tail(time, falling, 0.9) is False
    assert bands_bench.flat_tail(time, 1.8 - falling, 0.9) is False
    time, value = square_wave([1 / 250e6] * 3)
    assert bands_bench.flat_tail(time, value, 0.9) is False


def test_flat_tail_needs_a_settle_before_its_window():
    assert bands_bench.flat_tail(*tail_wave(2e-9, 9.5e-9), 0.9) is None
    assert bands_bench.flat_tail(*tail_wave(2e-9, 10.5e-9), 0.9) is True


@pytest.mark.parametrize("time, values", [([0, 1e-8, 2e-8], [0, 1.8]), ([0, 1e-8, 2e-8], [0, np.nan, 1.8]),
                                          ([0, 2e-8, 1e-8], [0, 0, 0]), ([0.0], [1.8]), ([], [])])
def test_flat_tail_refuses_garbled_runs(time, values):
    with pytest.raises(BenchError):
        bands_bench.flat_tail(time, values, 0.9)


# Operating point in the log
def test_operating_point_messages():
    assert operating_point_reached("Doing analysis at TEMP = 27\n")
    assert operating_point_reached("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n")
    assert operating_point_reached("Warning: source stepping failed\nNote: Transient op finished successfully\n")
    assert not operating_point_reached("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                                       "Warning: source stepping failed\n")


# One point of the bench on synthetic runs
class FakeBench(bands_bench.Bench):
    """The bench's point logic with canned waveforms in place of ngspice."""

    def __init__(self, runs):
        self.vdd = 1.8
        self.window = (0.5, 0.9, 1.3)
        self.found = {}
        self.sensing = {}
        self.rail = {}
        self.drift = {}
        self.runs = 0
        self.canned = list(runs)

    def simulate(self, name, code, vctrl, expected, preset, rail=None):
        self.runs += 1
        periods, copy = self.canned.pop(0)
        time, value = square_wave(periods, step=2e-12)
        data = {"time": time, "v(clk0)": value, "v(xsense.copy)": np.full_like(time, copy),
                "v(vddr)": np.full_like(time, 1.75)}
        return data, time[-1], 1 / (60 * 800e6), 1.0


def test_point_presets_vn_avg_before_it_counts():
    runs = [([1 / 800e6] * 12, 1.160), ([1 / 790e6] * 12, 1.1605)]
    bench = FakeBench(runs)
    assert bench.frequency(16, 1) == pytest.approx(790e6, rel=1e-3)
    assert bench.runs == 2


def test_point_reads_a_stopped_ring_as_zero_after_one_run():
    bench = FakeBench([([40e-9], 1.16), ([40e-9], 1.16)])
    assert bench.frequency(0, 0) == 0.0
    assert bench.runs == 1
    assert bench.found == {(2, 0.5): 0.0}


def test_point_too_short_to_tell_runs_again_for_the_floor():
    bench = FakeBench([([8e-9], 1.16), ([40e-9], 1.16)])
    assert bench.frequency(0, 0) == 0.0
    assert bench.runs == 2


def test_point_with_a_slow_edge_in_its_tail_is_not_read_as_stopped():
    runs = [([1 / 150e6] * 2, 1.16), ([1 / 150e6] * 12, 1.16), ([1 / 150e6] * 12, 1.1605)]
    bench = FakeBench(runs)
    assert bench.frequency(0, 0) == pytest.approx(150e6, rel=1e-3)
    assert bench.runs == 3


def test_point_runs_again_for_a_slow_ring():
    runs = [([1 / 250e6] * 2, 1.16), ([1 / 250e6] * 12, 1.16), ([1 / 250e6] * 12, 1.1605)]
    bench = FakeBench(runs)
    assert bench.frequency(0, 0) == pytest.approx(250e6, rel=1e-3)
    assert bench.runs == 3


def test_walk_with_every_ring_stopped():
    pairs = walk_pairs(lambda coarse: 0.0, lambda coarse: 0.0, search_coarse(lambda coarse: 0.0, 600e6))
    assert smallest_overlap(pairs) == (-100.0, -1)


def test_point_that_never_settles_fails():
    runs = [([1 / 800e6] * 12, 1.10 + 0.01 * attempt) for attempt in range(bands_bench.ATTEMPTS)]
    with pytest.raises(BenchError):
        FakeBench(runs).frequency(16, 1)


# Failures reach the exit code
@pytest.mark.parametrize("error", [BenchError("ngspice failed on code66_mid"),
                                   measure.MeasureError("v(clk0) is missing from code66_mid.txt")])
def test_bench_exits_nonzero_on_a_failed_run(monkeypatch, capsys, error):
    class Failing:
        def __init__(self, corner, out):
            raise error

    monkeypatch.setattr(bands_bench, "Bench", Failing)
    monkeypatch.setattr(sys, "argv", ["bands_bench.py", "--corner", "tt"])
    with pytest.raises(SystemExit) as raised:
        bands_bench.main()
    assert raised.value.code == 1
    printed = capsys.readouterr()
    assert "coverage_low_mhz" not in printed.out
    assert "bands bench failed" in printed.err


def test_garbled_waveform_file_fails(tmp_path):
    waves = tmp_path / "code66_mid.txt"
    waves.write_text(" time v(clk0)\n 0.0 0.1\n 1e-12 not-a-number\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(waves, ["time", "v(clk0)", "v(xsense.copy)"])


def test_preset_follows_the_runs_at_the_same_control_voltage():
    table = {(0.5, 600e6): 1.150, (0.5, 700e6): 1.140, (1.3, 700e6): 1.130, (1.3, 800e6): 1.120}
    assert bands_bench.Bench.preset(table, 650e6, 0.5) == pytest.approx(1.145)
    assert bands_bench.Bench.preset(table, 750e6, 1.3) == pytest.approx(1.125)
    assert bands_bench.Bench.preset({(0.5, 600e6): 1.150}, 900e6, 1.3) == pytest.approx(1.150)
    assert bands_bench.Bench.preset({}, 900e6, 1.3) is None


def test_prediction_takes_the_slope_of_the_nearest_tuned_code():
    bench = FakeBench([])
    bench.found = {(22, 0.5): 540e6, (22, 1.21): 637e6, (54, 0.5): 696e6}
    assert bench.predict(54, 1.21) == pytest.approx(696e6 + 97e6, rel=1e-6)
    assert bench.predict(22, 0.855) == pytest.approx(540e6 + 97e6 / 0.71 * 0.355, rel=1e-6)


def test_preset_leaves_a_distant_run_at_the_same_control_voltage():
    table = {(1.3, 1269e6): 1.1303, (1.3, 1270e6): 1.1303, (0.9, 575e6): 1.1736, (0.9, 986e6): 1.1512}
    assert bands_bench.Bench.preset(table, 634e6, 1.3) == pytest.approx(1.1736 - 0.0224 * 59 / 411, abs=1e-3)
    assert bands_bench.Bench.preset(table, 1260e6, 1.3) == pytest.approx(1.1303)


# Figures of the whole bench on synthetic oscillators
class LawBench(FakeBench):
    """The bench with each run's frequency taken from a law of band code and control voltage, 0 for stopped."""

    def __init__(self, law):
        super().__init__([])
        self.law = law

    def simulate(self, name, code, vctrl, expected, preset, rail=None):
        hertz = self.law(code, vctrl)
        self.canned = [([1 / hertz] * 12 if hertz else [40e-9], 1.16)]
        data, stop, _, used = super().simulate(name, code, vctrl, expected, preset, rail)
        return data, stop, 1 / (60 * (hertz or 800e6)), used


def spec_minimum(name):
    limits = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "pll.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{name} is not one row of the limits"
    return rows[0]["min"]


def test_stopped_oscillator_fails_range_high_and_overlap_in_one_run_a_point():
    bench = LawBench(lambda code, vctrl: 0.0)
    figures = bands_bench.band_figures(bench)
    print(figures)
    assert figures["coverage_high_mhz"] == 0.0 < spec_minimum("range_high")
    assert figures["overlap_min_pct"] == -100.0 < spec_minimum("band_overlap")
    assert figures["stopped_runs"] == figures["points"] == figures["runs"] == 9
    assert figures["kvco_600_mhz_per_v"] == figures["kvco_800_mhz_per_v"] == 0.0


def test_working_oscillator_meets_range_high_and_overlap():
    law = lambda code, vctrl: 455e6 + 7e6 * code + 150e6 * (vctrl - 0.5)
    bench = LawBench(law)
    figures = bands_bench.band_figures(bench)
    print(figures)
    assert figures["coverage_high_mhz"] == pytest.approx(law(126, 1.3) / 1e6, rel=1e-3)
    assert figures["coverage_high_mhz"] >= spec_minimum("range_high")
    assert figures["overlap_min_pct"] == pytest.approx(min(
        overlap_pct(law(coarse * 4 + 2, 1.3), law(coarse * 4 + 6, 0.5))
        for coarse in range(figures["coarse_first"], figures["coarse_last"])
        if pair_in_range(law(coarse * 4 + 2, 1.3), law(coarse * 4 + 6, 0.5))), abs=0.2)
    assert figures["overlap_min_pct"] >= spec_minimum("band_overlap")
    assert figures["kvco_800_mhz_per_v"] == pytest.approx(150, rel=1e-2)
    assert figures["stopped_runs"] == 0
