"""Loop bench measurements."""

import dataclasses
import math
import numbers
from pathlib import Path

import numpy as np
from scipy import signal


class MeasureError(ValueError):
    """A waveform or edge list that cannot give a trustworthy figure."""


def _series(name, values, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _increasing(name, values, minimum=2):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise MeasureError(f"{name} does not increase after index {index}")
    return array


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value!r}")
    return float(value)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise MeasureError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def _nearest(edges, times):
    """The edge nearest to each of times, the later one on a tie."""
    after = np.clip(np.searchsorted(edges, times), 0, edges.size - 1)
    before = np.clip(after - 1, 0, edges.size - 1)
    return np.where(np.abs(edges[after] - times) <= np.abs(edges[before] - times), edges[after], edges[before])


def read_wrdata(path, names):
    """Read vectors from an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames, so that its
    first line names the columns and its first column is time. Names match the
    header exactly, apart from case (ngspice writes them in lower case), for
    example "v(div_clk)" or "i(vdd)". Returns a dict of name to array that
    always holds "time".
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    # Parse the header
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path} is empty")
    header = [field.lower() for field in lines[0].split()]
    if header[0] != "time":
        raise MeasureError(
            f"{path} does not start with a time column (write it with "
            f"wr_singlescale and wr_vecnames)"
        )

    # Map the requested names to columns
    columns = {}
    for name in names:
        if name.lower() == "time":
            continue
        matches = [i for i, field in enumerate(header) if field == name.lower()]
        if not matches:
            raise MeasureError(f"{path} has no column {name!r} (columns: {' '.join(header)})")
        if len(matches) > 1:
            raise MeasureError(f"{path} has more than one column {name!r}")
        columns[name] = matches[0]

    # Split the rows and check their widths
    rows = [line.split() for line in lines[1:]]
    while rows and not rows[-1]:
        rows.pop()
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, at least 2 needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(
                f"{path} line {number} has {len(row)} fields, the header has {len(header)}"
            )

    # Convert to numbers
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for field in row:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(
                        f"{path} line {number} has a non-numeric field {field!r}"
                    ) from None
        raise
    if not np.all(np.isfinite(table)):
        number = int(np.argmax(~np.all(np.isfinite(table), axis=1))) + 2
        raise MeasureError(f"{path} line {number} has a non-finite value")

    # Keep the last of rows that share a time, as ngspice writes at a breakpoint
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        number = int(np.argmax(steps < 0)) + 3
        raise MeasureError(f"{path} line {number} goes back in time")
    table = table[np.append(steps > 0, True)]

    result = {"time": _increasing(f"time in {path}", table[:, 0])}
    for name, column in columns.items():
        result[name] = table[:, column]
    return result


def edge_times(time, values, level, rising=True, hysteresis=0.0):
    """Times where values cross level, linearly interpolated between samples.

    With hysteresis, a rising crossing counts only once the signal has been at
    or below level - hysteresis since the previous crossing (at or above
    level + hysteresis for a falling one), so ringing near the level gives one
    edge. Returns an empty array when the signal never crosses.
    """
    time = _increasing("time", time)
    values = _series("values", values)
    if values.size != time.size:
        raise MeasureError(f"values has {values.size} samples, time has {time.size}")
    level = _number("level", level)
    hysteresis = _number("hysteresis", hysteresis)
    if hysteresis < 0:
        raise MeasureError(f"hysteresis must not be negative, got {hysteresis}")

    # Treat a falling edge as a rising edge of the negated signal
    if not rising:
        values = -values
        level = -level

    # Find every upward crossing of the level
    below = values < level
    candidates = np.flatnonzero(below[:-1] & ~below[1:])

    # Keep those armed since the previous crossing
    if hysteresis > 0 and candidates.size:
        index = np.arange(values.size)
        armed = np.where(values <= level - hysteresis, index, -1)
        last_armed = np.maximum.accumulate(armed)
        previous = np.concatenate(([-1], candidates[:-1]))
        candidates = candidates[last_armed[candidates] > previous]

    # Interpolate between the two samples around each crossing
    before = values[candidates]
    after = values[candidates + 1]
    fraction = (level - before) / (after - before)
    return time[candidates] + fraction * (time[candidates + 1] - time[candidates])


def lock_error_ps(ref_edges, fb_edges, cycles=20):
    """Largest offset between the last reference edges and the feedback, in ps.

    Each of the last `cycles` reference rising edges is paired with its nearest
    feedback rising edge, which must lie within half a reference period.
    """
    cycles = _count("cycles", cycles)
    ref_edges = _increasing("reference edges", ref_edges, minimum=cycles + 1)
    fb_edges = _increasing("feedback edges", fb_edges, minimum=1)

    # Take the reference period over the window
    period = float(np.median(np.diff(ref_edges[-(cycles + 1):])))
    window = ref_edges[-cycles:]

    # Pair each reference edge with its nearest feedback edge
    offsets = _nearest(fb_edges, window) - window

    # Reject a reference edge left without feedback
    lost = np.flatnonzero(np.abs(offsets) > period / 2)
    if lost.size:
        edge = window[lost[0]]
        raise MeasureError(
            f"no feedback edge within half a reference period of the reference "
            f"edge at {edge:.6g} s"
        )
    return float(np.max(np.abs(offsets)) * 1e12)


@dataclasses.dataclass(frozen=True)
class SettledLock:
    """A lock transient's settled offset, with its exponential tail removed (every time in s)."""

    static_s: float
    tail_s: float
    residual_s: float
    error_s: float
    raw_s: float
    edges: int


