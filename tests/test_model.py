"""Phase-domain model tests"""
import math

import numpy as np
import pytest

from pll.model import (Loop, ModelError, Sequence, Source, agreement_pct, band_search, bandwidth_and_peaking, gated,
                       jitter_rms_s, kvco_counts, lock_time_s, output_phase_noise, phase_step, pump_code,
                       reference_source, resistor_source)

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


def test_phase_step_pairs_a_feedback_edge_before_the_first_reference():
    offsets = phase_step(Loop(**NOMINAL), -2e-9, 0.0, 10)
    assert offsets[0] == pytest.approx(-2e-9, abs=1e-12)


# Noise

BAND = np.logspace(3, 8, 51)


def quiet_loop():
    """A loop so weak that it leaves the oscillator free-running over the jitter band."""
    return Loop(**NOMINAL | dict(icp_up_a=1e-12, icp_down_a=1e-12))


def stiff_loop():
    """A loop so wide that it passes the reference over the jitter band."""
    return Loop(**NOMINAL | dict(icp_up_a=1.0, icp_down_a=1.0, c2_f=1e-18))


def test_free_running_white_frequency_noise_integrates_to_its_closed_form():
    level = 1e3
    loop = quiet_loop()
    jitter, shares = jitter_rms_s(loop, [Source("white", "frequency", BAND, np.full(BAND.shape, level))])
    expected = math.sqrt(level * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * loop.f_out_hz)
    assert jitter == pytest.approx(expected, rel=0.01)
    assert shares["white"] == pytest.approx(expected ** 2, rel=0.02)


def test_white_timing_noise_passes_a_wide_loop_unchanged():
    level = 1e-30
    jitter, _ = jitter_rms_s(stiff_loop(), [Source("edges", "timing", BAND, np.full(BAND.shape, level))])
    assert jitter == pytest.approx(math.sqrt(level * (25e6 - 10e3)), rel=0.02)


def test_reference_floor_is_multiplied_by_n():
    loop = stiff_loop()
    source = reference_source(-150, BAND)
    jitter, _ = jitter_rms_s(loop, [source])
    phase = math.sqrt(2e-15 * (25e6 - 10e3)) * loop.n
    assert jitter == pytest.approx(phase / (2 * math.pi * loop.f_out_hz), rel=0.02)


def test_pump_current_noise_in_band_refers_to_the_input_by_icp():
    # In band the output phase is N 2 pi i / Icp for a current i into vctrl.
    loop = Loop(**NOMINAL)
    low = np.array([1e3, 1e4])
    source = Source("pump", "current", low, np.full(2, 1e-24))
    density = output_phase_noise(loop, source, np.array([1e3]))
    expected = (loop.n * 2 * math.pi / loop.icp_a) ** 2 * 1e-24
    assert density[0] == pytest.approx(expected, rel=0.01)


def test_filter_resistor_noise_at_high_frequency_is_4ktr_over_r_squared():
    loop = Loop(**NOMINAL)
    source = resistor_source(loop, 27.0, np.array([1e9, 2e9]))
    assert source.psd[0] == pytest.approx(4 * 1.380649e-23 * 300.15 / loop.r_ohm, rel=0.01)


def test_gated_noise_scales_by_the_duty():
    source = Source("pump", "current", BAND, np.full(BAND.shape, 1e-24))
    assert gated(source, 0.015).psd[0] == pytest.approx(1.5e-26)
    with pytest.raises(ModelError):
        gated(source, 0.0)


@pytest.mark.parametrize("frequencies, psd", [
    (BAND, np.full(BAND.shape, np.nan)),
    (BAND, -np.ones(BAND.shape)),
    (BAND[::-1], np.ones(BAND.shape)),
    (BAND, np.ones(BAND.size - 1)),
])
def test_garbled_sources_are_refused(frequencies, psd):
    with pytest.raises(ModelError):
        Source("garbled", "frequency", frequencies, psd)


def test_a_source_outside_its_span_is_refused():
    narrow = Source("narrow", "frequency", np.array([1e5, 1e6]), np.ones(2))
    with pytest.raises(ModelError):
        jitter_rms_s(Loop(**NOMINAL), [narrow])
    with pytest.raises(ModelError):
        Source("odd", "voltage", BAND, np.ones(BAND.shape))


# Calibration and lock time

from pll.model import calibration_steps, divide_cycles  # noqa: E402


