"""Oscillator model for the logic bench"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Header levels for the trim, in percent of vddr
STEP_PCT = 2.0

REQUIRED = {
    "corner": str,
    "band_anchor_code": int,
    "band_anchor_mhz": float,
    "band_step_mhz": float,
    "kvco_mhz_per_v": float,
    "vcm": float,
    "sensitivity": float,
    "null_gain": float,
    "trim_gain": list,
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
    trim_gain: tuple
    drift_cold_pct: float
    drift_hot_pct: float
    sense_initial_pct: float
    sense_short_us: float
    sense_average_us: float
    scale: float = 1.0

    def __post_init__(self):
        if not 0 <= self.band_anchor_code <= 127:
            raise ValueError(f"band_anchor_code {self.band_anchor_code} is outside 0 to 127")
        if len(self.trim_gain) != 3:
            raise ValueError("trim_gain needs the gains at codes 0, 8 and 15")
        if not self.trim_gain[0] < self.trim_gain[1] < self.trim_gain[2]:
            raise ValueError("trim_gain must rise with the code")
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

    def gain(self, trim):
        """Sensing amplifier gain, linear between the codes 0, 8 and 15."""
        if not 0 <= trim <= 15:
            raise ValueError(f"trim {trim} is outside 0 to 15")
        low, middle, high = self.trim_gain
        if trim <= 8:
            return low + (middle - low) * trim / 8
        return middle + (high - middle) * (trim - 8) / 7

    def null_code(self):
        """Trim code, as a real number, where the compensation gain equals the null gain."""
        low, middle, high = self.trim_gain
        if self.null_gain <= middle:
            return 8 * (self.null_gain - low) / (middle - low)
        return 8 + 7 * (self.null_gain - middle) / (high - middle)

    def residual(self, trim):
        """Supply sensitivity left after compensation, in %/%."""
        return self.sensitivity * (1 - self.gain(trim) / self.null_gain)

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
                      compensated=True, sensed_pct=0.0):
        """Ring frequency.

        step is -1, 0 or +1 for the header's down, middle and up levels. A held step
        reaches the amplifiers only when compensated is true (sense_hold set, sense_short
        open). sensed_pct is the supply error that the amplifiers read from an unsettled
        vn_avg, in percent.
        """
        if step not in (-1, 0, 1):
            raise ValueError(f"step {step} is not -1, 0 or +1")
        tuned = self.band_mhz(band) + self.kvco_mhz_per_v * (vctrl - self.vcm)
        supply = self.residual(trim) if compensated else self.sensitivity
        pushed = self.sensitivity * self.gain(trim) / self.null_gain * sensed_pct
        factor = (1 + self.drift_pct(temperature) / 100) * (1 + supply * step * STEP_PCT / 100)
        return max(tuned * factor * (1 - pushed / 100), 0.0)

    def with_changes(self, **changes):
        values = {name: getattr(self, name) for name in self.__dataclass_fields__}
        values.update(changes)
        return Oscillator(**values)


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
    values["trim_gain"] = tuple(float(gain) for gain in values["trim_gain"])
    unknown = set(data) - set(REQUIRED)
    if unknown:
        raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
    return Oscillator(**values)