def slow_time_constant(numerator, denominator):
    """Time constant in s of the closed loop's real pole nearest its real zero.

    numerator and denominator are the closed loop's polynomials in s, highest power first. In a type-II
    loop the filter's zero at -1/(R C1) leaves a real pole near it, and that pole's tail settles last.
    """
    numerator = _series("numerator", numerator)
    denominator = _series("denominator", denominator, minimum=3)

    def real(roots):
        return [root.real for root in roots if abs(root.imag) <= 1e-6 * abs(root) and root.real < 0]

    zeros = real(np.roots(numerator))
    poles = real(np.roots(denominator))
    if not zeros:
        raise MeasureError("the closed loop has no real zero in the left half-plane")
    if not poles:
        raise MeasureError("the closed loop has no real stable pole")
    zero = max(zeros)
    pole = min(poles, key=lambda root: abs(root - zero))
    return float(-1 / pole)


def settled_lock(times, offsets, tau, span=1e-6, cycles=20):
    """Settled offset of a lock transient whose last tail decays with a known time constant.

    offsets (feedback less reference, in s) at the reference edge times are fitted over the last span
    seconds by A + B exp(-(t - t0) / tau), with t0 the first edge in the span and tau fixed, since a free
    tau scatters far more than A does. Returns A, B, the rms residual, the largest |A + residual| over the
    last `cycles` edges and the largest |offset| over the same edges. Every offset in the span must lie
    within half a reference period.
    """
    cycles = _count("cycles", cycles)
    times = _increasing("edge times", times, minimum=cycles + 1)
    offsets = _series("offsets", offsets)
    if offsets.size != times.size:
        raise MeasureError(f"offsets has {offsets.size} values, edge times has {times.size}")
    tau = _number("tau", tau)
    span = _number("span", span)
    if tau <= 0 or span <= 0:
        raise MeasureError(f"tau {tau:.6g} s and span {span:.6g} s must be positive")

    # Take the edges of the span
    if times[-1] - times[0] < span:
        raise MeasureError(f"the edges cover {times[-1] - times[0]:.6g} s, less than the fit's span {span:.6g} s")
    inside = times >= times[-1] - span
    if np.sum(inside) < max(cycles, 10):
        raise MeasureError(f"{int(np.sum(inside))} edges in the fit's span, at least {max(cycles, 10)} needed")
    times, offsets = times[inside], offsets[inside]
    period = float(np.median(np.diff(times)))
    if np.any(np.abs(offsets) > period / 2):
        raise MeasureError("an offset in the fit's span exceeds half a reference period")

    # Fit the settled value and the tail
    decay = np.exp(-(times - times[0]) / tau)
    design = np.column_stack([np.ones(times.size), decay])
    solution, _, rank, _ = np.linalg.lstsq(design, offsets, rcond=None)
    if rank < 2:
        raise MeasureError("the settled value and the tail cannot be told apart")
    static, tail = (float(value) for value in solution)
    residual = offsets - design @ solution

    # Read the last cycles with the tail removed
    settled = static + residual[-cycles:]
    return SettledLock(static_s=static, tail_s=tail, residual_s=float(np.sqrt(np.mean(residual ** 2))),
                       error_s=float(np.max(np.abs(settled))), raw_s=float(np.max(np.abs(offsets[-cycles:]))),
                       edges=int(times.size))


