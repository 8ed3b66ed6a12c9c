"""Phase-domain loop model"""
import dataclasses
import functools
import math

import numpy as np
from scipy import optimize, signal

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15


class ModelError(ValueError):
    """Parameters that give no meaningful loop."""


@dataclasses.dataclass(frozen=True)
class Loop:
    """A type-II charge-pump loop. vctrl sees C2, the filter's R in series with C1, and any further
    series RC branches to ground, each given as (ohms, farads)."""

    kvco_hz_per_v: float
    icp_up_a: float
    icp_down_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    n: int
    f_ref_hz: float = 50e6
    reset_s: float = 300e-12
    branches: tuple = ()

    def __post_init__(self):
        for name in ("kvco_hz_per_v", "icp_up_a", "icp_down_a", "r_ohm", "c1_f", "c2_f", "f_ref_hz"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, got {value!r}")
        if self.n < 1:
            raise ModelError(f"n must be at least 1, got {self.n}")
        branches = tuple(tuple(float(value) for value in branch) for branch in self.branches)
        for branch in branches:
            if len(branch) != 2 or not all(math.isfinite(value) and value > 0 for value in branch):
                raise ModelError(f"a branch needs a positive resistance and capacitance, got {branch!r}")
        object.__setattr__(self, "branches", branches)

    @property
    def icp_a(self):
        return (self.icp_up_a + self.icp_down_a) / 2

    @property
    def f_out_hz(self):
        return self.n * self.f_ref_hz

    def series(self):
        """Every series RC branch at vctrl, the filter's own first."""
        return ((self.r_ohm, self.c1_f), *self.branches)

    def open_loop(self):
        """Open-loop gain G(s) = Icp Kvco Z(s) / (N s), with Kvco in Hz/V, as polynomials in s."""
        # Z(s) = prod(1 + s tau_k) / (s P(s)), P(s) = C2 prod(1 + s tau_k) + sum C_k prod_(j != k)(1 + s tau_j)
        gain = self.icp_a * self.kvco_hz_per_v / self.n
        factors = [np.array([r * c, 1.0]) for r, c in self.series()]
        product = np.array([1.0])
        for factor in factors:
            product = np.polymul(product, factor)
        total = self.c2_f * product
        for index, (_, c) in enumerate(self.series()):
            others = np.array([c])
            for other, factor in enumerate(factors):
                if other != index:
                    others = np.polymul(others, factor)
            total = np.polyadd(total, others)
        return gain * product, np.polymul([1.0, 0.0, 0.0], total)

    def closed_loop(self):
        """Phase transfer from reference to output, divided by N: G / (1 + G)."""
        numerator, denominator = self.open_loop()
        return numerator, np.polyadd(denominator, numerator)

    def impedance(self, frequencies):
        """Impedance at vctrl, in ohms."""
        return network_impedance(frequencies, self.c2_f, self.series())

    def transfers(self, frequencies):
        """The closed loop H = G / (1 + G) and the error transfer E = 1 / (1 + G)."""
        frequencies = np.asarray(frequencies, dtype=float)
        s = 2j * np.pi * frequencies
        gain = self.icp_a * self.kvco_hz_per_v * self.impedance(frequencies) / (self.n * s)
        return gain / (1 + gain), 1 / (1 + gain)


def network_impedance(frequencies, c2_f, series):
    """Impedance of a capacitor to ground in parallel with series RC branches, in ohms."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    admittance = s * c2_f
    for r, c in series:
        admittance = admittance + s * c / (1 + s * r * c)
    return 1 / admittance


def bandwidth_and_peaking(loop, points=4000):
    """The -3 dB closed-loop bandwidth in Hz and the peaking in dB."""
    frequencies = np.logspace(3, 9, points)
    response, _ = loop.transfers(frequencies)
    magnitude = 20 * np.log10(np.abs(response))
    below = np.nonzero(magnitude < -3.0)[0]
    if below.size == 0:
        raise ModelError("the closed loop never falls 3 dB below its low-frequency gain")
    index = below[0]
    if index == 0:
        raise ModelError("the closed loop is already 3 dB down at 1 kHz")
    # interpolate the crossing in log frequency
    low, high = magnitude[index - 1], magnitude[index]
    share = (low + 3.0) / (low - high)
    bandwidth = 10 ** (np.log10(frequencies[index - 1]) + share * np.log10(frequencies[index] / frequencies[index - 1]))
    return float(bandwidth), float(max(magnitude.max(), 0.0))


# Impedance fit

def fit_network(frequencies, impedance, extra=1, low_hz=10e3, high_hz=200e6, start=(40e3, 30e-12, 1.5e-12)):
    """R, C1, C2 and extra series RC branches fitted by least squares to a measured impedance at vctrl.

    Returns the keyword arguments of Loop that describe the impedance: r_ohm, c1_f, c2_f and branches,
    the extra branches ordered by time constant.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequencies.shape != impedance.shape or frequencies.ndim != 1:
        raise ModelError("the impedance table needs matching frequency and impedance arrays")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(impedance))):
        raise ModelError("the impedance table holds a value that is not finite")
    inside = (frequencies >= low_hz) & (frequencies <= high_hz)
    if np.count_nonzero(inside) < 4 * (3 + 2 * extra):
        raise ModelError(f"only {np.count_nonzero(inside)} points of the table lie in the fitted band")
    omega, measured = frequencies[inside], impedance[inside]

    def unpack(values):
        values = np.exp(values)
        return values[2], [(values[0], values[1]), *zip(values[3::2], values[4::2])]

    def residual(values):
        c2, series = unpack(values)
        ratio = network_impedance(omega, c2, series) / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    # Add one branch at a time, each started from a grid of time constants
    best = np.log(np.asarray(start, dtype=float))
    best = optimize.least_squares(residual, best).x
    for _ in range(extra):
        trials = []
        for r in (3e3, 30e3, 300e3, 3e6):
            for c in (0.1e-12, 1e-12):
                trial = optimize.least_squares(residual, np.concatenate([best, np.log([r, c])]))
                trials.append((trial.cost, trial.x))
        best = min(trials, key=lambda item: item[0])[1]
    c2, series = unpack(best)
    (r, c1), *branches = series
    branches = sorted(branches, key=lambda branch: branch[0] * branch[1])
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2),
            "branches": tuple((float(rb), float(cb)) for rb, cb in branches)}


