"""Quadrature bench measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import quad_bench  # noqa: E402
from quad_bench import (  # noqa: E402
    BenchError,
    control_for,
    level_frequencies,
    next_code,
    quadrature_spacings,
    slope_at,
    spacing_error,
)
from pll import measure  # noqa: E402


def phase_edges(hertz=800e6, skews=(0, 0, 0, 0), cycles=16, start=20e-9):
    """Rising edges of clk0, clk2, clk4 and clk6 at k x 90 degrees plus a skew in degrees on each."""
    period = 1 / hertz
    base = start + np.arange(cycles + 1) * period
    return [base + (index * 90 + skew) / 360 * period for index, skew in enumerate(skews)]


def trapezoid(position, duty=0.5, ramp=0.04):
    """A clock's level over one cycle, with linear edges of ramp cycles, rising from position 0."""
    rising = np.clip(position / ramp, 0, 1)
    falling = np.clip((duty + ramp - position) / ramp, 0, 1)
    return np.where(position < duty, rising, falling)


def phase_waves(hertz=800e6, skews=(0, 0, 0, 0), duties=(0.5, 0.5, 0.5, 0.5), stop=40e-9, step=1e-12, high=1.8):
    """Sampled clocks rising at k x 90 degrees plus a skew, each with its own duty."""
    time = np.arange(0, stop, step)
    waves = [high * trapezoid((time * hertz - (index * 90 + skew) / 360) % 1, duty)
             for index, (skew, duty) in enumerate(zip(skews, duties))]
    return time, waves


# Spacings of known edges
def test_equal_spacing_reads_ninety():
    spacings = quadrature_spacings(phase_edges())
    assert spacings == pytest.approx([90, 90, 90, 90], abs=1e-9)
    assert spacing_error(spacings)[0] == pytest.approx(0.0, abs=1e-9)


def test_known_skew_reads_two_degrees_with_its_sign():
    late = quadrature_spacings(phase_edges(skews=(0, 2, 0, 0)))
    early = quadrature_spacings(phase_edges(skews=(0, -2, 0, 0)))
    print(f"clk2 late {late}, early {early}")
    assert late == pytest.approx([92, 88, 90, 90], abs=1e-6)
    assert early == pytest.approx([88, 92, 90, 90], abs=1e-6)
    assert spacing_error(late)[0] == pytest.approx(2.0, abs=1e-6)
    assert spacing_error(early)[0] == pytest.approx(2.0, abs=1e-6)


def test_skew_is_an_angle_of_the_measured_period():
    for hertz in (760e6, 840e6):
        spacings = quadrature_spacings(phase_edges(hertz=hertz, skews=(0, 0, 2, 0)))
        assert spacings == pytest.approx([90, 92, 88, 90], abs=1e-6)


def test_skew_on_clk0_moves_the_first_and_last_spacings():
    spacings = quadrature_spacings(phase_edges(skews=(2, 0, 0, 0)))
    assert spacings == pytest.approx([88, 90, 90, 92], abs=1e-6)


@pytest.mark.parametrize("skews, worst, index", [((0, 1, 0, -2.5), 2.5, 2), ((0, 2.5, 0, -1), 2.5, 0)])
def test_worst_spacing_in_both_orders(skews, worst, index):
    error, found = spacing_error(quadrature_spacings(phase_edges(skews=skews)))
    print(f"skews {skews}: {error:.4f} deg on spacing {found}")
    assert error == pytest.approx(worst, abs=1e-6)
    assert found == index


def test_worst_spacing_takes_the_larger_departure_of_either_sign():
    assert spacing_error([91, 89.5, 87.5, 92]) == pytest.approx((2.5, 2))
    assert spacing_error([92.5, 88, 89.5, 90]) == pytest.approx((2.5, 0))


def test_spacings_average_over_the_cycles():
    edges = phase_edges(cycles=20)
    period = 1 / 800e6
    edges[1] = edges[1] + np.where(np.arange(edges[1].size) % 2, 3, 1) / 360 * period
    assert quadrature_spacings(edges) == pytest.approx([92, 88, 90, 90], abs=1e-6)


# Spacings from sampled waveforms
def test_sampled_clocks_with_unequal_duty_read_their_rising_edges():
    time, waves = phase_waves(skews=(0, 0, 2, 0), duties=(0.5, 0.45, 0.55, 0.5))
    edges = [measure.edge_times(time, wave, 0.9) for wave in waves]
    edges = [found[found >= 20e-9] for found in edges]
    spacings = quadrature_spacings(edges)
    print(f"spacings from sampled clocks {spacings}")
    assert spacings == pytest.approx([90, 92, 88, 90], abs=0.01)


