"""Tests of the sequence run of pll_ctrl against the lock-time model"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import sequence  # noqa: E402
from pll import model, oscillator  # noqa: E402

CASES = ROOT / "tests" / "cases"
# The model takes the first reference edge a whole cycle after the release of reset and rounds each
# count up to a whole cycle, so it may run long by a few cycles. A step left out costs at least 0.5 us.
TOLERANCE_US = 0.3
PUMP_UNIT_A = 0.625e-6
C2_F = 1.5e-12


def corner_model(corner):
    return oscillator.load(CASES / f"logic_oscillator_{corner}.toml")


def expected(ring, n):
    """Band, Kvco counts, pump code, step starts and lock time from the model alone."""
    def at_vcm(band):
        return ring.frequency_mhz(band, ring.vcm, compensated=False) * 1e6

    band, trials = model.band_search(at_vcm, n * 50e6)
    counts = model.kvco_counts(ring.frequency_mhz(band, ring.vcm - 0.3, compensated=False) * 1e6,
                               ring.frequency_mhz(band, ring.vcm + 0.3, compensated=False) * 1e6, n)
    code, _ = model.pump_code(*counts)
    trials_hz = [hertz for _, hertz in trials]
    steps = model.calibration_steps(n, trials_hz, at_vcm(band), counts)
    starts, cycles = {}, 0
    for name, count in steps:
        cycles += count
        starts[name] = cycles * 20e-3
    loop = sequence.bench_loop()
    loop_model = model.Loop(kvco_hz_per_v=ring.kvco_mhz_per_v * 1e6, icp_up_a=code * PUMP_UNIT_A,
                            icp_down_a=code * PUMP_UNIT_A, r_ohm=loop["resistance"], c1_f=loop["c1"],
                            c2_f=C2_F, n=n)
    lock_us = model.lock_time_s(loop_model, trials_hz, at_vcm(band), 0.0, counts=counts) * 1e6
    return {"band": band, "cp_code": code, "lock_time_us": lock_us,
            "steps_us": {"band settle": starts["bias"], "Kvco settle": starts["band trial 5"],
                         "Kvco divide": starts["Kvco count"], "trim settle": starts["pump code"],
                         "acquire": starts["trim bit 4"]}}


def check_against_model(result, ring, n):
    due = expected(ring, n)
    print(f"RTL {result['lock_time_us']:.3f} us, model {due['lock_time_us']:.3f} us")
    assert result["band"] == due["band"]
    assert result["cp_code"] == due["cp_code"]
    assert result["lock_time_us"] == pytest.approx(due["lock_time_us"], abs=TOLERANCE_US)
    for name, start_us in due["steps_us"].items():
        assert result["steps_us"][name] == pytest.approx(start_us, abs=TOLERANCE_US), name


def test_tt_run_locks_when_the_model_does(tmp_path):
    ring = corner_model("tt")
    result = sequence.run_sequence(ring, 16, tmp_path)
    check_against_model(result, ring, 16)
    assert (result["trim"], result["trim_range"]) == (7, oscillator.LOW)
    assert result["cal_fail"] is False and result["trim_saturated"] is False


def test_null_below_code_1_locks_within_the_limit(tmp_path):
    ring = corner_model("tt").with_changes(scale=0.88, null_gain=2.2)
    result = sequence.run_sequence(ring, 12, tmp_path)
    check_against_model(result, ring, 12)
    assert (result["trim"], result["trim_range"]) == (1, oscillator.HIGH)
    assert result["trim_saturated"] is False
    assert result["lock_time_us"] < 250


def test_a_run_without_lock_fails(tmp_path):
    # no band reaches 800 MHz at 0.4 of the ring's speed
    ring = corner_model("tt").with_changes(scale=0.4)
    with pytest.raises(sequence.SequenceError, match="no lock"):
        sequence.run_sequence(ring, 16, tmp_path, limit_us=60)


def test_bad_inputs_are_refused(tmp_path):
    ring = corner_model("tt")
    with pytest.raises(sequence.SequenceError):
        sequence.run_sequence({"corner": "tt"}, 16, tmp_path)
    with pytest.raises(sequence.SequenceError):
        sequence.run_sequence(ring, 17, tmp_path)
    with pytest.raises(sequence.SequenceError):
        sequence.run_sequence(ring, 16, tmp_path, loop={"resistor": 40e3})
    for tau in (0.0, -16e-6, float("nan"), "16us"):
        with pytest.raises(sequence.SequenceError, match="bank_filter_tau"):
            sequence.run_sequence(ring, 16, tmp_path, loop={"bank_filter_tau": tau})


def test_lock_time_does_not_wait_for_the_bank_filter(tmp_path):
    # hold is high through every band change before lock, so the filter's lag never acts there
    ring = corner_model("tt")
    quick = sequence.run_sequence(ring, 16, tmp_path / "quick", loop={"bank_filter_tau": 16e-6})
    slow = sequence.run_sequence(ring, 16, tmp_path / "slow", loop={"bank_filter_tau": 1.6e-3})
    assert slow["lock_time_us"] == quick["lock_time_us"]
    assert (slow["band"], slow["cp_code"], slow["trim"]) == (quick["band"], quick["cp_code"], quick["trim"])