def count_error(osc_edges, ref_edges, fb_edges, n, cycles=20):
    """Oscillator edges counted over the last `cycles` reference periods, less cycles x n.

    Each reference edge is paired with its nearest feedback edge within half a
    reference period. The window runs between the feedback edges paired with
    the last reference edge that has a partner and the reference edge `cycles`
    periods before it, so that a phase error that changes sign inside the
    window does not move an end by a whole feedback period. The oscillator
    edges must reach past both ends. Returns the absolute difference, because
    a divider that is off by one in either direction is equally wrong.
    """
    n = _count("n", n)
    cycles = _count("cycles", cycles)
    osc_edges = _increasing("oscillator edges", osc_edges, minimum=1)
    ref_edges = _increasing("reference edges", ref_edges, minimum=cycles + 1)
    fb_edges = _increasing("feedback edges", fb_edges, minimum=1)
    period = float(np.median(np.diff(ref_edges)))

    # Pair every reference edge with its nearest feedback edge
    nearest = _nearest(fb_edges, ref_edges)
    paired = np.abs(nearest - ref_edges) <= period / 2

    # Close the window on the last paired reference edge
    if not np.any(paired):
        raise MeasureError("no reference edge has a feedback edge within half a period")
    last = int(np.flatnonzero(paired)[-1])
    first = last - cycles
    if first < 0:
        raise MeasureError(
            f"{last + 1} reference edges up to the last paired one, {cycles + 1} needed"
        )
    if not paired[first]:
        raise MeasureError(
            f"the reference edge at {ref_edges[first]:.6g} s has no feedback edge within half a period"
        )
    start, stop = nearest[first], nearest[last]
    if osc_edges[0] > start or osc_edges[-1] < stop:
        raise MeasureError(
            f"oscillator edges span {osc_edges[0]:.6g} to {osc_edges[-1]:.6g} s, "
            f"the window {start:.6g} to {stop:.6g} s"
        )

    # Count oscillator edges in (start, stop]
    count = int(np.searchsorted(osc_edges, stop, side="right")
                - np.searchsorted(osc_edges, start, side="right"))
    return abs(count - cycles * n)