def impedance_error_pct(loop, frequencies, impedance, low_hz=100e3, high_hz=20e6):
    """Largest difference of the loop's impedance from a measured one over the band, as a share of the
    measured magnitude."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    inside = (frequencies >= low_hz) & (frequencies <= high_hz)
    if np.count_nonzero(inside) < 10 or frequencies[inside][0] > low_hz * 1.3 or frequencies[inside][-1] < high_hz / 1.3:
        raise ModelError(f"the table does not cover {low_hz:.3g} to {high_hz:.3g} Hz")
    difference = np.abs(loop.impedance(frequencies[inside]) - impedance[inside]) / np.abs(impedance[inside])
    return float(100 * difference.max())


# Time domain

@functools.lru_cache(maxsize=64)
def _node_modes(loop):
    """The node equations C dx/dt = -G x + e0 I made symmetric by x = y / sqrt(C): the scale 1 / sqrt(C),
    and the eigenvalues and eigenvectors of the scaled G."""
    series = loop.series()
    capacitance = np.array([loop.c2_f, *[c for _, c in series]])
    conductance = np.zeros((capacitance.size, capacitance.size))
    for index, (r, _) in enumerate(series, start=1):
        conductance[0, 0] += 1 / r
        conductance[index, index] = 1 / r
        conductance[0, index] = conductance[index, 0] = -1 / r
    scale = 1 / np.sqrt(capacitance)
    rates, vectors = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
    return scale, rates, vectors


def _modes(loop):
    """Modes of the filter's node equations C dx/dt = -G x + e0 I, with x the voltages on C2 and on
    each branch capacitor. Returns the rates and the weights of each mode in the pump current and in
    vctrl, which are equal. The first mode is the integrator, at rate zero."""
    scale, rates, vectors = _node_modes(loop)
    if abs(rates[0]) > 1e-9 * rates[-1]:
        raise ModelError("the filter has no integrator")
    weights = vectors[0] * scale[0]
    return (0.0, *[float(rate) for rate in rates[1:]]), tuple(float(weight) for weight in weights)


@dataclasses.dataclass
class _Filter:
    """Modal state of the filter, as offsets from the preset control voltage."""

    modes: tuple = ()

    def advance(self, loop, current, duration):
        """Phase gained in cycles over a stretch of constant pump current, and the state at its end.

        Each mode z obeys dz/dt = -a z + w I and adds w z to vctrl, so between edges it is solved exactly.
        """
        rates, weights = _modes(loop)
        state = self.modes or (0.0,) * len(rates)
        integral, moved = 0.0, []
        for rate, weight, value in zip(rates, weights, state):
            drive = weight * current
            if rate == 0.0:
                integral += weight * (value * duration + drive * duration ** 2 / 2)
                moved.append(value + drive * duration)
            else:
                final = drive / rate
                decay = -math.expm1(-rate * duration)
                integral += weight * (final * duration + (value - final) * decay / rate)
                moved.append(final + (value - final) * (1 - decay))
        self.modes = tuple(moved)
        return loop.kvco_hz_per_v * integral

    def vctrl(self, loop):
        _, weights = _modes(loop)
        return sum(weight * value for weight, value in zip(weights, self.modes or (0.0,) * len(weights)))


def filter_state(loop, capacitor_offsets_v):
    """Modal state of the filter with each capacitor's voltage offset from the preset control voltage:
    C2 first, then the capacitor of each series branch in the order of Loop.series()."""
    offsets = np.asarray(capacitor_offsets_v, dtype=float)
    scale, _, vectors = _node_modes(loop)
    if offsets.shape != scale.shape or not np.all(np.isfinite(offsets)):
        raise ModelError(f"{scale.size} finite capacitor voltages are needed, got {capacitor_offsets_v!r}")
    return _Filter(tuple(float(value) for value in vectors.T @ (offsets / scale)))


def edges(loop, phase_error_s, frequency_error_hz, stop_s, reference_times=None, capacitor_offsets_v=None):
    """Reference and feedback edge times of the loop, closed at time zero by a tristate detector.

    The first reference edge is at time zero, the later ones every reference period or at the given
    reference_times, and the first feedback edge at phase_error_s. The oscillator
    runs frequency_error_hz away from N f_ref at the preset control voltage, from which the filter's
    capacitors start at capacitor_offsets_v (see filter_state), or all at zero. The detector's reset follows
    the later of its two edges by reset_s. Between edges the pump current is constant, so the filter and
    the phase are integrated exactly.
    """
    period = 1 / loop.f_ref_hz
    f0 = loop.n * loop.f_ref_hz + frequency_error_hz
    if f0 <= 0:
        raise ModelError("the preset frequency must be positive")
    state = _Filter() if capacitor_offsets_v is None else filter_state(loop, capacitor_offsets_v)
    time = min(0.0, phase_error_s)
    phase = 0.0
    next_feedback = (phase_error_s - time) * (f0 + loop.kvco_hz_per_v * state.vctrl(loop))
    if reference_times is None:
        reference_times = np.arange(0.0, stop_s + period, period)
    reference_times = np.asarray(reference_times, dtype=float)
    if reference_times[0] != 0.0 or np.any(np.diff(reference_times) <= 0):
        raise ModelError("reference edges must start at zero and rise")
    upcoming = iter([*reference_times, math.inf])
    next_reference = next(upcoming)
    up = down = False
    reset_at = math.inf
    references, feedbacks = [], []

    while time < stop_s:
        current = (loop.icp_up_a if up else 0.0) - (loop.icp_down_a if down else 0.0)
        until = min(next_reference, reset_at, stop_s)
        duration = until - time
        trial = dataclasses.replace(state)
        gained = f0 * duration + trial.advance(loop, current, duration)
        if phase + gained >= next_feedback:
            # feedback edge inside this stretch
            def short(span):
                probe = dataclasses.replace(state)
                return phase + f0 * span + probe.advance(loop, current, span) - next_feedback
            duration = optimize.brentq(short, 0.0, duration, xtol=1e-16, rtol=1e-12)
            phase += f0 * duration + state.advance(loop, current, duration)
            time += duration
            phase = next_feedback
            next_feedback += loop.n
            feedbacks.append(time)
            down = True
        else:
            state, phase, time = trial, phase + gained, until
            if time >= next_reference:
                references.append(next_reference)
                next_reference = next(upcoming)
                up = True
            if time >= reset_at:
                up = down = False
                reset_at = math.inf
        if up and down and reset_at == math.inf:
            reset_at = time + loop.reset_s
    if not feedbacks or state.vctrl(loop) != state.vctrl(loop):
        raise ModelError("the model gave no feedback edge")
    return np.array(references), np.array(feedbacks)


def phase_step(loop, phase_error_s, frequency_error_hz, cycles, capacitor_offsets_v=None):
    """Feedback minus reference edge time at each reference edge after a phase and frequency error.

    Returns the offsets in seconds, one per reference edge, starting with the first.
    """
    if cycles < 2:
        raise ModelError("at least two reference cycles are needed")
    period = 1 / loop.f_ref_hz
    references, feedbacks = edges(loop, phase_error_s, frequency_error_hz, cycles * period + period / 2,
                                  capacitor_offsets_v=capacitor_offsets_v)
    return nearest_offsets(references[:cycles], feedbacks)


def nearest_offsets(references, feedbacks):
    """Offset of each reference edge to its nearest feedback edge."""
    nearest = feedbacks[np.abs(feedbacks[None, :] - references[:, None]).argmin(axis=1)]
    return nearest - references


def agreement_pct(model_offsets, measured_offsets):
    """Largest difference of two phase-error responses as a share of the measured peak."""
    model_offsets = np.asarray(model_offsets, dtype=float)
    measured_offsets = np.asarray(measured_offsets, dtype=float)
    count = min(model_offsets.size, measured_offsets.size)
    if count < 10:
        raise ModelError(f"only {count} reference cycles to compare")
    peak = np.max(np.abs(measured_offsets[:count]))
    if peak <= 0:
        raise ModelError("the measured response has no peak")
    return float(100 * np.max(np.abs(model_offsets[:count] - measured_offsets[:count])) / peak)


# Noise

KINDS = {
    "frequency": "oscillator frequency noise, Hz^2/Hz",
    "current": "current into the vctrl node, A^2/Hz",
    "timing": "edge time at the detector inputs, s^2/Hz",
    "phase": "reference phase, rad^2/Hz at f_ref",
}


@dataclasses.dataclass(frozen=True)
class Source:
    """One noise source as a one-sided power spectral density of the quantity that its kind names."""

    name: str
    kind: str
    frequency_hz: np.ndarray
    psd: np.ndarray

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ModelError(f"noise source {self.name} has unknown kind {self.kind!r}")
        frequency = np.asarray(self.frequency_hz, dtype=float)
        psd = np.asarray(self.psd, dtype=float)
        if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
            raise ModelError(f"noise source {self.name} needs matching frequency and PSD arrays")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
            raise ModelError(f"noise source {self.name} holds a value that is not finite")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise ModelError(f"noise source {self.name} needs rising positive frequencies")
        if np.any(psd < 0):
            raise ModelError(f"noise source {self.name} has a negative PSD")
        object.__setattr__(self, "frequency_hz", frequency)
        object.__setattr__(self, "psd", psd)

    def at(self, frequencies):
        """The PSD interpolated in log-log, within the measured span only."""
        frequencies = np.asarray(frequencies, dtype=float)
        low, high = self.frequency_hz[0], self.frequency_hz[-1]
        if frequencies.min() < low * (1 - 1e-9) or frequencies.max() > high * (1 + 1e-9):
            raise ModelError(f"noise source {self.name} spans {low:.3g} to {high:.3g} Hz, "
                             f"not {frequencies.min():.3g} to {frequencies.max():.3g}")
        floor = np.maximum(self.psd, 1e-300)
        return np.exp(np.interp(np.log(frequencies), np.log(self.frequency_hz), np.log(floor)))


def resistor_source(loop, temperature_c, frequencies):
    """The filter resistor's thermal noise as a current into vctrl: 4kTR across R in series with C1."""
    frequencies = np.asarray(frequencies, dtype=float)
    kelvin = temperature_c + CELSIUS_ZERO
    s = 2j * np.pi * frequencies
    admittance = s * loop.c1_f / (1 + s * loop.r_ohm * loop.c1_f)
    psd = 4 * BOLTZMANN * kelvin * loop.r_ohm * np.abs(admittance) ** 2
    return Source("filter_resistor", "current", frequencies, psd)


