"""Loop bench measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pll.measure import (  # noqa: E402
    MeasureError,
    count_error,
    edge_times,
    lock_error_ps,
    power_mw,
    read_wrdata,
    follower_lag,
    settled_lock,
    slow_time_constant,
)

CASES = Path(__file__).resolve().parent / "cases"
REF_PERIOD = 20e-9


def pulse_train(time, period, delay, width, edge, low=0.0, high=1.8):
    """Trapezoidal pulses sampled on time, with width measured between mid-levels."""
    corners_time = []
    corners_value = []
    start = delay - edge / 2
    while start < time[-1] + period:
        corners_time += [start, start + edge, start + width, start + width + edge]
        corners_value += [low, high, high, low]
        start += period
    return np.interp(time, corners_time, corners_value, left=low)


def write_wrdata(path, header, rows):
    lines = [" " + "  ".join(header) + " "]
    lines += [" " + "  ".join(str(field) for field in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# Edge times

def test_square_wave_edges_rising_and_falling():
    time = np.arange(0, 40e-9, 7e-12)
    values = pulse_train(time, period=5e-9, delay=1e-9, width=1.5e-9, edge=100e-12)

    rising = edge_times(time, values, 0.9)
    falling = edge_times(time, values, 0.9, rising=False)

    expected_rising = 1e-9 + 5e-9 * np.arange(8)
    expected_falling = expected_rising + 1.5e-9
    assert rising == pytest.approx(expected_rising, abs=1e-15)
    assert falling == pytest.approx(expected_falling, abs=1e-15)


def test_sine_edges_at_known_crossings():
    frequency = 100e6
    time = np.arange(0, 5.03e-8, 1.3e-11)
    values = np.sin(2 * np.pi * frequency * time)

    rising = edge_times(time, values, 0.5)
    falling = edge_times(time, values, 0.5, rising=False)

    cycles = np.arange(5)
    assert rising == pytest.approx((cycles + 1 / 12) / frequency, abs=1e-13)
    assert falling == pytest.approx((cycles + 5 / 12) / frequency, abs=1e-13)


def test_hysteresis_ignores_ringing_near_level():
    time = np.arange(8) * 1e-9
    values = np.array([0.0, 0.0, 1.0, 0.45, 1.0, 1.0, 0.0, 1.0])

    plain = edge_times(time, values, 0.5)
    guarded = edge_times(time, values, 0.5, hysteresis=0.2)

    assert plain == pytest.approx([1.5e-9, 3e-9 + 1e-9 / 11, 6.5e-9], abs=1e-18)
    assert guarded == pytest.approx([1.5e-9, 6.5e-9], abs=1e-18)


def test_hysteresis_on_falling_edges():
    time = np.arange(8) * 1e-9
    values = np.array([1.0, 1.0, 0.0, 0.55, 0.0, 0.0, 1.0, 0.0])

    guarded = edge_times(time, values, 0.5, rising=False, hysteresis=0.2)

    assert guarded == pytest.approx([1.5e-9, 6.5e-9], abs=1e-18)


def test_flat_signal_has_no_edges():
    time = np.arange(10) * 1e-9
    assert edge_times(time, np.zeros(10), 0.9).size == 0


@pytest.mark.parametrize(
    "time, values",
    [
        (np.arange(10) * 1e-9, np.zeros(9)),
        (np.arange(10) * 1e-9, np.where(np.arange(10) == 4, np.nan, 0.0)),
        (np.array([0, 1, 2, 2, 3]) * 1e-9, np.zeros(5)),
        (np.array([0.0]), np.array([0.0])),
        (np.array([]), np.array([])),
    ],
    ids=["unequal lengths", "nan value", "repeated time", "one sample", "empty"],
)
def test_edges_reject_garbled_input(time, values):
    with pytest.raises(MeasureError):
        edge_times(time, values, 0.9)


# Lock error

def lock_edges(offsets):
    ref = 1e-9 + REF_PERIOD * np.arange(len(offsets))
    return ref, ref + np.asarray(offsets)


@pytest.mark.parametrize(
    "first, last",
    [(47e-12, -31e-12), (31e-12, -47e-12), (-47e-12, 31e-12), (-31e-12, 47e-12)],
    ids=["worst first", "worst last", "negative worst first", "worst last after negative"],
)
def test_lock_error_finds_worst_offset(first, last):
    offsets = np.tile([12e-12, -8e-12, 20e-12, -15e-12], 8)[:30]
    offsets[5] = 400e-12
    offsets[10] = first
    offsets[29] = last
    ref, fb = lock_edges(offsets)

    assert lock_error_ps(ref, fb) == pytest.approx(47.0, abs=1e-6)


def test_lock_error_window_follows_cycles():
    offsets = np.full(30, 5e-12)
    offsets[24] = 90e-12
    ref, fb = lock_edges(offsets)

    assert lock_error_ps(ref, fb, cycles=6) == pytest.approx(90.0, abs=1e-6)
    assert lock_error_ps(ref, fb, cycles=5) == pytest.approx(5.0, abs=1e-6)


def test_lock_error_ignores_extra_feedback_edges():
    ref, fb = lock_edges(np.full(30, -25e-12))
    fb = np.sort(np.concatenate((fb, ref + 0.6 * REF_PERIOD)))

    assert lock_error_ps(ref, fb) == pytest.approx(25.0, abs=1e-6)


def test_lock_error_needs_cycles_plus_one_reference_edges():
    ref, fb = lock_edges(np.full(20, 10e-12))
    with pytest.raises(MeasureError):
        lock_error_ps(ref, fb)
    assert lock_error_ps(ref, fb, cycles=19) == pytest.approx(10.0, abs=1e-6)


def test_lock_error_fails_without_nearby_feedback_edge():
    ref, fb = lock_edges(np.full(30, 10e-12))
    with pytest.raises(MeasureError):
        lock_error_ps(ref, np.delete(fb, 17))
    with pytest.raises(MeasureError):
        lock_error_ps(ref, np.where(np.arange(30) == 29, fb + 0.55 * REF_PERIOD, fb))
    with pytest.raises(MeasureError):
        lock_error_ps(ref, np.array([]))


# Settled lock

TAU = 1.07e-6
STATIC = -50e-12
FIT_TOLERANCE = 3e-12


def decaying_offsets(static=STATIC, tail_at_2us=60e-12, jitter=2e-12, seed=7):
    """Reference edges over 3 us and their offsets: a settled value, a tail with time constant TAU, and
    seeded edge noise."""
    times = 10e-9 + REF_PERIOD * np.arange(150)
    tail = tail_at_2us * np.exp((2e-6 - times) / TAU)
    noise = np.random.default_rng(seed).normal(0, jitter, times.size)
    return times, static + tail + noise


def test_settled_lock_recovers_the_static_offset():
    times, offsets = decaying_offsets()
    found = settled_lock(times, offsets, TAU)

    assert found.static_s == pytest.approx(STATIC, abs=FIT_TOLERANCE)
    assert found.residual_s == pytest.approx(2e-12, rel=0.3)
    assert found.edges in (50, 51)
    start = times[-found.edges]
    assert found.error_s == pytest.approx(np.max(np.abs(offsets[-20:] - found.tail_s
                                                        * np.exp(-(times[-20:] - start) / TAU))))

    # The raw reading mixes the tail with the offset, so it lies far from the settled one
    assert found.raw_s == pytest.approx(np.max(np.abs(offsets[-20:])))
    assert found.raw_s < found.error_s - 15e-12


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["tau twice", "tau half"])
def test_settled_lock_with_a_wrong_tau_misses(factor):
    times, offsets = decaying_offsets()
    found = settled_lock(times, offsets, TAU * factor)

    assert abs(found.static_s - STATIC) > 4 * FIT_TOLERANCE


def test_settled_lock_follows_the_sign_of_the_offset():
    times, offsets = decaying_offsets()
    found = settled_lock(times, -offsets, TAU)

    assert found.static_s == pytest.approx(-STATIC, abs=FIT_TOLERANCE)
    assert abs(found.static_s - STATIC) > 30 * FIT_TOLERANCE


def test_settled_lock_without_noise_is_exact():
    times, offsets = decaying_offsets(jitter=0.0)
    found = settled_lock(times, offsets, TAU)

    assert found.static_s == pytest.approx(STATIC, abs=1e-15)
    assert found.residual_s == pytest.approx(0, abs=1e-15)
    assert found.error_s == pytest.approx(-STATIC, abs=1e-15)


@pytest.mark.parametrize("larger_first", [True, False], ids=["larger first", "larger last"])
def test_settled_lock_error_picks_the_largest_edge(larger_first):
    times, offsets = decaying_offsets(jitter=0.0)
    larger, smaller = (-15, -3) if larger_first else (-3, -15)
    offsets[larger] -= 25e-12
    offsets[smaller] -= 15e-12
    found = settled_lock(times, offsets, TAU)

    # The fit takes up a little of each step, so the larger edge reads near 75 ps and the smaller near 65
    assert found.error_s == pytest.approx(77e-12, abs=1.5e-12)


def test_settled_lock_window_follows_cycles():
    times, offsets = decaying_offsets(jitter=0.0)
    offsets[-12] -= 40e-12

    assert settled_lock(times, offsets, TAU, cycles=12).error_s > 85e-12
    assert settled_lock(times, offsets, TAU, cycles=11).error_s < 55e-12


def test_settled_lock_refuses_short_or_garbled_input():
    times, offsets = decaying_offsets()
    with pytest.raises(MeasureError):
        settled_lock(times[-40:], offsets[-40:], TAU)
    with pytest.raises(MeasureError):
        settled_lock(times[::8], offsets[::8], TAU)
    with pytest.raises(MeasureError):
        settled_lock(times, offsets[:-1], TAU)
    with pytest.raises(MeasureError):
        settled_lock(times[::-1], offsets, TAU)
    with pytest.raises(MeasureError):
        settled_lock(times, np.where(np.arange(times.size) == 140, np.nan, offsets), TAU)
    with pytest.raises(MeasureError):
        settled_lock(times, np.where(np.arange(times.size) == 140, 0.6 * REF_PERIOD, offsets), TAU)
    with pytest.raises(MeasureError):
        settled_lock(times, offsets, 0.0)
    with pytest.raises(MeasureError):
        settled_lock(times, offsets, float("nan"))
    with pytest.raises(MeasureError):
        settled_lock(times, offsets, "1e-6")
    with pytest.raises(MeasureError):
        settled_lock(times, offsets, TAU, span=1e-9)


def test_slow_time_constant_is_the_real_pole_nearest_the_zero():
    # Poles at -1/TAU and a complex pair, zero just above the slow pole
    slow = -1 / TAU
    pair = np.poly([-11e6 + 8e6j, -11e6 - 8e6j]).real
    denominator = np.polymul(pair, [1, -slow])
    numerator = [1 / 1.3e6, 1.0]

    assert slow_time_constant(numerator, denominator) == pytest.approx(TAU, rel=1e-9)

    # With three real poles, the one nearest the zero wins whether it is the faster or the slower neighbour
    zero = -1.1e6
    for poles in ([-0.9e6, -2.0e6, -30e6], [-0.4e6, -1.25e6, -30e6]):
        nearest = min(poles, key=lambda pole: abs(pole - zero))
        assert slow_time_constant([-1 / zero, 1.0], np.poly(poles)) == pytest.approx(-1 / nearest, rel=1e-9)


def test_slow_time_constant_refuses_a_loop_without_a_real_zero_or_pole():
    pair = np.poly([-11e6 + 8e6j, -11e6 - 8e6j]).real
    with pytest.raises(MeasureError):
        slow_time_constant([1.0, 1e6], pair)
    with pytest.raises(MeasureError):
        slow_time_constant([1.0, 1e6], np.poly([0.9e6, 2e6, 3e6]))
    with pytest.raises(MeasureError):
        slow_time_constant([1.0, 1e6, 1e13], np.poly([-1e6, -2e6, -3e6]))
    with pytest.raises(MeasureError):
        slow_time_constant([1.0, float("nan")], np.poly([-1e6, -2e6, -3e6]))


# Count error

def count_edges(ratio, references=25, delay=0.3e-9):
    ref = REF_PERIOD * np.arange(references)
    fb = ref + delay
    osc = 0.37e-9 + REF_PERIOD / ratio * np.arange(int((references + 1) * ratio))
    return osc, ref, fb


def test_count_error_is_zero_for_right_count():
    osc, ref, fb = count_edges(16)
    assert count_error(osc, ref, fb, 16) == 0


def test_count_error_one_edge_too_few():
    osc, ref, fb = count_edges(16)
    osc = np.delete(osc, 200)
    assert count_error(osc, ref, fb, 16) == 1


def test_count_error_one_edge_too_many():
    osc, ref, fb = count_edges(16)
    osc = np.sort(np.append(osc, (osc[200] + osc[201]) / 2))
    assert count_error(osc, ref, fb, 16) == 1


@pytest.mark.parametrize("ratio", [15, 17])
def test_count_error_wrong_division_ratio(ratio):
    osc, ref, fb = count_edges(ratio)
    assert count_error(osc, ref, fb, 16) == 20


def test_count_error_skips_reference_edge_without_feedback():
    osc, ref, fb = count_edges(16)
    ref = np.append(ref, ref[-1] + REF_PERIOD)
    assert count_error(osc, ref, fb, 16) == 0
    assert count_error(osc, ref, fb, 16, cycles=10) == 0


def sign_change_edges(lead_first, references=25, swing=2e-9):
    """Feedback that leads the reference at one end of the window and lags it at the other.

    The oscillator's edges are offset from their ideal times by an error that
    moves linearly from -swing to +swing (or the reverse) over the run, and a
    feedback edge falls 0.37 ns before every 16th oscillator edge.
    """
    ref = REF_PERIOD * np.arange(references)
    sign = 1.0 if lead_first else -1.0
    ideal = REF_PERIOD / 16 * np.arange((references + 1) * 16)
    osc = ideal + 0.37e-9 - sign * swing * (1 - 2 * ideal / ref[-1])
    fb = osc[::16] - 0.37e-9
    return osc, ref, fb


@pytest.mark.parametrize("lead_first", [True, False])
def test_count_error_with_phase_error_changing_sign(lead_first):
    osc, ref, fb = sign_change_edges(lead_first)
    offsets = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref[-21:]])
    assert offsets[0] * offsets[-1] < 0
    assert count_error(osc, ref, fb, 16) == 0


@pytest.mark.parametrize("lead_first", [True, False])
def test_count_error_with_sign_change_still_sees_one_edge_off(lead_first):
    osc, ref, fb = sign_change_edges(lead_first)
    middle = int(np.searchsorted(osc, ref[-10]))
    assert count_error(np.delete(osc, middle), ref, fb, 16) == 1
    extra = np.sort(np.append(osc, (osc[middle] + osc[middle + 1]) / 2))
    assert count_error(extra, ref, fb, 16) == 1


def test_count_error_fails_when_oscillator_stops_early():
    osc, ref, fb = count_edges(16)
    with pytest.raises(MeasureError):
        count_error(osc[osc < 15 * REF_PERIOD], ref, fb, 16)
    with pytest.raises(MeasureError):
        count_error(osc[osc > 10 * REF_PERIOD], ref, fb, 16)


def test_count_error_fails_with_too_few_edges():
    osc, ref, fb = count_edges(16, references=21)
    with pytest.raises(MeasureError):
        count_error(osc, ref, fb[:-1], 16)
    with pytest.raises(MeasureError):
        count_error(osc, ref[:20], fb, 16)
    with pytest.raises(MeasureError):
        count_error(np.array([]), ref, fb, 16)


# Supply power

def test_power_of_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full(time.size, -5e-3)

    assert power_mw(time, current, 1.8, 10e-9, 90e-9) == pytest.approx(9.0, rel=1e-12)
    assert power_mw(time, current, 1.8, 10.05e-9, 33.33e-9) == pytest.approx(9.0, rel=1e-12)


def test_power_of_square_current():
    step = 0.1e-9
    time = np.arange(400) * step
    current = np.where((np.arange(400) // 50) % 2 == 0, -1e-3, -3e-3)

    assert power_mw(time, current, 1.8, 0.0, 300 * step) == pytest.approx(3.6, rel=1e-12)
    assert power_mw(time, current, 1.8, 20 * step, 120 * step) == pytest.approx(3.6, rel=1e-12)


def test_power_follows_voltage_waveform():
    time = np.linspace(0, 10e-9, 101)
    voltage = np.where(time < 5e-9, 1.7, 1.9)
    current = np.full(time.size, -2e-3)

    assert power_mw(time, current, voltage, 0.0, 4e-9) == pytest.approx(3.4, rel=1e-12)
    assert power_mw(time, current, voltage, 6e-9, 10e-9) == pytest.approx(3.8, rel=1e-12)


@pytest.mark.parametrize(
    "current, t_start, t_stop",
    [
        (+5e-3, 10e-9, 90e-9),
        (0.0, 10e-9, 90e-9),
        (-5e-3, -1e-9, 90e-9),
        (-5e-3, 10e-9, 101e-9),
        (-5e-3, 50e-9, 50e-9),
        (-5e-3, 60e-9, 50e-9),
        (-5e-3, 50.01e-9, 50.02e-9),
    ],
    ids=[
        "absorbed",
        "no current",
        "starts early",
        "stops late",
        "empty window",
        "reversed window",
        "no sample inside",
    ],
)
def test_power_rejects_bad_window_or_sign(current, t_start, t_stop):
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        power_mw(time, np.full(time.size, current), 1.8, t_start, t_stop)


def test_power_rejects_garbled_input():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full(time.size, -5e-3)
    with pytest.raises(MeasureError):
        power_mw(time, current[:-1], 1.8, 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        power_mw(time, np.where(time > 50e-9, np.nan, current), 1.8, 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        power_mw(time, current, float("nan"), 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        power_mw(time, current, np.full(10, 1.8), 10e-9, 90e-9)


# Reading wrdata files

def test_read_wrdata_written_file(tmp_path):
    rows = [(k * 1e-10, 0.2 * k, -1e-3 * k) for k in range(5)]
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(div_clk)", "i(vdd)"], rows)

    data = read_wrdata(path, ["v(div_clk)", "I(VDD)"])

    assert sorted(data) == ["I(VDD)", "time", "v(div_clk)"]
    assert data["time"] == pytest.approx([0, 1e-10, 2e-10, 3e-10, 4e-10])
    assert data["v(div_clk)"] == pytest.approx([0, 0.2, 0.4, 0.6, 0.8])
    assert data["I(VDD)"] == pytest.approx([0, -1e-3, -2e-3, -3e-3, -4e-3])


# Captured from ngspice-45: tran 0.5n 12n, then wrdata of v(clk), v(out) and i(vdd), where
# a 0 to 1.8 V pulse (1 ns delay, 100 ps edges, 2.4 ns flat top, 5 ns period) drives 1 kOhm
# into 1 pF and a 1.8 V source vdd feeds 10 kOhm.
def test_read_wrdata_from_ngspice():
    data = read_wrdata(CASES / "wrdata_pulse_rc.txt", ["v(clk)", "v(out)", "i(vdd)"])
    time = data["time"]

    assert time[0] == 0.0 and time[-1] == pytest.approx(12e-9)
    assert edge_times(time, data["v(clk)"], 0.9) == pytest.approx(
        [1.05e-9, 6.05e-9, 11.05e-9], abs=1e-15
    )
    assert edge_times(time, data["v(clk)"], 0.9, rising=False) == pytest.approx(
        [3.55e-9, 8.55e-9], abs=1e-15
    )
    assert 0.0 <= data["v(out)"].min() and data["v(out)"].max() < 1.8
    assert power_mw(time, data["i(vdd)"], 1.8, 1e-9, 11e-9) == pytest.approx(0.324, rel=1e-9)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(a) \n",
        " time v(a) \n 0 0 \n",
        " 0 0 \n 1e-9 1 \n 2e-9 0 \n",
        " time v(a) \n 0 0 \n 1e-9 abc \n 2e-9 0 \n",
        " time v(a) \n 0 0 \n 1e-9 1 0.5 \n 2e-9 0 \n",
        " time v(a) \n 0 0 \n 1e-9 \n 2e-9 0 \n",
        " time v(a) \n 0 0 \n 1e-9 nan \n 2e-9 0 \n",
        " time v(a) \n 0 0 \n 2e-9 1 \n 1e-9 0 \n",
    ],
    ids=[
        "empty file",
        "header only",
        "one row",
        "no header",
        "non-numeric field",
        "long row",
        "short row",
        "nan field",
        "time goes back",
    ],
)
def test_read_wrdata_rejects_garbled_file(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)"])


def test_read_wrdata_keeps_last_row_of_a_repeated_time(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) \n 0 0 \n 1e-9 0.2 \n 1e-9 0.7 \n 2e-9 1 \n")
    data = read_wrdata(path, ["v(a)"])
    assert list(data["time"]) == [0, 1e-9, 2e-9]
    assert list(data["v(a)"]) == [0, 0.7, 1]


def test_read_wrdata_rejects_missing_file_or_column(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_pulse_rc.txt", ["v(clk)", "v(div_clk)"])


# Tune path lag

def lagged_follower(lag, gain=-0.8, stop=300e-9):
    """A node that follows pump-like steps of vctrl through a first-order lag."""
    step = 1e-12
    time = np.arange(0, stop, step)
    vctrl = np.full(time.size, 0.9)
    for edge in (20e-9, 120e-9):
        rise = (time > edge) & (time < edge + 1e-9)
        vctrl[rise] += 0.013 * (time[rise] - edge) / 1e-9
        vctrl[time >= edge + 1e-9] += 0.013 * np.exp(-(time[time >= edge + 1e-9] - edge - 1e-9) / 57e-9)
    lagged = vctrl.copy()
    if lag > 0:
        for index in range(1, time.size):
            lagged[index] = lagged[index - 1] + (1 - np.exp(-step / lag)) * (vctrl[index - 1] - lagged[index - 1])
    follower = 0.6 + gain * (lagged - 0.9)
    coarse = np.arange(0, stop, 20e-12)
    return coarse, np.interp(coarse, time, vctrl), np.interp(coarse, time, follower)


@pytest.mark.parametrize("lag", [0.0, 0.6e-9, 1.5e-9])
def test_follower_lag_recovers_known_lag(lag):
    time, vctrl, follower = lagged_follower(lag)
    found, gain = follower_lag(time, vctrl, follower, np.arange(0, 4e-9, 0.1e-9), start=5e-9)
    assert found == pytest.approx(lag, abs=0.1e-9)
    assert gain == pytest.approx(-0.8, rel=0.02)


def test_follower_lag_keeps_the_sign_of_the_gain():
    time, vctrl, follower = lagged_follower(1e-9, gain=0.8)
    _, gain = follower_lag(time, vctrl, follower, np.arange(0, 4e-9, 0.1e-9))
    assert gain == pytest.approx(0.8, rel=0.02)


def test_follower_lag_fails_on_bad_input():
    time, vctrl, follower = lagged_follower(1e-9)
    lags = np.arange(0, 4e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        follower_lag(time, vctrl[:-1], follower, lags)
    with pytest.raises(MeasureError):
        follower_lag(time, vctrl, follower, np.arange(0, 0.5e-9, 0.1e-9))
    with pytest.raises(MeasureError):
        follower_lag(time, vctrl, follower, lags, start=time[-1] + 1e-9)
    with pytest.raises(MeasureError):
        follower_lag(time, np.full(time.size, 0.9), follower, lags)
    with pytest.raises(MeasureError):
        follower_lag(time, vctrl, np.where(time > 100e-9, np.nan, follower), lags)