def power_mw(time, current, voltage, t_start, t_stop):
    """Average power that a supply delivers over [t_start, t_stop], in mW.

    current is the branch current of the supply's voltage source, which ngspice
    gives as negative while the source delivers power. voltage is a number or
    an array on the same time points.
    """
    time = _increasing("time", time)
    current = _series("current", current)
    if current.size != time.size:
        raise MeasureError(f"current has {current.size} samples, time has {time.size}")
    if np.ndim(voltage) == 0:
        voltage = np.full(time.size, _number("voltage", voltage))
    else:
        voltage = _series("voltage", voltage)
        if voltage.size != time.size:
            raise MeasureError(f"voltage has {voltage.size} samples, time has {time.size}")
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)

    # Check the window against the data
    if t_stop <= t_start:
        raise MeasureError(f"window {t_start:.6g} to {t_stop:.6g} s is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(
            f"window {t_start:.6g} to {t_stop:.6g} s lies outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    inside = (time > t_start) & (time < t_stop)
    if not np.any(inside):
        raise MeasureError(f"window {t_start:.6g} to {t_stop:.6g} s holds no sample")

    # Integrate delivered power, with the ends interpolated
    delivered = -current * voltage
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    power = np.interp(points, time, delivered)
    energy = np.sum((power[1:] + power[:-1]) * np.diff(points)) / 2
    average = energy / (t_stop - t_start) * 1e3
    if not average > 0:
        raise MeasureError(
            f"supply delivers no power ({average:.6g} mW): check the source and "
            f"the sign of its current"
        )
    return float(average)


def follower_lag(time, source, follower, lags, start=None):
    """First-order lag from a source waveform to a node that follows it.

    The follower is fitted as a + b x (source through a first-order lag) by
    least squares on a uniform grid, from `start` on, for each lag in `lags`,
    and the lag with the smallest residual wins. Returns the lag in s and the
    gain b. A best lag at either end of `lags` is an error, since the true lag
    may then lie outside them, unless it is a first lag of zero.
    """
    time = _increasing("time", time, minimum=20)
    source = _series("source", source)
    follower = _series("follower", follower)
    if source.size != time.size or follower.size != time.size:
        raise MeasureError(f"source has {source.size} and follower {follower.size} samples, time has {time.size}")
    lags = _increasing("lags", lags, minimum=3)
    if lags[0] < 0:
        raise MeasureError("lags must not be negative")
    start = time[0] if start is None else _number("start", start)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.6g} s lies outside the waveforms")

    # Resample on a uniform grid
    step = 5e-12
    grid = np.arange(time[0], time[-1], step)
    if grid.size < 100:
        raise MeasureError("the waveforms are too short to fit a lag")
    driven = np.interp(grid, time, source)
    observed = np.interp(grid, time, follower)
    used = grid >= start
    if np.ptp(driven[used]) <= 0:
        raise MeasureError("the source does not move after start")

    residuals = []
    gains = []
    for lag in lags:
        # Filter and fit a and b
        if lag > 0:
            weight = 1 - np.exp(-step / lag)
            lagged = driven[0] + signal.lfilter([0.0, weight], [1.0, weight - 1.0], driven - driven[0])
        else:
            lagged = driven
        design = np.column_stack([np.ones(int(np.sum(used))), lagged[used]])
        solution, _, _, _ = np.linalg.lstsq(design, observed[used], rcond=None)
        residuals.append(float(np.sum((design @ solution - observed[used]) ** 2)))
        gains.append(float(solution[1]))
    best = int(np.argmin(residuals))
    if best == len(lags) - 1 or (best == 0 and lags[0] > 0):
        raise MeasureError(f"the best lag lies at the end of the range ({lags[best]:.3g} s)")
    return float(lags[best]), gains[best]


def _tone_columns(time, tones_hz, centre, integrated):
    """Design columns of a constant, a slope and a sine and cosine of each tone, each started at time 0.

    integrated gives the columns of the integral instead, less the constant, for a fit to phase."""
    offset = time - centre
    if integrated:
        columns = [offset, offset ** 2 / 2]
    else:
        columns = [np.ones_like(time), offset]
    for hertz in tones_hz:
        omega = 2 * np.pi * hertz
        if integrated:
            columns += [-np.cos(omega * time) / omega, np.sin(omega * time) / omega]
        else:
            columns += [np.sin(omega * time), np.cos(omega * time)]
    return columns


