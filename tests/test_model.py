"""Phase-domain model tests"""
import math

import numpy as np
import pytest

from pll.model import Loop, ModelError, agreement_pct, bandwidth_and_peaking, phase_step

NOMINAL = dict(kvco_hz_per_v=170e6, icp_up_a=20e-6, icp_down_a=20e-6, r_ohm=40e3, c1_f=30e-12, c2_f=1.5e-12, n=16)


def analytic_bandwidth(loop):
    """The -3 dB point of G / (1 + G), found by bisection on the closed form."""
    k = loop.icp_a * loop.kvco_hz_per_v / loop.n
    r, c1, c2 = loop.r_ohm, loop.c1_f, loop.c2_f

    def magnitude(frequency):
        s = 2j * math.pi * frequency
        gain = k * (1 + s * r * c1) / (s * s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        return abs(gain / (1 + gain))

    low, high = 1e5, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 10 ** (-3 / 20):
            low = middle
        else:
            high = middle
    return low


def test_nominal_bandwidth_and_peaking():
    loop = Loop(**NOMINAL)
    bandwidth, peaking = bandwidth_and_peaking(loop)
    assert bandwidth == pytest.approx(analytic_bandwidth(loop), rel=0.01)
    assert 1.8e6 < bandwidth < 2.0e6
    assert 0.7 < peaking < 1.0


def test_bandwidth_follows_pump_current():
    half = Loop(**NOMINAL | dict(icp_up_a=10e-6, icp_down_a=10e-6))
    double = Loop(**NOMINAL | dict(icp_up_a=40e-6, icp_down_a=40e-6))
    nominal, _ = bandwidth_and_peaking(Loop(**NOMINAL))
    assert bandwidth_and_peaking(half)[0] < 0.8 * nominal
    assert bandwidth_and_peaking(double)[0] > 1.25 * nominal


def test_peaking_is_least_near_the_nominal_gain():
    # the nominal crossover sits near the widest phase margin between the zero and the C2 pole
    _, nominal = bandwidth_and_peaking(Loop(**NOMINAL))
    _, low = bandwidth_and_peaking(Loop(**NOMINAL | dict(kvco_hz_per_v=100e6)))
    _, high = bandwidth_and_peaking(Loop(**NOMINAL | dict(kvco_hz_per_v=300e6)))
    assert nominal < low and nominal < high


def test_phase_step_starts_at_the_given_error_and_decays():
    offsets = phase_step(Loop(**NOMINAL), 2e-9, 0.0, 125)
    # the pump speeds the oscillator up a little before the first feedback edge
    assert offsets[0] == pytest.approx(2e-9, abs=20e-12)
    assert abs(offsets[-1]) < 100e-12
    assert np.max(np.abs(offsets[60:])) < 0.25 * 2e-9


def test_phase_step_sign_follows_the_error():
    lagging = phase_step(Loop(**NOMINAL), 2e-9, 0.0, 40)
    leading = phase_step(Loop(**NOMINAL), -2e-9, 0.0, 40)
    assert lagging[5] > 0 > leading[5]
    assert lagging[5] == pytest.approx(-leading[5], rel=0.05)


def test_phase_step_with_no_error_stays_near_zero():
    offsets = phase_step(Loop(**NOMINAL), 0.0, 0.0, 40)
    assert np.max(np.abs(offsets)) < 10e-12


def test_frequency_error_pulls_the_phase():
    # a fast preset oscillator brings feedback edges earlier each cycle until the loop responds
    fast = phase_step(Loop(**NOMINAL), 0.0, 4e6, 40)
    slow = phase_step(Loop(**NOMINAL), 0.0, -4e6, 40)
    assert fast[3] < -50e-12
    assert slow[3] > 50e-12


def test_agreement_known_answers():
    measured = np.concatenate([np.linspace(2e-9, 0, 20), np.zeros(20)])
    assert agreement_pct(measured, measured) == 0.0
    assert agreement_pct(measured * 1.1, measured) == pytest.approx(10.0)
    shifted = measured.copy()
    shifted[-1] = 1e-9
    assert agreement_pct(shifted, measured) == pytest.approx(50.0)
    assert agreement_pct(measured * 2, measured) == pytest.approx(100.0)


def test_agreement_rejects_short_or_flat_input():
    with pytest.raises(ModelError):
        agreement_pct(np.ones(5), np.ones(5))
    with pytest.raises(ModelError):
        agreement_pct(np.zeros(20), np.zeros(20))


@pytest.mark.parametrize("field", ["kvco_hz_per_v", "icp_up_a", "r_ohm", "c1_f", "c2_f"])
def test_loop_rejects_bad_parameters(field):
    for value in (0.0, -1.0, float("nan")):
        with pytest.raises(ModelError):
            Loop(**NOMINAL | {field: value})
