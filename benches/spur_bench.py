"""Reference spur bench"""
import math
import numbers
import re

import numpy as np

from core_runs import (
    REFERENCE_HZ, RING_ONLY, ROOT, BenchError, Setting, command, counted_code, deck, fitted_state, frequency,
    held_levels, log, run_loop, setting_beside, settle)
from pll import measure

DIVIDES = (12, 16)
# The loop settles to within a few ps of its static offset in about 25 reference cycles, and the fit's
# quadratic takes up the slow tail, so 60 cycles with the last 30 as the window read the tone (the spur's
# margin to its limit is about 40 dB)
SPUR_RUN_S = 1.2e-6
WINDOW_PERIODS = 30
SAMPLES_PER_PERIOD = 400
HARMONICS = 5
MIN_POINTS_PER_PERIOD = 8
LOCK_LIMIT_S = 1e-9


def finite(name, value):
    """value as a float, where it is a finite real number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise measure.MeasureError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def whole(name, value):
    """value as an int, where it is a positive whole number."""
    if finite(name, value) != int(value) or value < 1:
        raise measure.MeasureError(f"{name} must be a positive whole number, got {value!r}")
    return int(value)


def record(time, values):
    """time and values as float arrays of one length, time increasing and both finite."""
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"the record is not numeric: {error}") from None
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise measure.MeasureError(f"time and values have shapes {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("the record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not increase")
    return time, values


def tone_amplitudes(time, values, stop, f_ref=REFERENCE_HZ, periods=WINDOW_PERIODS, harmonics=HARMONICS):
    """Peak amplitude of each harmonic of f_ref in values over the whole reference periods that end at stop.

    The record is resampled on a uniform grid, and a quadratic takes up the loop's slow drift in the same
    least-squares fit as the tones.
    """
    time, values = record(time, values)
    f_ref, stop = finite("f_ref", f_ref), finite("stop", stop)
    periods, harmonics = whole("periods", periods), whole("harmonics", harmonics)
    if f_ref <= 0:
        raise measure.MeasureError(f"f_ref must be positive, got {f_ref}")

    # Check that the record covers the window densely
    period = 1 / f_ref
    start = stop - periods * period
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise measure.MeasureError(
            f"the record spans {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, the window "
            f"{start * 1e6:.3f} to {stop * 1e6:.3f} us")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_POINTS_PER_PERIOD * periods:
        raise measure.MeasureError(f"the window holds {inside} samples for {periods} reference periods")

    # Resample at the midpoints of a uniform grid
    count = SAMPLES_PER_PERIOD * periods
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    sampled = np.interp(grid, time, values)

    # Fit the drift and the harmonics together
    scaled = 2 * (grid - start) / (stop - start) - 1
    columns = [np.ones(count), scaled, scaled ** 2]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * f_ref * grid
        columns += [np.cos(angle), np.sin(angle)]
    solution = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)[0]
    return np.hypot(solution[3::2], solution[4::2])


def spur_dbc(kvco, amplitude, harmonic=1, f_ref=REFERENCE_HZ):
    """Sideband of narrowband FM at harmonic times f_ref from a ripple of peak amplitude on vctrl.

    A ripple A cos(2 pi k f_ref t) swings the oscillator by Kvco A, a phase deviation of
    beta = Kvco A / (k f_ref), and each sideband is beta / 2 of the carrier:
    spur = 20 log10(Kvco A / (2 k f_ref)).
    """
    kvco, amplitude = finite("kvco", kvco), finite("amplitude", amplitude)
    harmonic, f_ref = whole("harmonic", harmonic), finite("f_ref", f_ref)
    if kvco <= 0 or f_ref <= 0:
        raise measure.MeasureError(f"Kvco and f_ref must be positive, got {kvco} and {f_ref}")
    if amplitude <= 0:
        raise measure.MeasureError(f"the ripple amplitude must be positive, got {amplitude}")
    return 20 * math.log10(kvco * amplitude / (2 * harmonic * f_ref))


def worst_spur(figures):
    """The highest of the spurs in dBc, by key, and its key."""
    if not figures:
        raise measure.MeasureError("no spur figures to compare")
    for key, value in figures.items():
        finite(f"the spur for {key}", value)
    key = max(figures, key=lambda name: figures[name])
    return figures[key], key


def search_band(setting, target, trials):
    """Binary search of band[6:2] at vcm for a target frequency, as the logic searches. trials holds the
    frequency of each band already run at vcm in this bench, and gains the new ones."""
    middle = setting.vdd / 2
    band, found = 0b10, None
    log(f"searching band for {target / 1e6:.0f} MHz at vctrl {middle:.3f} V")
    for bit in range(6, 1, -1):
        trial = band | (1 << bit)
        if trial in trials:
            log(f"  band {trial:3d} vctrl {middle:.3f} V: {trials[trial] / 1e6:.1f} MHz (run before)")
        else:
            trials[trial] = frequency(setting, f"search_{target / 1e6:.0f}_b{bit}", trial, middle, RING_ONLY,
                                      "middle")
        hertz = trials[trial]
        if hertz <= target:
            band, found = trial, hertz
    if found is None:
        if band not in trials:
            trials[band] = frequency(setting, "search_floor", band, middle, RING_ONLY, "middle")
        found = trials[band]
    return band, found


def calibrate(setting, n, trials):
    """Band search and Kvco count for N on transistors, as the logic runs them, and the chord between vcm
    and the count's held level on the target's side: the band, pump code, Kvco, the chord's lock point
    (kept inside the control window) and the chord's frequency there."""
    target = n * REFERENCE_HZ
    band, f_vcm = search_band(setting, target, trials)
    code, failed, held_low_hz, held_high_hz, _ = counted_code(setting, band, n)
    if failed:
        raise BenchError(f"the Kvco count at N = {n} sets cal_fail")
    low_v, middle, high_v = held_levels(setting)
    if target >= f_vcm:
        (v0, f0), (v1, f1) = (middle, f_vcm), (high_v, held_high_hz)
    else:
        (v0, f0), (v1, f1) = (low_v, held_low_hz), (middle, f_vcm)
    kvco = (f1 - f0) / (v1 - v0)
    if not kvco > 0:
        raise BenchError(f"the oscillator does not tune at N = {n}: {kvco / 1e6:.1f} MHz/V")
    start = min(max(v0 + (target - f0) / kvco, 0.5), setting.vdd - 0.5)
    return band, code, kvco, start, f0 + kvco * (start - v0), (v0, v1)


