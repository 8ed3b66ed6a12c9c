"""Phase-domain model tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, optimize

from pll.model import (Loop, ModelError, Sequence, Source, agreement_pct, band_search, bandwidth_and_peaking,
                       branch_sources, edges, fit_network, gated, impedance_error_pct, jitter_rms_s, kvco_counts, lock_time_s,
                       nearest_offsets, output_phase_noise, phase_step, pump_code, reference_source, resistor_source)

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import impedance  # noqa: E402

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


def test_equal_capacitor_offsets_act_as_a_frequency_error():
    loop = Loop(**NOMINAL)
    offset = 4e-3
    charged = phase_step(loop, 0.3e-9, 0.0, 20, capacitor_offsets_v=[offset, offset])
    pulled = phase_step(loop, 0.3e-9, loop.kvco_hz_per_v * offset, 20)
    assert np.max(np.abs(charged - pulled)) < 1e-15


def test_charge_on_c2_alone_shares_into_c1_with_the_filter_time_constant():
    # With the pump all but off, the oscillator follows vctrl as C2 shares its charge with C1 through R
    loop = Loop(**{**NOMINAL, "icp_up_a": 1e-18, "icp_down_a": 1e-18})
    offset = 10e-3
    c1, c2, r = loop.c1_f, loop.c2_f, loop.r_ohm
    settled = offset * c2 / (c1 + c2)
    tau = r * c1 * c2 / (c1 + c2)
    f0 = loop.n * loop.f_ref_hz

    def cycles(time):
        return f0 * time + loop.kvco_hz_per_v * (settled * time + (offset - settled) * tau * -math.expm1(-time / tau))

    _, feedbacks = edges(loop, 0.1e-9, 0.0, 200e-9, capacitor_offsets_v=[offset, 0.0])
    start = cycles(feedbacks[0])
    for index, edge in enumerate(feedbacks[1:6], start=1):
        expected = optimize.brentq(lambda time: cycles(time) - start - index * loop.n, feedbacks[0], 400e-9)
        assert abs(edge - expected) < 0.1e-12
    _, unmoved = edges(loop, 0.1e-9, 0.0, 200e-9)
    assert feedbacks[3] < unmoved[3] - 2e-12


def test_capacitor_offsets_must_name_every_capacitor():
    with pytest.raises(ModelError):
        phase_step(Loop(**NOMINAL), 0.0, 0.0, 20, capacitor_offsets_v=[1e-3])
    with pytest.raises(ModelError):
        phase_step(Loop(**NOMINAL), 0.0, 0.0, 20, capacitor_offsets_v=[1e-3, float("nan")])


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


def test_gated_noise_scales_white_by_the_duty_and_flicker_by_its_square():
    white = np.full(BAND.shape, 1e-24)
    flicker = 1e-20 / BAND
    source = Source("pump", "current", BAND, white + flicker)
    passed = gated(source, 0.015, flicker)
    assert passed.psd[0] == pytest.approx(0.015 * 1e-24 + 0.015 ** 2 * 1e-23)
    assert gated(Source("pump", "current", BAND, white), 0.015, np.zeros(BAND.shape)).psd[0] == pytest.approx(1.5e-26)
    with pytest.raises(ModelError):
        gated(source, 0.0, flicker)
    with pytest.raises(ModelError):
        gated(source, 0.015, 2 * (white + flicker))
    with pytest.raises(ModelError):
        gated(source, 0.015, flicker[:-1])


def test_a_gated_flicker_source_passes_as_the_duty_squared():
    # Gate white and slow noise by a window of duty 0.1 every 20 samples and compare band powers far
    # below the gate's rate with what gated() gives.
    generator = np.random.default_rng(7)
    count, period, duty = 2 ** 20, 20, 0.1
    window = (np.arange(count) % period) < duty * period
    spectrum = np.fft.rfftfreq(count)
    shaped = np.zeros(spectrum.shape)
    slow = (spectrum > 1e-5) & (spectrum < 2e-3)
    shaped[slow] = 1 / np.sqrt(spectrum[slow])
    flicker = np.fft.irfft(shaped * np.fft.rfft(generator.standard_normal(count)), count)
    white = generator.standard_normal(count)
    band = (spectrum > 1e-4) & (spectrum < 1e-3)

    def band_power(signal):
        return float(np.sum(np.abs(np.fft.rfft(signal)[band]) ** 2))

    flicker_ratio = band_power(flicker * window) / band_power(flicker)
    white_ratio = band_power(white * window) / band_power(white)
    assert flicker_ratio == pytest.approx(duty ** 2, rel=0.1)
    assert white_ratio == pytest.approx(duty, rel=0.1)
    frequencies = np.array([1e4, 1e5])
    source = Source("pump", "current", frequencies, np.array([2e-24, 1.1e-24]))
    modelled = gated(source, duty, np.array([1e-24, 0.1e-24])).psd
    assert modelled == pytest.approx([flicker_ratio * 1e-24 + white_ratio * 1e-24,
                                      flicker_ratio * 0.1e-24 + white_ratio * 1e-24], rel=0.12)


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


# Impedance at vctrl

CORE_TABLE = Path(__file__).resolve().parent / "cases" / "impedance_vctrl_tt.txt"
# The filter cell alone at tt, from the loop bench's .ac fit
FILTER_TT = dict(r_ohm=40.04e3, c1_f=30.06e-12, c2_f=1.5086e-12)
MONITOR = ((100e3, 1.5e-12),)


def test_fitted_impedance_follows_the_core_within_5_percent():
    frequencies, measured = impedance.read_table(CORE_TABLE)
    network = fit_network(frequencies, measured, extra=1)
    fitted = Loop(**NOMINAL | network)
    assert impedance_error_pct(fitted, frequencies, measured) < 5.0
    # the filter cell alone misses the monitor's branch
    assert impedance_error_pct(Loop(**NOMINAL | FILTER_TT), frequencies, measured) > 5.0
    assert network["r_ohm"] == pytest.approx(FILTER_TT["r_ohm"], rel=0.02)
    assert network["c1_f"] == pytest.approx(FILTER_TT["c1_f"], rel=0.02)


def test_impedance_check_refuses_a_table_short_of_the_band():
    frequencies = np.logspace(5, 6, 30)
    loop = Loop(**NOMINAL)
    with pytest.raises(ModelError):
        impedance_error_pct(loop, frequencies, loop.impedance(frequencies))
    with pytest.raises(ModelError):
        fit_network(frequencies, np.full(frequencies.shape, np.nan + 0j))


@pytest.mark.parametrize("text", [
    None,
    "",
    "# made here\nfrequency zr zi\n",
    "frequency zi zr\n" + "".join(f"{10 ** (3 + k * 0.3):.3e} 1.0 -1.0\n" for k in range(25)),
    "frequency zr zi\n" + "".join(f"{10 ** (3 + k * 0.3):.3e} 1.0 -1.0\n" for k in range(24)) + "1e9 1.0 oops\n",
    "frequency zr zi\n" + "".join(f"{10 ** (9 - k * 0.3):.3e} 1.0 -1.0\n" for k in range(25)),
    "frequency zr zi\n" + "".join(f"{10 ** (3 + k * 0.3):.3e} 1.0 1.0\n" for k in range(25)),
    "frequency zr zi\n" + "".join(f"{10 ** (3 + k * 0.3):.3e} 1.0 -1.0\n" for k in range(12)),
])
def test_a_garbled_impedance_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(impedance.ImpedanceError):
        impedance.read_table(path)


def test_an_impedance_table_reads_back(tmp_path):
    assert CORE_TABLE.read_text().startswith("# benches/impedance.py")
    frequencies = np.logspace(3, 9, 61)
    loop = Loop(**NOMINAL, branches=MONITOR)
    impedance.write_table(tmp_path / "table.txt", frequencies, loop.impedance(frequencies), "written by the test")
    again, values = impedance.read_table(tmp_path / "table.txt")
    assert again == pytest.approx(frequencies, rel=1e-6)
    assert np.max(np.abs(values / loop.impedance(frequencies) - 1)) < 1e-5


def direct_impedance(frequency, c2, series):
    """Impedance at vctrl from the node equations of the network, solved at one frequency."""
    s = 2j * math.pi * frequency
    size = 1 + len(series)
    admittance = np.zeros((size, size), dtype=complex)
    admittance[0, 0] = s * c2
    for index, (r, c) in enumerate(series, start=1):
        admittance[0, 0] += 1 / r
        admittance[index, index] = 1 / r + s * c
        admittance[0, index] = admittance[index, 0] = -1 / r
    current = np.zeros(size, dtype=complex)
    current[0] = 1.0
    return np.linalg.solve(admittance, current)[0]


def direct_bandwidth(loop, c2, series):
    k = loop.icp_a * loop.kvco_hz_per_v / loop.n

    def magnitude(frequency):
        gain = k * direct_impedance(frequency, c2, series) / (2j * math.pi * frequency)
        return abs(gain / (1 + gain))

    low, high = 1e5, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 10 ** (-3 / 20):
            low = middle
        else:
            high = middle
    return low


def test_a_branch_moves_the_bandwidth_as_the_network_does():
    loop = Loop(**NOMINAL, branches=MONITOR)
    series = [(NOMINAL["r_ohm"], NOMINAL["c1_f"]), *MONITOR]
    bandwidth, _ = bandwidth_and_peaking(loop)
    direct = direct_bandwidth(loop, NOMINAL["c2_f"], series)
    assert bandwidth == pytest.approx(direct, rel=0.005)
    doubled = direct_bandwidth(loop, NOMINAL["c2_f"], [series[0], (100e3, 3e-12)])
    assert abs(doubled / direct - 1) > 0.03
    assert bandwidth < 0.85 * bandwidth_and_peaking(Loop(**NOMINAL))[0]


def direct_edges(loop, c2, series, phase_error_s, stop_s):
    """Reference and feedback edges of the tristate loop, with the network's node equations and the
    oscillator's phase integrated numerically and each feedback edge found as an event."""
    period = 1 / loop.f_ref_hz
    f0 = loop.n * loop.f_ref_hz
    resistances = np.array([r for r, _ in series])
    capacitances = np.array([c for _, c in series])

    def slope(_, state, current):
        v, held = state[0], state[1:-1]
        through = (v - held) / resistances
        return [(current - through.sum()) / c2, *(through / capacitances), f0 + loop.kvco_hz_per_v * v]

    state = np.zeros(len(series) + 2)
    time = min(0.0, phase_error_s)
    next_feedback = (phase_error_s - time) * f0
    next_reference, up, down, reset_at = 0.0, False, False, math.inf
    references, feedbacks = [], []
    while time < stop_s:
        current = (loop.icp_up_a if up else 0.0) - (loop.icp_down_a if down else 0.0)
        until = min(next_reference, reset_at, stop_s)
        crossing = lambda _, y, *args: y[-1] - next_feedback  # noqa: E731
        crossing.terminal, crossing.direction = True, 1
        if until > time:
            run = integrate.solve_ivp(slope, (time, until), state, args=(current,), events=crossing, rtol=1e-11,
                                      atol=1e-14, method="DOP853")
            state = run.y[:, -1]
            if run.status == 1:
                time = run.t_events[0][0]
                state = run.y_events[0][0]
                feedbacks.append(time)
                next_feedback += loop.n
                down = True
                if up and down and reset_at == math.inf:
                    reset_at = time + loop.reset_s
                continue
        time = until
        if time >= next_reference:
            references.append(next_reference)
            next_reference += period
            up = True
        if time >= reset_at:
            up = down = False
            reset_at = math.inf
        if up and down and reset_at == math.inf:
            reset_at = time + loop.reset_s
    return np.array(references), np.array(feedbacks)