def reference_source(floor_dbc, frequencies):
    """A reference whose phase noise is a flat floor, in dBc/Hz: S_phi = 2 L."""
    frequencies = np.asarray(frequencies, dtype=float)
    return Source("reference", "phase", frequencies, np.full(frequencies.shape, 2 * 10 ** (floor_dbc / 10)))


def output_phase_noise(loop, source, frequencies):
    """One-sided phase noise of the output, rad^2/Hz at N f_ref, from one source through the closed loop."""
    frequencies = np.asarray(frequencies, dtype=float)
    closed, error = loop.transfers(frequencies)
    psd = source.at(frequencies)
    if source.kind == "frequency":
        # phase = 2 pi times the integral of frequency
        return psd / frequencies ** 2 * np.abs(error) ** 2
    if source.kind == "current":
        # vctrl = Z i, then the oscillator integrates Kvco vctrl
        return psd * np.abs(loop.impedance(frequencies) * loop.kvco_hz_per_v / frequencies) ** 2 \
            * np.abs(error) ** 2
    if source.kind == "timing":
        return (2 * np.pi * loop.f_out_hz) ** 2 * psd * np.abs(closed) ** 2
    return loop.n ** 2 * psd * np.abs(closed) ** 2


def jitter_rms_s(loop, sources, low_hz=10e3, high_hz=25e6, points=2000):
    """RMS jitter of the output over the band, in seconds, and each source's share of it squared."""
    if not 0 < low_hz < high_hz:
        raise ModelError("the integration band must be positive and rising")
    if not sources:
        raise ModelError("no noise source to integrate")
    frequencies = np.logspace(np.log10(low_hz), np.log10(high_hz), points)
    shares = {}
    for source in sources:
        if source.name in shares:
            raise ModelError(f"noise source {source.name} is given twice")
        density = output_phase_noise(loop, source, frequencies)
        shares[source.name] = float(np.trapezoid(density, frequencies)) / (2 * np.pi * loop.f_out_hz) ** 2
    return math.sqrt(sum(shares.values())), shares