# Inputs that must fail
def test_swapped_phases_fail():
    edges = phase_edges()
    with pytest.raises(BenchError):
        quadrature_spacings([edges[0], edges[3], edges[2], edges[1]])
    with pytest.raises(BenchError):
        quadrature_spacings([edges[0], edges[2], edges[1], edges[3]])


def test_inverted_phase_fails():
    with pytest.raises(BenchError):
        quadrature_spacings(phase_edges(skews=(0, 0, 180, 0)))


def test_missing_edge_fails():
    edges = phase_edges()
    edges[2] = np.delete(edges[2], 7)
    with pytest.raises(BenchError, match="clk4 has 0"):
        quadrature_spacings(edges)


def test_extra_edge_fails():
    edges = phase_edges()
    edges[3] = np.sort(np.append(edges[3], edges[3][5] + 100e-12))
    with pytest.raises(BenchError, match="clk6 has 2"):
        quadrature_spacings(edges)


def test_too_few_cycles_fail():
    with pytest.raises(BenchError):
        quadrature_spacings(phase_edges(cycles=5))
    with pytest.raises(BenchError):
        quadrature_spacings([[], [], [], []])


@pytest.mark.parametrize("garble", ["three phases", "nan", "backwards", "nested"])
def test_garbled_edges_fail(garble):
    edges = phase_edges()
    if garble == "three phases":
        edges = edges[:3]
    elif garble == "nan":
        edges[1][4] = np.nan
    elif garble == "backwards":
        edges[2] = edges[2][::-1]
    else:
        edges[0] = edges[0].reshape(1, -1)
    with pytest.raises(BenchError):
        quadrature_spacings(edges)


@pytest.mark.parametrize("spacings", [[90, 90, 90], [90, 90, 90, np.nan], [90, 90, 90, 80], [190, 90, 90, -10]])
def test_garbled_spacings_fail(spacings):
    with pytest.raises(BenchError):
        spacing_error(spacings)


# Tuning search arithmetic
def test_control_for_reads_the_curve_between_its_points():
    levels, hertz = [0.5, 0.9, 1.3], [740e6, 800e6, 870e6]
    assert control_for(levels, hertz) == pytest.approx(0.9)
    assert control_for(levels, hertz, 835e6) == pytest.approx(1.1)
    assert control_for(levels, hertz, 770e6) == pytest.approx(0.7)
    assert control_for(levels, hertz, 900e6) is None
    assert control_for(levels, hertz, 700e6) is None


@pytest.mark.parametrize("levels, hertz", [([0.5, 0.9, 1.3], [740e6, 730e6, 870e6]), ([0.9, 0.5, 1.3], [740e6, 800e6, 870e6]),
                                           ([0.5], [800e6]), ([0.5, 0.9], [740e6, 800e6, 870e6])])
def test_control_for_refuses_garbled_curves(levels, hertz):
    with pytest.raises(BenchError):
        control_for(levels, hertz)


def test_slope_of_each_segment():
    levels, hertz = [0.5, 0.9, 1.3], [740e6, 800e6, 880e6]
    assert slope_at(levels, hertz, 0.6) == pytest.approx(150e6)
    assert slope_at(levels, hertz, 1.2) == pytest.approx(200e6)


def test_next_code_follows_the_band_law_toward_target():
    up = next_code(38, 700e6)
    down = next_code(38, 900e6)
    print(f"from code 38: {up} at 700 MHz, {down} at 900 MHz")
    assert up > 38 and up % 4 == 2
    assert down < 38 and down % 4 == 2
    assert next_code(38, 798e6) == 42
    assert next_code(38, 802e6) == 34


def test_next_code_fails_at_the_end_of_the_code():
    with pytest.raises(BenchError):
        next_code(126, 500e6)
    with pytest.raises(BenchError):
        next_code(2, 1200e6)
    with pytest.raises(BenchError):
        next_code(38, 0.0)


def test_level_frequencies_and_a_stopped_level():
    edges = np.concatenate([np.arange(0, 10e-9, 1 / 700e6), 10.2e-9 + np.arange(0, 9.8e-9, 1 / 800e6)])
    hertz = level_frequencies(edges, 2)
    assert hertz == pytest.approx([700e6, 800e6], rel=1e-9)
    with pytest.raises(BenchError, match="stopped"):
        level_frequencies(edges, 3)