def test_pump_code_rounds_as_the_logic_divides():
    assert pump_code(480, 545) == (32, False)
    assert pump_code(490, 526) == (58, False)
    assert pump_code(490, 524) == (62, False)
    assert pump_code(490, 523) == (63, True)
    assert pump_code(500, 500) == (63, True)
    assert pump_code(100, 4000) == (1, False)
    assert pump_code(100, 4500) == (1, True)
    # no band brings the held counts around the window
    assert pump_code(520, 585)[1] is True


def test_kvco_counts_follow_frequency_over_the_window():
    low, high = kvco_counts(780e6, 894e6, 16)
    assert (low, high) == (499, 572)


def test_band_search_keeps_bits_below_the_target():
    bands = {code: 500e6 + 3e6 * code for code in range(128)}
    band, trials = band_search(bands.__getitem__, 800e6)
    assert band == 98
    assert len(trials) == 5
    assert bands[band] <= 800e6 < bands[band + 4]


# Reference cycles of pll_ctrl from the release of reset, typed from its waits and windows for N = 16
# with every trial at 800 MHz and Kvco counts of 480 and 545 (a pump code of 32)
LOGIC_TIMELINE = [
    ("synchroniser and idle", 2 + 1),
    ("bias", 250),
    ("band search", 5 * (25 + 128)),
    ("Kvco count", 2 * (200 + 512)),
    ("pump code division", 32 + 1),
    ("gain trim", 4 * (100 + 1 + 512 + 1024 + 512)),
    ("acquire", 500),
    ("lock detect", 4 * 64),
]


def test_lock_time_follows_the_logic_timeline():
    loop = Loop(**NOMINAL)
    target = loop.f_out_hz
    total = lock_time_s(loop, [target] * 5, target, 0.0, counts=(480, 545))
    cycles = sum(count for _, count in LOGIC_TIMELINE)
    assert cycles == 11827
    assert total == pytest.approx(cycles / 50e6, abs=1e-9)


def test_lock_time_steps_in_the_logic_order():
    steps = calibration_steps(16, [800e6] * 5, 800e6, (480, 545))
    names = [name for name, _ in steps]
    assert names[:2] == ["reset release", "bias"]
    assert names[-1] == "acquire"
    assert sum(1 for name in names if name.startswith("trim bit")) == 4
    assert sum(count for _, count in steps) == sum(count for _, count in LOGIC_TIMELINE[:-1])


def test_lock_time_follows_slow_counts_and_their_time_outs():
    loop = Loop(**NOMINAL)
    target = loop.f_out_hz
    base = lock_time_s(loop, [target] * 5, target, 0.0, counts=(480, 545))
    # a trial 2 % slow counts ceil(128 / 0.98) = 131 cycles, and one at a tenth stops at 1,023
    slow = lock_time_s(loop, [0.98 * target] + [target] * 4, target, 0.0, counts=(480, 545))
    assert slow - base == pytest.approx(3 / 50e6, abs=1e-9)
    stopped = calibration_steps(16, [0.1 * target] + [target] * 4, target, (480, 545))
    assert stopped[2] == ("band trial 1", 25 + 1023)
    # a trim at half speed stops at 4,095 cycles a bit
    trim = calibration_steps(16, [target] * 5, 0.5 * target, (480, 545))
    assert [count for name, count in trim if name.startswith("trim bit")] == [100 + 4095] * 4


def test_divide_cycles_as_the_logic_divides():
    assert divide_cycles(480, 545) == 33
    assert divide_cycles(545, 480) == 1
    assert divide_cycles(490, 523) == 65
    assert divide_cycles(500, 500) == 1
    assert divide_cycles(100, 4500) == 1
    assert calibration_steps(16, [800e6] * 5, 800e6)[8] == ("pump code", 65)


def test_lock_time_refuses_a_short_search_or_a_stopped_ring():
    with pytest.raises(ModelError):
        calibration_steps(16, [800e6] * 4, 800e6)
    with pytest.raises(ModelError):
        calibration_steps(16, [800e6] * 5, 0.0)


def test_reference_frequency_step_is_tracked():
    from pll.model import edges, nearest_offsets
    loop = Loop(**NOMINAL)
    period = 1 / loop.f_ref_hz
    references = np.concatenate([[0.0, period], period + np.arange(1, 100) * period / 1.005])
    times, feedbacks = edges(loop, 0.0, 0.0, references[-1] + period / 2, references)
    offsets = nearest_offsets(times, feedbacks)
    # the faster reference leaves the feedback behind until the loop catches up
    peak = offsets[np.argmax(np.abs(offsets))]
    assert 100e-12 < peak < 1e-9
    # and the error then decays through the filter's zero
    tail = offsets[np.argmax(np.abs(offsets)):]
    assert np.all(np.diff(tail) < 0)
    assert offsets[-1] < 0.25 * peak
