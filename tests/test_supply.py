"""Supply bench measurement and trim search tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import supply_bench  # noqa: E402
from core_runs import BenchError  # noqa: E402
from pll import measure, model  # noqa: E402

TONES = (200e3, 1e6, 5e6)


def modulated_crossings(f0, drift_hz_per_s, tones, amplitudes, stop=5.04e-6, start=20e-9, lists=4, jitter=0.3e-12,
                        seed=1):
    """Crossings of an oscillator whose frequency drifts and carries tones of complex amplitude b - j a
    (for a sin + b cos), one list a node pair, with white edge noise."""
    time = np.arange(0, stop, 2e-12)
    cycles = f0 * time + drift_hz_per_s * time ** 2 / 2
    for hertz, amplitude in zip(tones, amplitudes):
        omega = 2 * np.pi * hertz
        sine, cosine = -amplitude.imag, amplitude.real
        cycles += sine * (1 - np.cos(omega * time)) / omega + cosine * np.sin(omega * time) / omega
    generator = np.random.default_rng(seed)
    found = []
    for index in range(lists):
        offset = index / (2 * lists)
        counts = np.arange(np.ceil(cycles[0] - offset), np.floor(cycles[-1] - offset)) + offset
        edges = np.interp(counts, cycles, time) + generator.normal(0, jitter, counts.size)
        found.append(edges[edges > start])
    return found


def rippled_supply(tones, amplitudes, mean=1.8, stop=5.04e-6):
    """A supply with a tone of each complex amplitude, on an uneven time grid as a simulator writes it."""
    time = np.cumsum(np.tile([10e-12, 30e-12, 20e-12], int(stop / 60e-12)))
    values = np.full(time.size, mean)
    for hertz, amplitude in zip(tones, amplitudes):
        omega = 2 * np.pi * hertz
        values += -amplitude.imag * np.sin(omega * time) + amplitude.real * np.cos(omega * time)
    return time, values


def test_known_tones_on_a_drifting_frequency():
    amplitudes = [complex(1000, -3000), complex(500, 2000), complex(-1500, -800)]
    crossings = modulated_crossings(800e6, 2e10, TONES, amplitudes)
    f0, slope, found, residual = measure.tone_frequency_fit(crossings, TONES)
    assert f0 == pytest.approx(800e6 + 2e10 * 2.53e-6, rel=1e-6)
    assert slope == pytest.approx(2e10, rel=0.05)
    for expected, got in zip(amplitudes, found):
        assert abs(got - expected) / abs(expected) < 0.02
    assert residual < 0.4e-12


def test_unequal_tones_follow_their_order():
    amplitudes = [complex(2000, 0), complex(0, -4000), complex(6000, 6000)]
    crossings = modulated_crossings(700e6, -1e10, TONES, amplitudes, seed=2)
    forward = measure.tone_frequency_fit(crossings, TONES)[2]
    backward = measure.tone_frequency_fit(crossings, TONES[::-1])[2]
    for expected, got in zip(amplitudes, forward):
        assert abs(got - expected) / abs(expected) < 0.02
    for expected, got in zip(amplitudes[::-1], backward):
        assert abs(got - expected) / abs(expected) < 0.02


def test_supply_tones_and_sensitivity():
    ripple = [complex(0, -0.01), complex(0.01, 0), complex(0, 0.01)]
    time, supply = rippled_supply(TONES, ripple)
    mean, _, found = measure.tone_level_fit(time, supply, TONES)
    assert mean == pytest.approx(1.8, rel=1e-6)
    for expected, got in zip(ripple, found):
        assert abs(got - expected) < 1e-5

    # 0.3 %/% in phase at 200 kHz, 0.1 %/% opposed at 1 MHz, 0.2 %/% lagging 90 degrees at 5 MHz
    f0 = 800e6
    ratios = [0.3, -0.1, 0.2j]
    moved = [ratio * amplitude / 1.8 * f0 for ratio, amplitude in zip(ratios, ripple)]
    crossings = modulated_crossings(f0, 0.0, TONES, moved, seed=3)
    sensitivities, hertz, _ = measure.supply_sensitivities(crossings, time, supply, TONES)
    assert hertz == pytest.approx(f0, rel=1e-6)
    assert [value for value, _ in sensitivities] == pytest.approx([0.3, 0.1, 0.2], rel=0.02)
    assert [phase for _, phase in sensitivities] == pytest.approx([0, 180, 90], abs=2) or \
        sensitivities[1][1] == pytest.approx(-180, abs=2)


def test_missing_or_garbled_crossings_fail():
    crossings = modulated_crossings(800e6, 0.0, TONES, [complex(1000, 0)] * 3)
    with pytest.raises(measure.MeasureError):
        measure.tone_frequency_fit([], TONES)
    with pytest.raises(measure.MeasureError):
        measure.tone_frequency_fit([crossings[0][::-1]], TONES)
    with pytest.raises(measure.MeasureError):
        measure.tone_frequency_fit([np.append(crossings[0][:-1], np.nan)], TONES)

    # under one period of the slowest tone, a skipped cycle, a tone given twice
    with pytest.raises(measure.MeasureError):
        measure.tone_frequency_fit([edges[edges < 2e-6] for edges in crossings], TONES)
    with pytest.raises(measure.MeasureError):
        measure.tone_frequency_fit([np.delete(crossings[0], 1000)], TONES)
    with pytest.raises(measure.MeasureError):
        measure.tone_frequency_fit(crossings, (1e6, 1e6))


def test_flat_supply_fails():
    time = np.linspace(0, 5.04e-6, 5000)
    crossings = modulated_crossings(800e6, 0.0, TONES, [complex(1000, 0)] * 3)
    with pytest.raises(measure.MeasureError):
        measure.supply_sensitivities(crossings, time, np.full(time.size, 1.8), TONES)


def test_trim_counts_bound_the_exact_count():
    low, high, exact = model.trim_counts(792e6, 808e6, 16)
    # 1,024 divided cycles faster by 2 % against 1,024 slower, in half reference cycles
    assert exact == pytest.approx(2 * 50e6 * 1024 * 16 * (1 / 808e6 - 1 / 792e6))
    assert low <= exact <= high
    assert exact - 3 < low and high < exact + 3
    assert model.trim_counts(800e6, 800e6, 16)[:2] == (0, 0)
    assert model.trim_counts(808e6, 792e6, 16)[2] == pytest.approx(-exact)
    with pytest.raises(model.ModelError):
        model.trim_counts(0, 800e6, 16)


@pytest.mark.parametrize("null, code", [(6.3, 6), (6.7, 7), (0.3, 0), (11.6, 12), (14.4, 14)])
def test_trim_search_ends_near_the_null(null, code):
    kept, saturated, counts = model.trim_search(lambda trial: round((trial - null) * 10))
    assert (kept, saturated) == (code, False)
    assert len(counts) == 4 and 0 not in counts


def test_trim_search_saturates_at_either_end():
    assert model.trim_search(lambda trial: round((trial + 2) * 10))[:2] == (0, True)
    assert model.trim_search(lambda trial: round((trial - 20) * 10))[:2] == (15, True)


def test_ring_only_vco_keeps_the_loads():
    text, ports = supply_bench.ring_only_vco((ROOT / "spice" / "vco.spice").read_text())
    assert "phase_buffer" not in text
    assert text.count("phase_dummy") == 16
    assert ".subckt vco_ring_loads " in text and ".ends vco_ring_loads" in text
    assert not any(port.startswith("clk") for port in ports)
    with pytest.raises(BenchError):
        supply_bench.ring_only_vco(text)


def test_high_range_band_reads_the_logic():
    assert 0 < supply_bench.high_range_band() < 32