# The whole bench on a synthetic ring
class FakeBench(quad_bench.Bench):
    """The bench with each run's clocks drawn from a law of band code and vctrl in place of ngspice."""

    class Setting:
        corner = "tt"
        temperature = 27.0
        cpu_s = 0.0

    def __init__(self, law, skews=(0, 0, 0, 0)):
        self.vdd = 1.8
        self.window = (0.5, 0.9, 1.3)
        self.setting = self.Setting()
        self.search_runs = 0
        self.runs = 0
        self.op_options = ""
        self.seed = ""
        self.law = law
        self.skews = skews
        self.codes = []

    def run(self, name, columns, preset, code, vctrl, stop, step, rail, staircase=None, phases=False):
        self.runs += 1
        self.codes.append(code)
        time = np.arange(0, stop, 2e-12)
        if staircase is None:
            hertz = np.full_like(time, self.law(code, vctrl))
        else:
            level = np.minimum((time // quad_bench.LEVEL_S).astype(int), len(staircase) - 1)
            hertz = np.array([self.law(code, value) for value in staircase])[level]
        cycles = np.concatenate(([0], np.cumsum(hertz[1:] * np.diff(time))))
        data = {"time": time, "v(vcm)": np.full_like(time, 0.9), "v(vn)": np.full_like(time, 1.16),
                "v(xsense.copy)": np.full_like(time, 1.16), "v(vddr)": np.full_like(time, 1.75)}
        for phase, skew in zip(quad_bench.PHASES, self.skews):
            data[f"v(clk{phase})"] = 1.8 * trapezoid((cycles - (phase * 45 + skew) / 360) % 1)
            data[f"v(xvco.p{phase})"] = 1.75 * trapezoid((cycles - (phase * 45 + 60) / 360) % 1)
        return data, 1.0


def test_bench_tunes_and_reads_a_known_skew():
    law = lambda code, vctrl: 455e6 + 8e6 * code + 150e6 * (vctrl - 0.5)
    bench = FakeBench(law, skews=(0, 0, 0, -2))
    code, vctrl, preset, rail = bench.tune()
    print(f"code {code}, vctrl {vctrl:.4f} V after {bench.search_runs} runs")
    assert bench.search_runs == 2
    assert 0.5 <= vctrl <= 1.3
    assert law(code, vctrl) == pytest.approx(800e6, rel=1e-4)
    spacings, ring, hertz, drift = bench.measure(code, vctrl, preset, rail)
    assert hertz == pytest.approx(800e6, rel=1e-3)
    assert ring == pytest.approx([90, 90, 90, 90], abs=0.02)
    assert spacings == pytest.approx([90, 90, 88, 92], abs=0.02)
    assert spacing_error(spacings)[0] == pytest.approx(2.0, abs=0.02)


def test_bench_moves_to_the_band_that_reaches_target():
    law = lambda code, vctrl: 455e6 + 6e6 * code + 100e6 * (vctrl - 0.5)
    bench = FakeBench(law)
    code, vctrl, _, _ = bench.tune()
    print(f"codes run {bench.codes}, kept {code} at {vctrl:.4f} V")
    assert bench.codes[0] == 38 and code != 38
    assert bench.search_runs <= quad_bench.SEARCH_RUNS
    assert 0.5 <= vctrl <= 1.3
    assert law(code, vctrl) == pytest.approx(800e6, rel=1e-3)


def test_bench_fails_when_no_band_reaches_target():
    bench = FakeBench(lambda code, vctrl: 500e6 + 1e6 * code + 50e6 * vctrl)
    with pytest.raises(BenchError, match="no band"):
        bench.tune()


def test_ring_off_its_frequency_fails():
    bench = FakeBench(lambda code, vctrl: 700e6)
    with pytest.raises(BenchError, match="outside"):
        bench.measure(38, 0.9, 1.16, 1.75)


def test_stopped_ring_fails():
    bench = FakeBench(lambda code, vctrl: 0.0)
    with pytest.raises(BenchError, match="stopped"):
        bench.measure(38, 0.9, 1.16, 1.75)
    with pytest.raises(BenchError, match="stopped"):
        bench.tune()


# Failures reach the exit code
@pytest.mark.parametrize("error", [BenchError("ngspice failed on quad"),
                                   measure.MeasureError("v(clk4) is missing from quad.txt")])
def test_bench_exits_nonzero_on_a_failed_run(monkeypatch, capsys, error):
    class Failing:
        def __init__(self, corner, out):
            raise error

    monkeypatch.setattr(quad_bench, "Bench", Failing)
    monkeypatch.setattr(sys, "argv", ["quad_bench.py", "--corner", "tt"])
    with pytest.raises(SystemExit) as raised:
        quad_bench.main()
    assert raised.value.code == 1
    printed = capsys.readouterr()
    assert "spacing_error_deg" not in printed.out
    assert "quad bench failed" in printed.err


def test_garbled_waveform_file_fails(tmp_path):
    waves = tmp_path / "quad.txt"
    waves.write_text(" time v(clk0) v(clk2)\n 0.0 0.1 0.2\n 1e-12 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(waves, ["time", "v(clk0)", "v(clk2)", "v(clk4)"])