def gated(source, duty, flicker):
    """A current source that flows only a share of each reference period, as the pump's noise does.

    flicker is the part of the source's PSD that is flicker noise, on its frequencies. Gating by a window
    of duty d passes white noise as d, but noise far below f_ref as d squared, since only the window's
    mean d reaches baseband and its harmonics move the rest up to multiples of f_ref.
    """
    if not 0 < duty <= 1:
        raise ModelError(f"a duty of {duty!r} is outside (0, 1]")
    flicker = np.asarray(flicker, dtype=float)
    if flicker.shape != source.psd.shape or not np.all(np.isfinite(flicker)):
        raise ModelError(f"the flicker part of {source.name} does not match its PSD")
    if np.any(flicker < 0) or np.any(flicker > source.psd * (1 + 1e-9)):
        raise ModelError(f"the flicker part of {source.name} is negative or above the whole PSD")
    white = np.clip(source.psd - flicker, 0, None)
    return dataclasses.replace(source, psd=duty * white + duty ** 2 * flicker)


def branch_sources(loop, temperature_c, frequencies):
    """Thermal noise of each extra branch's resistor as a current into vctrl, one source a branch."""
    frequencies = np.asarray(frequencies, dtype=float)
    kelvin = temperature_c + CELSIUS_ZERO
    s = 2j * np.pi * frequencies
    sources = []
    for index, (r, c) in enumerate(loop.branches, start=1):
        psd = 4 * BOLTZMANN * kelvin * r * np.abs(s * c / (1 + s * r * c)) ** 2
        sources.append(Source(f"vctrl_branch{index}", "current", frequencies, psd))
    return sources