def _solve(columns, observed):
    """Least squares with each column scaled to unit norm."""
    design = np.column_stack(columns)
    scale = np.linalg.norm(design, axis=0)
    if np.any(scale == 0):
        raise MeasureError("a fitted column is empty")
    solution, _, rank, _ = np.linalg.lstsq(design / scale, observed, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("the tones cannot be told apart over this span")
    solution = solution / scale
    return solution, observed - design @ solution


def _check_tones(tones_hz, span):
    tones = [_number("tone", hertz) for hertz in tones_hz]
    if not tones or min(tones) <= 0:
        raise MeasureError("the fit needs one or more tones of positive frequency")
    if len(set(tones)) != len(tones):
        raise MeasureError("each tone must be given once")
    if span * min(tones) < 0.99:
        raise MeasureError(f"a span of {span * 1e6:.3g} us holds under one period of {min(tones) / 1e3:.4g} kHz")
    return tones


def tone_frequency_fit(crossings, tones_hz, minimum=100):
    """Tones of an oscillator's instantaneous frequency, from the times of its crossings.

    The instantaneous frequency is taken as f0 + s (t - tc) + the sum over the tones of a sin(w t) +
    b cos(w t), each tone starting at time 0. Each list in crossings holds one crossing a cycle (a ring
    gives one list for each of its node pairs and directions), and the model's integral, with a phase of
    its own for each list, is fitted to the cycle count at every crossing. Returns f0, the slope s, the
    complex amplitude b - j a of each tone in Hz, and the rms residual in seconds.
    """
    if not crossings:
        raise MeasureError("the fit needs at least one list of crossings")
    lists = [_increasing(f"crossing list {number}", times, minimum) for number, times in enumerate(crossings)]
    start = min(times[0] for times in lists)
    stop = max(times[-1] for times in lists)
    tones = _check_tones(tones_hz, stop - start)
    for number, times in enumerate(lists):
        if times[0] - start > 0.1 * (stop - start) or stop - times[-1] > 0.1 * (stop - start):
            raise MeasureError(f"crossing list {number} does not cover the span of the others")
        periods = np.diff(times)
        if np.max(periods) > 1.5 * np.median(periods) or np.min(periods) < 0.5 * np.median(periods):
            raise MeasureError(f"crossing list {number} skips or doubles a cycle")

    # Fit every list together, each with its own phase
    time = np.concatenate(lists)
    cycles = np.concatenate([np.arange(times.size, dtype=float) for times in lists])
    centre = (start + stop) / 2
    phases = [np.concatenate([np.full(other.size, float(number == index)) for index, other in enumerate(lists)])
              for number in range(len(lists))]
    solution, residual = _solve(phases + _tone_columns(time, tones, centre, True), cycles)
    f0, slope = solution[len(lists)], solution[len(lists) + 1]
    if not f0 > 0:
        raise MeasureError("the crossings give no positive frequency")
    terms = solution[len(lists) + 2:]
    amplitudes = [complex(terms[2 * index + 1], -terms[2 * index]) for index in range(len(tones))]
    return float(f0), float(slope), amplitudes, float(np.sqrt(np.mean(residual ** 2)) / f0)


def tone_level_fit(time, values, tones_hz):
    """Tones of a sampled waveform: mean, slope and the complex amplitude b - j a of each tone, for
    values = mean + slope (t - tc) + the sum of a sin(w t) + b cos(w t). The samples are weighted by the
    time each stands for, so that a simulator's uneven steps do not bias the fit."""
    time = _increasing("time", time, minimum=100)
    values = _series("values", values, minimum=100)
    if values.size != time.size:
        raise MeasureError(f"values has {values.size} samples, time has {time.size}")
    tones = _check_tones(tones_hz, time[-1] - time[0])
    weight = np.sqrt(np.gradient(time))
    columns = [column * weight for column in _tone_columns(time, tones, (time[0] + time[-1]) / 2, False)]
    solution, _ = _solve(columns, values * weight)
    amplitudes = [complex(solution[2 + 2 * index + 1], -solution[2 + 2 * index]) for index in range(len(tones))]
    return float(solution[0]), float(solution[1]), amplitudes


def supply_sensitivities(crossings, time, supply, tones_hz):
    """Relative frequency deviation against relative supply deviation at each tone, in %/%, with its
    phase in degrees (0 when the frequency rises with the supply). Returns the list of (sensitivity,
    phase), f0 and the fit's rms residual in seconds."""
    f0, _, frequency_tones, residual = tone_frequency_fit(crossings, tones_hz)
    mean, _, supply_tones = tone_level_fit(time, supply, tones_hz)
    if not mean > 0:
        raise MeasureError("the supply has no positive mean")
    found = []
    for hertz, moved, ripple in zip(tones_hz, frequency_tones, supply_tones):
        if abs(ripple) < 1e-6 * mean:
            raise MeasureError(f"the supply carries no tone at {hertz / 1e3:.4g} kHz")
        ratio = (moved / f0) / (ripple / mean)
        found.append((abs(ratio), float(np.degrees(np.angle(ratio)))))
    return found, f0, residual
