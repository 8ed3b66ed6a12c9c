"""Phase-domain loop model"""
import dataclasses
import math

import numpy as np
from scipy import optimize, signal

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15


class ModelError(ValueError):
    """Parameters that give no meaningful loop."""


@dataclasses.dataclass(frozen=True)
class Loop:
    """A type-II charge-pump loop with a second-order passive filter."""

    kvco_hz_per_v: float
    icp_up_a: float
    icp_down_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    n: int
    f_ref_hz: float = 50e6
    reset_s: float = 300e-12

    def __post_init__(self):
        for name in ("kvco_hz_per_v", "icp_up_a", "icp_down_a", "r_ohm", "c1_f", "c2_f", "f_ref_hz"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, got {value!r}")
        if self.n < 1:
            raise ModelError(f"n must be at least 1, got {self.n}")

    @property
    def icp_a(self):
        return (self.icp_up_a + self.icp_down_a) / 2

    @property
    def f_out_hz(self):
        return self.n * self.f_ref_hz

    def open_loop(self):
        """Open-loop gain G(s) = Icp Kvco Z(s) / (N s), with Kvco in Hz/V, as polynomials in s."""
        r, c1, c2 = self.r_ohm, self.c1_f, self.c2_f
        # Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
        gain = self.icp_a * self.kvco_hz_per_v / self.n
        numerator = gain * np.array([r * c1, 1.0])
        denominator = np.polymul([c1 + c2, 0.0, 0.0], [r * c1 * c2 / (c1 + c2), 1.0])
        return numerator, denominator

    def closed_loop(self):
        """Phase transfer from reference to output, divided by N: G / (1 + G)."""
        numerator, denominator = self.open_loop()
        return numerator, np.polyadd(denominator, numerator)

    def impedance(self, frequencies):
        """Filter impedance at vctrl, in ohms."""
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        r, c1, c2 = self.r_ohm, self.c1_f, self.c2_f
        return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))

    def transfers(self, frequencies):
        """The closed loop H = G / (1 + G) and the error transfer E = 1 / (1 + G)."""
        numerator, denominator = self.open_loop()
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        gain = np.polyval(numerator, s) / np.polyval(denominator, s)
        return gain / (1 + gain), 1 / (1 + gain)


def bandwidth_and_peaking(loop, points=4000):
    """The -3 dB closed-loop bandwidth in Hz and the peaking in dB."""
    numerator, denominator = loop.closed_loop()
    frequencies = np.logspace(3, 9, points)
    _, response = signal.freqs(numerator, denominator, worN=2 * math.pi * frequencies)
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


# Time domain

@dataclasses.dataclass
class _Filter:
    """Charge on C1 + C2 and voltage across R, as offsets from the preset control voltage."""

    charge: float = 0.0
    across: float = 0.0

    def advance(self, loop, current, duration):
        """Phase gained in cycles over a stretch of constant pump current, and the state at its end.

        With Q the charge on C1 + C2 and u the voltage across R, dQ/dt = I and du/dt = I/C2 - u/tau with
        tau = R C1 C2 / (C1 + C2), and vctrl = (Q + C1 u) / (C1 + C2).
        """
        r, c1, c2 = loop.r_ohm, loop.c1_f, loop.c2_f
        tau = r * c1 * c2 / (c1 + c2)
        final = current * r * c1 / (c1 + c2)
        decay = math.exp(-duration / tau)
        charge_integral = self.charge * duration + current * duration ** 2 / 2
        across_integral = final * duration + (self.across - final) * tau * (1 - decay)
        self.charge += current * duration
        self.across = final + (self.across - final) * decay
        return loop.kvco_hz_per_v * (charge_integral + c1 * across_integral) / (c1 + c2)

    def vctrl(self, loop):
        return (self.charge + loop.c1_f * self.across) / (loop.c1_f + loop.c2_f)


def edges(loop, phase_error_s, frequency_error_hz, stop_s, reference_times=None):
    """Reference and feedback edge times of the loop, closed at time zero by a tristate detector.

    The first reference edge is at time zero, the later ones every reference period or at the given
    reference_times, and the first feedback edge at phase_error_s. The oscillator
    runs frequency_error_hz away from N f_ref at the preset control voltage. The detector's reset follows
    the later of its two edges by reset_s. Between edges the pump current is constant, so the filter and
    the phase are integrated exactly.
    """
    period = 1 / loop.f_ref_hz
    f0 = loop.n * loop.f_ref_hz + frequency_error_hz
    if f0 <= 0:
        raise ModelError("the preset frequency must be positive")
    state = _Filter()
    time = min(0.0, phase_error_s)
    phase = 0.0
    next_feedback = (phase_error_s - time) * f0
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


def phase_step(loop, phase_error_s, frequency_error_hz, cycles):
    """Feedback minus reference edge time at each reference edge after a phase and frequency error.

    Returns the offsets in seconds, one per reference edge, starting with the first.
    """
    if cycles < 2:
        raise ModelError("at least two reference cycles are needed")
    period = 1 / loop.f_ref_hz
    references, feedbacks = edges(loop, phase_error_s, frequency_error_hz, cycles * period + period / 2)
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


def gated(source, duty):
    """A current source that flows only a share of each reference period, as the pump's noise does."""
    if not 0 < duty <= 1:
        raise ModelError(f"a duty of {duty!r} is outside (0, 1]")
    return dataclasses.replace(source, psd=source.psd * duty)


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