# Calibration and lock time, as the control logic runs them

@dataclasses.dataclass(frozen=True)
class Sequence:
    """Waits and windows of the control logic, in reference and divided cycles."""

    start_edges: int = 3
    bias_wait: int = 250
    band_settle: int = 25
    band_window: int = 128
    band_timeout: int = 1023
    kvco_settle: int = 200
    kvco_window: int = 512
    kvco_constant: int = 131
    cp_limit: int = 63
    trim_bits: int = 4
    trim_settle: int = 100
    trim_first_edge: int = 1
    trim_off: int = 512
    trim_on: int = 1024
    trim_timeout: int = 4095
    acquire_wait: int = 500
    lock_window: int = 64
    lock_windows: int = 4


def band_search(frequency_at_band, target_hz, bits=range(6, 1, -1), fine=0b10):
    """Binary search of band[6:2] from the top bit down. A trial bit is kept when the oscillator runs
    at or below the target. Returns the band and the frequency of each trial."""
    band, trials = fine, []
    for bit in bits:
        trial = band | (1 << bit)
        hertz = frequency_at_band(trial)
        trials.append((trial, hertz))
        if hertz <= target_hz:
            band = trial
    return band, trials


def kvco_counts(f_low_hz, f_high_hz, n, sequence=Sequence(), f_ref_hz=50e6):
    """Divided cycles counted over the Kvco window with vctrl held low and high."""
    window = sequence.kvco_window / f_ref_hz
    return math.floor(f_low_hz / n * window), math.floor(f_high_hz / n * window)