def test_a_branch_moves_the_phase_step_as_the_network_does():
    loop = Loop(**NOMINAL, branches=MONITOR)
    series = [(NOMINAL["r_ohm"], NOMINAL["c1_f"]), *MONITOR]
    cycles = 30
    stop = cycles / loop.f_ref_hz + 0.5 / loop.f_ref_hz
    references, feedbacks = direct_edges(loop, NOMINAL["c2_f"], series, 2e-9, stop)
    direct = nearest_offsets(references[:cycles], feedbacks)
    modelled = phase_step(loop, 2e-9, 0.0, cycles)
    assert agreement_pct(modelled, direct) < 0.5
    # the filter alone answers differently
    assert agreement_pct(phase_step(Loop(**NOMINAL), 2e-9, 0.0, cycles), direct) > 3.0


def test_branch_resistor_noise_at_high_frequency_is_4kt_over_r():
    loop = Loop(**NOMINAL, branches=MONITOR)
    sources = branch_sources(loop, 27.0, np.array([1e10, 2e10]))
    assert [source.name for source in sources] == ["vctrl_branch1"]
    assert sources[0].psd[0] == pytest.approx(4 * 1.380649e-23 * 300.15 / 100e3, rel=0.01)
    assert branch_sources(Loop(**NOMINAL), 27.0, np.array([1e10, 2e10])) == []


