"""Oscillator model for the logic bench"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Header levels for the trim, in percent of vddr
STEP_PCT = 2.0

# trim_range values
LOW = 0
HIGH = 1

REQUIRED = {
    "corner": str,
    "band_anchor_code": int,
    "band_anchor_mhz": float,
    "band_step_mhz": float,
    "kvco_mhz_per_v": float,
    "vcm": float,
    "sensitivity": float,
    "null_gain": float,
    "trim_gain_low": list,
    "trim_gain_high": list,
    "drift_cold_pct": float,
    "drift_hot_pct": float,
    "sense_initial_pct": float,
    "sense_short_us": float,
    "sense_average_us": float,
}

COLD = -40.0
ROOM = 27.0
HOT = 125.0


@dataclass(frozen=True)
class Oscillator:
    corner: str
    band_anchor_code: int
    band_anchor_mhz: float
    band_step_mhz: float
    kvco_mhz_per_v: float
    vcm: float
    sensitivity: float
    null_gain: float
    trim_gain_low: tuple
    trim_gain_high: tuple
    drift_cold_pct: float
    drift_hot_pct: float
    sense_initial_pct: float
    sense_short_us: float
    sense_average_us: float
    scale: float = 1.0

    def __post_init__(self):
        if not 0 <= self.band_anchor_code <= 127:
            raise ValueError(f"band_anchor_code {self.band_anchor_code} is outside 0 to 127")
        for name in ("trim_gain_low", "trim_gain_high"):
            gains = getattr(self, name)
            if len(gains) != 3:
                raise ValueError(f"{name} needs the gains at codes 0, 8 and 15")
            if not all(math.isfinite(gain) and gain > 0 for gain in gains):
                raise ValueError(f"{name} must be positive, got {gains}")
            if not gains[0] < gains[1] < gains[2]:
                raise ValueError(f"{name} must rise with the code")
        if not all(low < high for low, high in zip(self.trim_gain_low, self.trim_gain_high)):
            raise ValueError("trim_gain_high must lie above trim_gain_low at every code")
        for name in ("band_anchor_mhz", "kvco_mhz_per_v", "vcm", "sensitivity", "null_gain",
                     "sense_short_us", "sense_average_us", "scale"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, got {value}")
        if not 0 < self.band_step_mhz < 0.05 * self.band_anchor_mhz:
            raise ValueError(f"band_step_mhz {self.band_step_mhz} is not a small positive step")

    def band_mhz(self, band):
        """Frequency of a band code at vctrl = vcm and 27 °C."""
        if not 0 <= band <= 127:
            raise ValueError(f"band {band} is outside 0 to 127")
        return self.scale * (self.band_anchor_mhz + self.band_step_mhz * (band - self.band_anchor_code))

    def trim_gain(self, trim_range):
        """Gains at codes 0, 8 and 15 of one trim range."""
        if trim_range == LOW:
            return self.trim_gain_low
        if trim_range == HIGH:
            return self.trim_gain_high
        raise ValueError(f"trim_range {trim_range} is not 0 or 1")

    def gain(self, trim, trim_range=LOW):
        """Sensing amplifier gain, linear between the codes 0, 8 and 15."""
        if not 0 <= trim <= 15:
            raise ValueError(f"trim {trim} is outside 0 to 15")
        low, middle, high = self.trim_gain(trim_range)
        if trim <= 8:
            return low + (middle - low) * trim / 8
        return middle + (high - middle) * (trim - 8) / 7

    def null_code(self, trim_range=LOW):
        """Trim code, as a real number, where the compensation gain equals the null gain."""
        low, middle, high = self.trim_gain(trim_range)
        if self.null_gain <= middle:
            return 8 * (self.null_gain - low) / (middle - low)
        return 8 + 7 * (self.null_gain - middle) / (high - middle)

    def residual(self, trim, trim_range=LOW):
        """Supply sensitivity left after compensation, in %/%."""
        return self.sensitivity * (1 - self.gain(trim, trim_range) / self.null_gain)

    def drift_pct(self, temperature):
        """Drift at a fixed band and vcm against 27 °C, quadratic through the corner runs."""
        if not COLD - 10 <= temperature <= HOT + 10:
            raise ValueError(f"temperature {temperature} °C is outside the model")
        cold = COLD - ROOM
        hot = HOT - ROOM
        quadratic = (self.drift_hot_pct / hot - self.drift_cold_pct / cold) / (hot - cold)
        linear = self.drift_cold_pct / cold - quadratic * cold
        x = temperature - ROOM
        return linear * x + quadratic * x * x

    def frequency_mhz(self, band, vctrl, trim=8, step=0, temperature=ROOM,
                      compensated=True, sensed_pct=0.0, trim_range=LOW):
        """Ring frequency.

        step is -1, 0 or +1 for the header's down, middle and up levels. A held step
        reaches the amplifiers only when compensated is true (sense_hold set, sense_short
        open). sensed_pct is the supply error that the amplifiers read from an unsettled
        vn_avg, in percent. trim_range picks the amplifiers' gain triplet.
        """
        if step not in (-1, 0, 1):
            raise ValueError(f"step {step} is not -1, 0 or +1")
        tuned = self.band_mhz(band) + self.kvco_mhz_per_v * (vctrl - self.vcm)
        supply = self.residual(trim, trim_range) if compensated else self.sensitivity
        pushed = self.sensitivity * self.gain(trim, trim_range) / self.null_gain * sensed_pct
        factor = (1 + self.drift_pct(temperature) / 100) * (1 + supply * step * STEP_PCT / 100)
        return max(tuned * factor * (1 - pushed / 100), 0.0)

    def with_changes(self, **changes):
        values = {name: getattr(self, name) for name in self.__dataclass_fields__}
        values.update(changes)
        return Oscillator(**values)


def lagged_band(level, band, span_s, tau_s, held):
    """Band code that the ring runs on after span_s, starting from level.

    The band bank's gate filter passes a new code as a first-order lag with time constant tau_s. Its
    resistor is shorted while hold is high, so the code then applies at once.
    """
    if not 0 <= band <= 127:
        raise ValueError(f"band {band} is outside 0 to 127")
    if not (math.isfinite(level) and 0 <= level <= 127):
        raise ValueError(f"band level {level} is outside 0 to 127")
    if not (math.isfinite(tau_s) and tau_s > 0):
        raise ValueError(f"filter time constant must be positive, got {tau_s}")
    if not (math.isfinite(span_s) and span_s >= 0):
        raise ValueError(f"time span must not be negative, got {span_s}")
    if held:
        return float(band)
    return band + (level - band) * math.exp(-span_s / tau_s)


def load(path):
    """Read one corner's parameters from a TOML file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from error
    values = {}
    for name, kind in REQUIRED.items():
        if name not in data:
            raise ValueError(f"{path}: missing {name}")
        value = data[name]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise ValueError(f"{path}: {name} should be {kind.__name__}, got {value!r}")
        values[name] = value
    for name in ("trim_gain_low", "trim_gain_high"):
        gains = values[name]
        if not all(isinstance(gain, (int, float)) and not isinstance(gain, bool) for gain in gains):
            raise ValueError(f"{path}: {name} should hold numbers, got {gains!r}")
        values[name] = tuple(float(gain) for gain in gains)
    unknown = set(data) - set(REQUIRED)
    if unknown:
        raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
    return Oscillator(**values)