def pump_code(count_low, count_high, sequence=Sequence()):
    """cp_code = round(16 C / delta), as the logic divides it, and whether the count sets cal_fail."""
    delta = count_high - count_low
    fail = count_low > sequence.kvco_window or count_high < sequence.kvco_window
    if delta <= 0:
        return sequence.cp_limit, True
    quotient = (32 * sequence.kvco_constant + delta) // (2 * delta)
    if quotient > sequence.cp_limit:
        return sequence.cp_limit, True
    if quotient == 0:
        return 1, True
    return quotient, fail


def divide_cycles(count_low, count_high, sequence=Sequence()):
    """Reference cycles of the pump code's division: one a unit of the quotient and one to leave.

    The quotient stops one past cp_limit, and a count with no rise skips the division.
    """
    delta = count_high - count_low
    if delta <= 0:
        return 1
    quotient = (32 * sequence.kvco_constant + delta) // (2 * delta)
    return min(quotient, sequence.cp_limit + 1) + 1


def calibration_steps(n, trials_hz, band_hz, counts=None, sequence=Sequence(), f_ref_hz=50e6):
    """Reference cycles of each step from the release of reset to the loop's closing.

    trials_hz are the oscillator frequencies of the band search's trials and band_hz that of the chosen
    band, all at vcm. A count of divided cycles ends on the first reference edge after its last divided
    edge, or at its time-out. counts are the two Kvco counts; without them the division takes its
    longest. Returns (name, cycles) pairs in the logic's order.
    """
    if len(trials_hz) != 5:
        raise ModelError(f"the band search takes five trials, got {len(trials_hz)}")
    if min(*trials_hz, band_hz) <= 0:
        raise ModelError("every trial and the chosen band need a positive frequency")

    def counted(divided, hertz, timeout):
        return min(math.ceil(divided * n * f_ref_hz / hertz), timeout)

    steps = [("reset release", sequence.start_edges), ("bias", sequence.bias_wait)]
    for index, hertz in enumerate(trials_hz):
        steps.append((f"band trial {index + 1}", sequence.band_settle
                      + counted(sequence.band_window, hertz, sequence.band_timeout)))
    steps.append(("Kvco count", 2 * (sequence.kvco_settle + sequence.kvco_window)))
    if counts is None:
        steps.append(("pump code", sequence.cp_limit + 2))
    else:
        steps.append(("pump code", divide_cycles(*counts, sequence)))
    windows = sequence.trim_first_edge + 2 * sequence.trim_off + sequence.trim_on
    for bit in range(sequence.trim_bits):
        steps.append((f"trim bit {bit + 1}", sequence.trim_settle
                      + counted(windows, band_hz, sequence.trim_timeout)))
    steps.append(("acquire", sequence.acquire_wait))
    return steps


