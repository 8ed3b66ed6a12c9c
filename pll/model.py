"""Phase-domain loop model"""
import dataclasses
import math

import numpy as np
from scipy import signal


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


def phase_step(loop, phase_error_s, frequency_error_hz, cycles, step_s=2e-12):
    """Feedback minus reference edge time at each reference edge after a phase and frequency error.

    The pump turns on with a reference edge due phase_error_s before the next feedback edge, and the
    oscillator runs frequency_error_hz away from N f_ref at the preset control voltage. The detector is a
    tristate one whose reset follows the later edge by reset_s. Returns the offsets in seconds, one per
    reference edge, starting with the first.
    """
    if cycles < 2:
        raise ModelError("at least two reference cycles are needed")
    period = 1 / loop.f_ref_hz
    r, c1, c2 = loop.r_ohm, loop.c1_f, loop.c2_f
    f0 = loop.n * loop.f_ref_hz + frequency_error_hz
    if f0 <= 0:
        raise ModelError("the preset frequency must be positive")

    # state: control voltage and C1 voltage as offsets from the preset, output phase in cycles
    # start before whichever edge comes first
    control, zero, phase = 0.0, 0.0, 0.0
    time = min(0.0, phase_error_s) - step_s
    reference_due = 0.0
    feedback_due_cycles = (phase_error_s - time) * f0
    up = down = False
    reset_at = None
    offsets = []
    last_reference = None
    stop = cycles * period + period / 2

    while time < stop:
        frequency = f0 + loop.kvco_hz_per_v * control
        step = step_s
        current = (loop.icp_up_a if up else 0.0) - (loop.icp_down_a if down else 0.0)
        # filter
        through = (control - zero) / r
        control += step * (current - through) / c2
        zero += step * through / c1
        before = phase
        phase += frequency * step
        time += step

        # reference edge
        if time >= reference_due:
            up = True
            last_reference = reference_due
            reference_due += period
        # feedback edge, interpolated within the step
        if phase >= feedback_due_cycles:
            crossing = time - step * (phase - feedback_due_cycles) / (phase - before)
            down = True
            feedback_due_cycles += loop.n
            if last_reference is not None:
                offsets.append((last_reference, crossing))
        if up and down and reset_at is None:
            reset_at = time + loop.reset_s
        if reset_at is not None and time >= reset_at:
            up = down = False
            reset_at = None

    return _pair(offsets, cycles, period)


def _pair(pairs, cycles, period):
    """Offsets of each reference edge to its nearest feedback edge."""
    references = np.arange(cycles) * period
    feedback = np.array([edge for _, edge in pairs])
    if feedback.size == 0:
        raise ModelError("the model gave no feedback edge")
    nearest = feedback[np.abs(feedback[None, :] - references[:, None]).argmin(axis=1)]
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
