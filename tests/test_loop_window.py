"""Tests of the model bench's loop part: cases, extremes and window"""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from core_runs import BenchError  # noqa: E402
from pll import model  # noqa: E402

UNIT_A = 0.625e-6
NETWORK = dict(r_ohm=40e3, c1_f=30e-12, c2_f=1.5e-12)


def pump(vctrl, code):
    """Currents of an ideal six-bit pump, 2 % stronger up than down."""
    return 1.02 * code * UNIT_A, code * UNIT_A


def point(counts, kvco=170e6, vctrl=0.9):
    code, failed = model.pump_code(*counts)
    up, down = pump(vctrl, code)
    return dict(counts=counts, code=code, failed=failed, vctrl=vctrl, kvco=kvco, up=up, down=down)


def cases_of(network=NETWORK, far_codes=None):
    points = {12: point((608, 664), kvco=150e6), 16: point((478, 526))}
    loops, cases = model_bench.closed_loops(points, network, 300e-12, far_codes or {}, 125.0, pump)
    return points, loops, cases


# Cases

def test_each_n_takes_three_count_errors_and_the_far_code():
    points, loops, cases = cases_of(far_codes={16: (40, False)})
    assert [(case["n"], case["case"]) for case in cases] == [
        (12, "count error -2"), (12, "count error +0"), (12, "count error +2"),
        (16, "count error -2"), (16, "count error +0"), (16, "count error +2"), (16, "code counted at 125 C")]
    assert sorted(loops) == [12, 16]
    assert cases[-1]["code"] == 40


def test_count_right_matches_the_model_on_the_same_loop():
    points, loops, cases = cases_of()
    right = points[16]
    loop = model.Loop(kvco_hz_per_v=170e6, icp_up_a=right["up"], icp_down_a=right["down"], n=16, f_ref_hz=50e6,
                      reset_s=300e-12, **NETWORK)
    bandwidth, peaking = model.bandwidth_and_peaking(loop)
    assert loops[16] == loop
    assert right["bandwidth"] == pytest.approx(bandwidth, rel=1e-12)
    assert right["peaking"] == pytest.approx(peaking, rel=1e-12)
    # cp_code 44 gives 27.5 uA, which puts the crossover near 2.56 MHz
    assert 2.4e6 < bandwidth < 2.7e6


def test_count_errors_move_the_code_each_way():
    _, _, cases = cases_of()
    codes = {case["case"]: case["code"] for case in cases if case["n"] == 16}
    assert codes["count error -2"] > codes["count error +0"] > codes["count error +2"]
    bandwidths = {case["case"]: case["bandwidth"] for case in cases if case["n"] == 16}
    assert bandwidths["count error -2"] > bandwidths["count error +0"] > bandwidths["count error +2"]


def test_quarter_resistor_takes_the_bandwidth_below_the_window():
    _, _, nominal = cases_of()
    _, _, quarter = cases_of(NETWORK | dict(r_ohm=NETWORK["r_ohm"] / 4))
    narrowest = model_bench.loop_extremes(nominal)[0]
    assert model_bench.loop_extremes(quarter)[0] < 0.4 * narrowest
    assert model_bench.loop_extremes(quarter)[2] > model_bench.loop_extremes(nominal)[2] + 1.0


# Extremes

def test_extremes_pick_the_worst_in_either_order():
    cases = [dict(bandwidth=1.9e6, peaking=0.8), dict(bandwidth=1.4e6, peaking=1.3), dict(bandwidth=2.6e6, peaking=0.6)]
    assert model_bench.loop_extremes(cases) == (1.4e6, 2.6e6, 1.3)
    assert model_bench.loop_extremes(cases[::-1]) == (1.4e6, 2.6e6, 1.3)


@pytest.mark.parametrize("cases", [
    [],
    [dict(bandwidth=float("nan"), peaking=0.8)],
    [dict(bandwidth=1.9e6, peaking=float("inf"))],
    [dict(bandwidth=-1.9e6, peaking=0.8)],
])
def test_extremes_refuse_garbled_cases(cases):
    with pytest.raises(BenchError):
        model_bench.loop_extremes(cases)


# Window

def test_inside_the_window_gives_no_breach():
    assert model_bench.window_breaches(1.8e6, 2.2e6, 0.9, (1.2, 2.8), 1.5) == []
    assert model_bench.window_breaches(0.3e6, 9e6, 5.0) == []


def test_each_breach_names_its_figure():
    assert model_bench.window_breaches(0.48e6, 2.2e6, 0.9, (1.2, 2.8), 1.5) == [
        "bandwidth_min_mhz falls below 1.2 MHz (0.480)"]
    assert model_bench.window_breaches(1.8e6, 2.9e6, 0.9, (1.2, 2.8), 1.5) == [
        "bandwidth_max_mhz rises above 2.8 MHz (2.900)"]
    assert model_bench.window_breaches(1.8e6, 2.2e6, 1.6, (1.2, 2.8), 1.5) == [
        "peaking_max_db rises above 1.5 dB (1.600)"]
    assert len(model_bench.window_breaches(0.5e6, 3.0e6, 4.0, (1.2, 2.8), 1.5)) == 3


def test_a_factor_of_two_leaves_the_window():
    assert model_bench.window_breaches(1.8e6 / 2, 2.2e6, 0.9, (1.2, 2.8), 1.5)
    assert model_bench.window_breaches(1.8e6, 2.2e6 * 2, 0.9, (1.2, 2.8), 1.5)


@pytest.mark.parametrize("values, window", [
    ((float("nan"), 2.2e6, 0.9), (1.2, 2.8)),
    ((1.8e6, None, 0.9), (1.2, 2.8)),
    ((1.8e6, 2.2e6, "0.9"), (1.2, 2.8)),
    ((1.8e6, 2.2e6, 0.9), (2.8, 1.2)),
])
def test_window_refuses_garbled_input(values, window):
    with pytest.raises(BenchError):
        model_bench.window_breaches(*values, window, 1.5)


def test_loop_part_needs_the_target_n():
    with pytest.raises(BenchError, match="N = 16"):
        model_bench.loop_response(None, n_values=[12, 14])
    assert math.isclose(model_bench.TARGET_N, 16)