def lock_point(setting, n, trials, nominal=None, nominal_trials=None):
    """Band, pump code, lock vctrl and Kvco for N on transistors, with the free-running state.

    Kvco is the chord between vcm and the level of the Kvco count on the target's side. Those runs read
    the ring slow, with vn_avg off vn (band_search_sensing_average), so a free run of the whole core near
    the chord's lock point gives the frequency from which the lock vctrl is taken along the chord.

    With nominal (a mismatch sample's Setting with mismatch off), the sample searches its band and counts
    its own Kvco, and the free run is the nominal oscillator's at its own chord's lock point: its state
    starts the spur run, and the ratio of its frequency to its chord's is taken as the sample's."""
    target = n * REFERENCE_HZ
    band, code, kvco, start, chord_hz, (v0, v1) = calibrate(setting, n, trials)
    if nominal is None:
        state, free_hz, _, _ = settle(setting, band, start)
    else:
        nominal_band, _, _, nominal_start, nominal_chord_hz, _ = calibrate(nominal, n, nominal_trials)
        state, nominal_hz, _, _ = settle(nominal, nominal_band, nominal_start)
        free_hz = chord_hz * nominal_hz / nominal_chord_hz
        log(f"N = {n}: the nominal oscillator's free run at band {nominal_band} reads {nominal_hz / 1e6:.3f} MHz "
            f"where its chord gives {nominal_chord_hz / 1e6:.3f} MHz; the sample's chord gives "
            f"{chord_hz / 1e6:.3f} MHz at band {band}, taken as {free_hz / 1e6:.3f} MHz")
    vctrl = start + (target - free_hz) / kvco
    if not 0.5 <= vctrl <= setting.vdd - 0.5:
        raise BenchError(f"band {band} needs vctrl {vctrl:.3f} V for {target / 1e6:.0f} MHz, outside the window")
    log(f"N = {n}: band {band}, cp_code {code}, lock at vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V "
        f"between {v0:.3f} and {v1:.3f} V")
    return band, code, vctrl, kvco, state


def spur_run(setting, n, band, code, vctrl, kvco, state):
    """Detector, pump, filter, monitor and bias on transistors at lock around the fitted oscillator and
    divider. Returns the waveforms, the last reference edge and the phase offsets over the window."""
    first_feedback = 10e-9
    # The tune path's lag only shapes how the loop settles, and this run starts in lock, so it is left out.
    fitted = {"f_preset": n * REFERENCE_HZ, "v_preset": vctrl, "kvco": kvco, "lag": 1e-12,
              "n_divide": n, "phase": 1 - REFERENCE_HZ * first_feedback}
    clear_at = first_feedback + 0.3e-9
    enable_at = first_feedback + 1e-9
    stop = enable_at + SPUR_RUN_S
    period = 1 / REFERENCE_HZ
    regular = np.arange(first_feedback + period, stop + period, period)
    saves = ["v(ref_clk)", "v(div_clk)", "v(xcore.vctrl)"]
    name = f"spur_n{n}"
    text = deck(setting, name, band, vctrl, code, enable_at, [clear_at, *regular], stop, n=n, saves=saves,
                state=fitted_state(state), short_until=None, fitted=fitted)

    # Keep the settling run's 500 ps steps: at tt and N = 12 they read vctrl's tone within 0.1 % of 100 ps steps.
    data, ref, feedback, after, offsets, used = run_loop(setting, name, text, saves, enable_at)
    end = ref[ref <= stop][-1]
    window = after > end - WINDOW_PERIODS * period
    if np.count_nonzero(window) < WINDOW_PERIODS - 1:
        raise BenchError(f"the {name} run has {np.count_nonzero(window)} reference edges in its window")
    if np.max(np.abs(offsets[window])) > LOCK_LIMIT_S:
        raise BenchError(f"the {name} run is out of lock: {np.max(np.abs(offsets[window])) * 1e12:.0f} ps")
    return data, end, offsets[window], used