def test_loop_refuses_a_bad_branch():
    for branch in [(0.0, 1e-12), (1e5, -1e-12), (1e5,), (float("nan"), 1e-12)]:
        with pytest.raises(ModelError):
            Loop(**NOMINAL, branches=(branch,))


def test_admittance_beyond_the_filter_reads_the_added_branch():
    frequencies = np.logspace(3, 9, 121)
    loop = Loop(**NOMINAL, branches=MONITOR)
    capacitance, conductance = impedance.beyond_filter(frequencies, loop.impedance(frequencies), NOMINAL["r_ohm"],
                                                       NOMINAL["c1_f"], NOMINAL["c2_f"])
    # 100 kOhm and 1.5 pF at 2 MHz: C / (1 + (w R C)^2) and w^2 R C^2 / (1 + (w R C)^2)
    product = (2 * math.pi * 2e6 * 100e3 * 1.5e-12) ** 2
    assert capacitance == pytest.approx(1.5e-12 / (1 + product), rel=0.01)
    assert conductance == pytest.approx(product / (1 + product) / 100e3, rel=0.01)
    alone = impedance.beyond_filter(frequencies, Loop(**NOMINAL).impedance(frequencies), NOMINAL["r_ohm"],
                                    NOMINAL["c1_f"], NOMINAL["c2_f"])
    assert abs(alone[0]) < 1e-16 and abs(alone[1]) < 1e-9
    with pytest.raises(impedance.ImpedanceError):
        impedance.beyond_filter(frequencies[:40], loop.impedance(frequencies[:40]), 40e3, 30e-12, 1.5e-12)