def lock_time_s(loop, trials_hz, band_hz, initial_phase_s, sequence=Sequence(), counts=None):
    """Time from the release of reset to locked, with the steps of calibration_steps.

    The loop closes from vcm, and lock is declared after the given number of consecutive windows whose
    divided count is within one of the window, from the loop's own edges. The first reference edge is
    taken a whole cycle after the release of reset, so the time is up to one cycle long.
    """
    period = 1 / loop.f_ref_hz
    steps = calibration_steps(loop.n, trials_hz, band_hz, counts, sequence, loop.f_ref_hz)
    closed_at = sum(cycles for _, cycles in steps) * period

    # acquire from vcm, then windows of divided edges against reference cycles
    windows = 4 * sequence.lock_windows
    stop = (sequence.acquire_wait + windows * sequence.lock_window + 1) * period
    references, feedbacks = edges(loop, initial_phase_s, band_hz - loop.n * loop.f_ref_hz, stop)
    start = sequence.acquire_wait * period
    run = 0
    for window in range(windows):
        begin = start + window * sequence.lock_window * period
        end = begin + sequence.lock_window * period
        count = int(np.count_nonzero((feedbacks >= begin) & (feedbacks < end)))
        run = run + 1 if abs(count - sequence.lock_window) <= 1 else 0
        if run == sequence.lock_windows:
            return closed_at - start + end
    raise ModelError(f"no lock within {windows} windows of the loop closing")


def trim_counts(f_down_hz, f_up_hz, n, sequence=Sequence(), f_ref_hz=50e6):
    """The trim's on-less-off count in half reference cycles over every phase of its window edges.

    The logic stamps four edges to half a reference cycle: the start, the end of the first off window,
    the end of the on window and the end of the second off window, and takes twice the on window less
    the whole run. The phase of the stamps against the windows decides each rounding, so the count takes
    a few values as that phase moves. Returns the smallest and the largest, and the exact difference.
    """
    if min(f_down_hz, f_up_hz) <= 0 or n < 1:
        raise ModelError("the trim count needs positive frequencies and divide ratio")
    half = 2 * f_ref_hz
    off = sequence.trim_off * n / f_down_hz * half
    on = sequence.trim_on * n / f_up_hz * half
    edges = np.array([0.0, off, off + on, 2 * off + on])
    weights = np.array([1, -2, 2, -1])

    # Sample the phase between the points where one stamp's rounding changes
    breaks = np.sort(np.mod(-edges, 1.0))
    middles = (breaks + np.roll(breaks, -1) + np.array([0, 0, 0, 1])) / 2
    counts = [int(weights @ np.floor(edges + np.mod(phase, 1.0))) for phase in middles]
    return min(counts), max(counts), float(weights @ edges)


def trim_search(count_at, bits=4):
    """The logic's binary search of the sensing gain trim, from code 8 down.

    count_at(code) gives the on-less-off count of a trial code: negative when a step up of vddr raises
    the frequency, so the compensation is short and the bit is kept. The search always takes four
    windows: it ends on the nearer of the last kept and cleared codes, and never counts code 0, whose
    count is taken as c1 - (c4 - c1) / 3 from codes 1 and 4. Returns the kept code, whether the trim
    saturated, and the count of each trial code.
    """
    top = (1 << bits) - 1
    mask = 1 << (bits - 1)
    trim = mask
    kept_count = cleared_count = second_count = 0
    counts = {}
    while True:
        measured = count_at(trim)
        counts[trim] = measured
        kept = trim if measured < 0 else trim & ~mask
        low = measured if measured < 0 else kept_count
        high = measured if measured >= 0 else cleared_count
        if measured < 0:
            kept_count = measured
        else:
            cleared_count = measured
        if mask == 1 << (bits - 2):
            second_count = measured
        if mask == 1:
            if kept == top:
                return top, True, counts
            if kept != 0:
                return kept + int(low + high < 0), False, counts
            return int(7 * measured < second_count), 4 * measured > second_count, counts
        trim = kept | (mask >> 1)
        mask >>= 1