MISMATCH_ON = re.compile(r"(?mi)^(\.param\s+mc_mm_switch\s*=\s*)1\b")
SEED = re.compile(r"(?mi)\bseed\s*=\s*\d+")


def nominal_setting(setting):
    """For a mismatch sample, a Setting in a folder of its own whose header turns mismatch off, for the
    nominal oscillator's free run (lock_point); None where the header has no mismatch.

    The free run, 60 ns of the whole core, is the costliest of a sample's presets. The nominal one is the
    corner's own spur run's, so that a sample takes it, and the search and count runs that place it, from
    that run in a sign-off pass. The header keeps the corner's seed of 1, which does nothing with mismatch
    off, so that its text is the corner's own."""
    text = setting.header.read_text()
    if not MISMATCH_ON.search(text):
        return None
    return setting_beside(setting, "nominal", SEED.sub("seed=1", MISMATCH_ON.sub(r"\g<1>0", text)))


def spur(args):
    """Kvco and lock point on transistors at each N, then the spur from vctrl's ripple at lock. A mismatch
    sample takes its free run from the nominal oscillator (nominal_setting, lock_point)."""
    setting = Setting(args.corner, [], args.out or ROOT / "build" / "runs" / f"spur-{args.corner}")
    log(f"spur bench at {setting.corner}")
    nominal = nominal_setting(setting)
    if nominal is not None:
        log("mismatch sample: band search, Kvco count and spur run with the sample's mismatch; the free run "
            "that starts the spur run and corrects the chord's lock point is the nominal oscillator's")
    worst, trials, nominal_trials = {}, {}, {}

    def cpu_so_far():
        return setting.cpu_s + (nominal.cpu_s if nominal else 0.0)

    for n in DIVIDES:
        began = cpu_so_far()
        band, code, vctrl, kvco, state = lock_point(setting, n, trials, nominal, nominal_trials)
        # The spur run takes the operating-point method that its state's free run took
        setting.op_method = (nominal or setting).op_method
        data, end, offsets, used = spur_run(setting, n, band, code, vctrl, kvco, state)
        amplitudes = tone_amplitudes(data["time"], data["v(xcore.vctrl)"], end)

        # Convert with the static Kvco. The tune path's lag, which can only lower the tone at the ring, is left
        # out, so the figure errs high.
        spurs = {harmonic: spur_dbc(kvco, amplitude, harmonic)
                 for harmonic, amplitude in enumerate(amplitudes, start=1)}
        worst[n], harmonic = worst_spur(spurs)

        # Steadiness: the fundamental over each half of the window
        halves = [tone_amplitudes(data["time"], data["v(xcore.vctrl)"], stop, periods=WINDOW_PERIODS // 2,
                                  harmonics=1)[0]
                  for stop in (end - WINDOW_PERIODS // 2 / REFERENCE_HZ, end)]
        log(f"N = {n}: harmonics of vctrl {', '.join(f'{value * 1e6:.2f}' for value in amplitudes)} uV, "
            f"spurs {', '.join(f'{value:.1f}' for value in spurs.values())} dBc, the worst at harmonic "
            f"{harmonic}; fundamental {halves[0] * 1e6:.2f} and {halves[1] * 1e6:.2f} uV over the two "
            f"halves of the window")
        log(f"band_n{n} = {band}")
        log(f"cp_code_n{n} = {code}")
        log(f"vctrl_n{n}_v = {vctrl:.4f}")
        log(f"kvco_n{n}_mhz_per_v = {kvco / 1e6:.2f}")
        log(f"static_offset_n{n}_ps = {np.mean(offsets) * 1e12:.2f}")
        log(f"ripple_50mhz_n{n}_uv = {amplitudes[0] * 1e6:.3f}")
        log(f"spur_n{n}_dbc = {worst[n]:.2f}")
        log(f"spur_run_n{n}_cpu_s = {used:.1f}")
        log(f"cpu_n{n}_s = {cpu_so_far() - began:.1f}")
    figure, n = worst_spur(worst)
    log(f"ref_spur_dbc = {figure:.2f}")
    log(f"worst_n = {n}")
    if nominal is not None:
        setting.cpu_s += nominal.cpu_s
    return setting


if __name__ == "__main__":
    command("Spur bench: Kvco on transistors, then vctrl's ripple at lock around the fitted oscillator", spur)
