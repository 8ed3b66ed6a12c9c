"""Model bench"""
import copy
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from core_runs import (
    ROOT, BenchError, REFERENCE_HZ, RING_ONLY, SPICEINIT, Setting, TARGET_N, command, counted_code, detector_reset,
    filter_values, frequency, held_levels, labelled, log, loop_presets, once_each, pump_currents, pyplot,
    save_plot, setting_beside, settle, side_by_side)
import impedance
import noise
from pll import measure, model, oscillator

sys.path.insert(0, str(ROOT / "benches" / "logic"))
import sequence  # noqa: E402

MODEL_N = range(12, 17)
OPPOSITE_N = (12, 16)
# Steps of the band search that --loop-only runs ahead of it
SEARCH_AHEAD = 2
TEMPERATURE_RANGE = (-40.0, 125.0)
COUNT_ERRORS = (-2, 0, 2)
REFERENCE_FLOOR_DBC = -150.0
NOISE_BAND = np.logspace(3, 8, 51)
ACQUIRE_PHASES = (0.0, 0.25, 0.5, 0.75)
SEQUENCE_N = (12, 16)
COUNT_SWING_V = 0.6
TRIM_FIT_LIMIT = 0.10
# Figures of the comparison with the transistor runs that the model bench prints
COMPARED = ("phase_step_error_pct", "settling_model_error_pct", "frequency_step_error_pct")

# Sensing time constants and the supply error read at enable are the logic bench's assumed values.
# Sequence runs with other values moved the lock time by under 0.06 us and kept the trim code.
SENSE_INITIAL_PCT = 5.0
SENSE_SHORT_US = 0.2
SENSE_AVERAGE_US = 34.8


def at_opposite_temperature(setting):
    """The same process and supply at the end of the temperature range farther from the corner's own."""
    low, high = TEMPERATURE_RANGE
    temperature = low if setting.temperature - low > high - setting.temperature else high
    text, lines = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature:g}", setting.header.read_text())
    if lines != 1:
        raise BenchError(f"the corner's header has {lines} .temp lines, so its temperature can't be swapped")
    other = copy.copy(setting)
    other.folder = setting.folder / f"at_{temperature:g}C"
    other.folder.mkdir(exist_ok=True)
    other.header = other.folder / "header.spice"
    other.header.write_text(text)
    (other.folder / ".spiceinit").write_text(SPICEINIT)
    other.temperature = temperature
    other.cpu_s = 0.0
    other.forget()
    return other


def opposite_codes(setting, n_values=OPPOSITE_N):
    """cp_code counted after band search at the other end of the temperature range, for the lowest and
    highest N."""
    other = at_opposite_temperature(setting)
    oscillator_at_vcm = band_cache(other, held_levels(other)[1])

    def count(n):
        log(f"N = {n}: band search and Kvco count at {other.temperature:g} C")
        band, _ = model.band_search(oscillator_at_vcm, n * REFERENCE_HZ)
        code, failed, _, _, _ = counted_code(other, band, n, together=True)
        return code, failed

    found = side_by_side([(f"n{n} at {other.temperature:g} C", lambda n=n: count(n)) for n in n_values])
    setting.cpu_s += other.cpu_s
    return other.temperature, dict(zip(n_values, found))


def band_cache(setting, middle, ahead=None):
    """The oscillator's frequency at vcm by band, each band run once however many threads ask for it.

    With ahead (a thread pool), each band asked for also starts the bands that the logic's search can
    try in its next SEARCH_AHEAD steps, so that a search waits for about one run in three of its five;
    for a bench run alone, whose other cores stand idle."""
    at_vcm = once_each()

    def measured(band):
        return at_vcm(band, lambda: frequency(setting, f"vcm_b{band}", band, middle, RING_ONLY, "middle"))

    def oscillator_at_vcm(band):
        if ahead is not None:
            frontier = [band]
            for _ in range(SEARCH_AHEAD):
                frontier = [child for trial in frontier for child in next_trials(trial)]
                for child in frontier:
                    ahead.submit(labelled(f"ahead b{child}", lambda child=child: measured(child)))
        return measured(band)
    return oscillator_at_vcm


def next_trials(trial):
    """The two bands that model.band_search tries after trial, as it keeps or drops trial's own bit."""
    bit = next((bit for bit in range(2, 7) if trial >> bit & 1), None)
    if bit is None or bit <= 2:
        return []
    return [trial | 1 << (bit - 1), (trial & ~(1 << bit)) | 1 << (bit - 1)]


def lock_point(held, frequencies, target):
    """Control voltage for the target on the parabola through the held points, and the slope there."""
    curve = np.polyfit(held, frequencies, 2)
    roots = np.roots(np.polysub(curve, [0, 0, target]))
    real = [root.real for root in roots if abs(root.imag) < 1e-9 and held[0] - 0.3 <= root.real <= held[-1] + 0.3]
    if not real:
        raise BenchError(f"no control voltage near the held range reaches {target / 1e6:.0f} MHz")
    vctrl = min(real, key=lambda root: abs(root - held[1]))
    return float(vctrl), float(np.polyval(np.polyder(curve), vctrl))


def oscillator_model(setting, points, held, sensitivity, null_gain, trims):
    """The logic bench's oscillator model from this bench's own figures at its corner."""
    low, high = points[SEQUENCE_N[0]], points[SEQUENCE_N[-1]]
    if high["band"] == low["band"]:
        raise BenchError(f"the band search keeps band {low['band']} at both N = {SEQUENCE_N[0]} and "
                         f"{SEQUENCE_N[-1]}, so it gives no band law")
    step = (high["middle"] - low["middle"]) / (high["band"] - low["band"])

    # The logic bench holds vctrl 0.3 V either side of vcm for its count, so the chord over the held
    # levels is taken per 0.6 V to give the model the count that this corner's oscillator gives.
    kvco = (high["high"] - high["low"]) / COUNT_SWING_V
    gains = {(code, trim_range): gain for code, trim_range, _, gain in trims}
    values = dict(
        corner=setting.corner, band_anchor_code=high["band"], band_anchor_mhz=high["middle"] / 1e6,
        band_step_mhz=step / 1e6, kvco_mhz_per_v=kvco / 1e6, vcm=held[1], sensitivity=sensitivity,
        null_gain=null_gain, trim_gain_low=tuple(gains[(code, 0)] for code in (0, 8, 15)),
        trim_gain_high=tuple(gains[(code, 1)] for code in (0, 8, 15)),
        # The bands were searched at this corner's temperature and supply, so the runs take no drift
        # on top (they run at 27 C, where the model's drift is zero whatever its two figures)
        drift_cold_pct=0.0, drift_hot_pct=0.0,
        sense_initial_pct=SENSE_INITIAL_PCT, sense_short_us=SENSE_SHORT_US, sense_average_us=SENSE_AVERAGE_US)
    try:
        ring = oscillator.Oscillator(**values)
    except ValueError as error:
        raise BenchError(f"the measured figures make no oscillator model: {error}") from None
    log("oscillator model: " + ", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                                         for name, value in values.items()))
    return ring


def sequence_runs(setting, ring, r, c1, points):
    """pll_ctrl from reset to lock around the oscillator model at each N of SEQUENCE_N, with the filter's
    measured R and C1. A run that does not lock is logged and left without a lock time; one that cannot
    finish ends the bench."""
    found = {}
    for n in SEQUENCE_N:
        began = time.time()
        try:
            result = sequence.run_sequence(ring, n, setting.folder / f"sequence_n{n}",
                                           loop={"resistance": r, "c1": c1}, temperature=oscillator.ROOM)
        except sequence.SequenceError as error:
            if not str(error).startswith("no lock within"):
                raise BenchError(f"the sequence run at N = {n} did not finish: {error}") from None
            log(f"sequence run at N = {n}: does not lock: {error}")
            found[n] = {"locked": False}
            continue
        result["locked"] = True
        flags = [name for name in ("cal_fail", "trim_saturated") if result[name]]
        log(f"sequence run at N = {n}: locked {result['lock_time_us']:.2f} us after reset release, band "
            f"{result['band']} (the bench's search kept {points[n]['band']}), cp_code {result['cp_code']} "
            f"(counted {points[n]['code']}), trim {result['trim']}, trim_range {result['trim_range']}"
            f"{', with ' + ' and '.join(flags) + ' set' if flags else ''} ({time.time() - began:.1f} s)")
        found[n] = result
    return found


def closed_loops(points, network, reset, far_codes, far_temperature, pump):
    """Bandwidth and peaking at each N with the count right, off by two either way and, where far_codes has
    the N, with the code counted at far_temperature. pump(vctrl, code) gives the up and down currents at a
    code other than the counted one. Returns the loop with the count right at each N and every case."""
    loops, cases = {}, []
    for n, point in points.items():
        codes = [(f"count error {error:+d}", model.pump_code(point["counts"][0], point["counts"][1] + error)[0])
                 for error in COUNT_ERRORS]
        if n in far_codes:
            codes.append((f"code counted at {far_temperature:g} C", far_codes[n][0]))
        for case, code in codes:
            up, down = (point["up"], point["down"]) if code == point["code"] else pump(point["vctrl"], code)
            loop_model = model.Loop(kvco_hz_per_v=point["kvco"], icp_up_a=up, icp_down_a=down, n=n,
                                    f_ref_hz=REFERENCE_HZ, reset_s=reset, **network)
            bandwidth, peaking = model.bandwidth_and_peaking(loop_model)
            cases.append(dict(n=n, case=case, code=code, bandwidth=bandwidth, peaking=peaking))
            if case == "count error +0":
                loops[n] = loop_model
                point.update(bandwidth=bandwidth, peaking=peaking)
            log(f"N = {n}, {case}: cp_code {code}, bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.2f} dB")
    return loops, cases


def loop_extremes(cases):
    """The narrowest and widest bandwidth in Hz and the largest peaking in dB over the cases."""
    if not cases:
        raise BenchError("no loop case gave a bandwidth")
    bandwidths = [case["bandwidth"] for case in cases]
    peakings = [case["peaking"] for case in cases]
    if not all(math.isfinite(value) and value > 0 for value in bandwidths) or \
            not all(math.isfinite(value) for value in peakings):
        raise BenchError(f"a loop case gave no finite bandwidth or peaking: {bandwidths}, {peakings}")
    return min(bandwidths), max(bandwidths), max(peakings)


def loop_response(setting, n_values=MODEL_N, far_temperature=True, beside=None, ahead=False):
    """The blocks that the loop's response needs, measured at the corner, and the model's bandwidth and
    peaking over n_values with the pump code that the Kvco count gives.

    The band search and Kvco count run for every N at once, and then the detector's reset, the count at
    the far temperature, the impedance at vctrl and the pump at the codes off by two run side by side,
    with beside(points), if given, among them; its result is the response's "beside". With ahead, the
    band search runs the bands that it may try next before it needs them (band_cache)."""
    if TARGET_N not in n_values:
        raise BenchError(f"the detector's reset and the impedance at vctrl are taken at N = {TARGET_N}, "
                         f"which the N values {list(n_values)} leave out")
    held = held_levels(setting)
    pool = ThreadPoolExecutor(2 ** (SEARCH_AHEAD + 1)) if ahead else None
    oscillator_at_vcm = band_cache(setting, held[1], pool)
    pump = pump_cache(setting)

    # filter and detector
    r, c1, c2 = filter_values(setting)

    # band search, Kvco count and pump code at every N
    def point_at(n):
        target = n * REFERENCE_HZ
        log(f"N = {n}: band search for {target / 1e6:.0f} MHz")
        band, trials = model.band_search(oscillator_at_vcm, target)
        middle = oscillator_at_vcm(band)
        code, failed, low, high, counts = counted_code(setting, band, n, together=True)
        vctrl, kvco = lock_point(held, [low, middle, high], target)
        up, down = pump(vctrl, code)
        log(f"N = {n}: band {band}, {middle / 1e6:.1f} MHz at vcm, counts {counts[0]} and {counts[1]}, "
            f"cp_code {code}{' (cal_fail)' if failed else ''}, lock at {vctrl:.3f} V with Kvco {kvco / 1e6:.1f} MHz/V")
        return dict(band=band, trials=[hertz for _, hertz in trials], middle=middle, counts=counts, code=code,
                    failed=failed, vctrl=vctrl, kvco=kvco, up=up, down=down, low=low, high=high)

    points = dict(zip(n_values, side_by_side([(f"n{n}", lambda n=n: point_at(n)) for n in n_values])))
    if pool is not None:
        pool.shutdown(wait=False, cancel_futures=True)

    # The detector's reset and the impedance at vctrl at the N = 16 lock point (the impedance deck leaves
    # out the divider, the only block that N reaches, so one run serves every N), the codes counted at the
    # other end of the temperature range, and the pump at the codes off by two
    point = points[TARGET_N]

    def codes_off():
        for each in points.values():
            for error in COUNT_ERRORS:
                pump(each["vctrl"], model.pump_code(each["counts"][0], each["counts"][1] + error)[0])

    parts = [("reset", lambda: detector_reset(setting, point["vctrl"], point["code"])),
             ("impedance", lambda: impedance.loop_network(setting, point["band"], point["code"], point["vctrl"],
                                                          (r, c1, c2))),
             ("codes off", codes_off)]
    if far_temperature:
        parts.append(("far", lambda: opposite_codes(setting, [n for n in OPPOSITE_N if n in n_values])))
    if beside is not None:
        parts.append(("beside", lambda: beside(points)))
    found = side_by_side(parts)
    reset, network = found[0], found[1]
    opposite, far_codes = found[3] if far_temperature else (None, {})

    # bandwidth and peaking, with the count off by two either way and with the code counted at the
    # other end of the temperature range
    loops, cases = closed_loops(points, network, reset, far_codes, opposite, pump)
    return dict(held=held, filter=(r, c1, c2), points=points, reset=reset, far_temperature=opposite,
                far_codes=far_codes, network=network, loops=loops, cases=cases,
                beside=found[-1] if beside is not None else None)


def pump_cache(setting):
    """The pump's up and down currents by control voltage and code, each pair run once."""
    found = once_each()

    def pump(vctrl, code):
        return found((round(vctrl, 4), code), lambda: pump_currents(setting, vctrl, code))
    return pump


def log_loop_figures(response):
    """Block and model figures of the loop's response, each under its source."""
    r, c1, c2 = response["filter"]
    points = response["points"]
    log("blocks (schematic, this corner)")
    log(f"filter_r_kohm = {r / 1e3:.3f}")
    log(f"filter_c1_pf = {c1 * 1e12:.3f}")
    log(f"filter_c2_pf = {c2 * 1e12:.4f}")
    log(f"reset_ps = {response['reset'] * 1e12:.1f}")
    for n, point in points.items():
        log(f"band_n{n} = {point['band']}")
        log(f"cp_code_n{n} = {point['code']}")
        log(f"kvco_n{n}_mhz_per_v = {point['kvco'] / 1e6:.2f}")
        log(f"icp_n{n}_ua = {(point['up'] + point['down']) / 2 * 1e6:.3f}")
    log("model (phase-domain, with the figures above)")
    for n, point in points.items():
        log(f"bandwidth_n{n}_mhz = {point['bandwidth'] / 1e6:.3f}")
        log(f"peaking_n{n}_db = {point['peaking']:.3f}")
    log(f"cal_fail_count = {sum(point['failed'] for point in points.values())}")
    if response["far_temperature"] is not None:
        end = "cold" if response["far_temperature"] < 0 else "hot"
        for n, (code, failed) in response["far_codes"].items():
            log(f"cp_code_n{n}_counted_{end} = {code}")
        log(f"cal_fail_counted_{end}_count = {sum(failed for _, failed in response['far_codes'].values())}")
    narrowest, widest, peaking = loop_extremes(response["cases"])
    log(f"bandwidth_min_mhz = {narrowest / 1e6:.3f}")
    log(f"bandwidth_max_mhz = {widest / 1e6:.3f}")
    log(f"peaking_max_db = {peaking:.3f}")


def window_breaches(narrowest, widest, peaking, bandwidth_mhz=None, peaking_db=None):
    """Each of the loop's extremes that leaves the required window, as text naming its figure.
    bandwidth_mhz is (lowest, highest) in MHz, peaking_db the most in dB; either may be None."""
    values = (narrowest, widest, peaking)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BenchError(f"the loop's extremes {values} are not all finite numbers")
    if bandwidth_mhz is not None and not 0 < bandwidth_mhz[0] < bandwidth_mhz[1]:
        raise BenchError(f"the bandwidth window {bandwidth_mhz} MHz is empty")
    breaches = []
    if bandwidth_mhz is not None:
        lowest, highest = bandwidth_mhz
        if narrowest / 1e6 < lowest:
            breaches.append(f"bandwidth_min_mhz falls below {lowest:g} MHz ({narrowest / 1e6:.3f})")
        if widest / 1e6 > highest:
            breaches.append(f"bandwidth_max_mhz rises above {highest:g} MHz ({widest / 1e6:.3f})")
    if peaking_db is not None and peaking > peaking_db:
        breaches.append(f"peaking_max_db rises above {peaking_db:g} dB ({peaking:.3f})")
    return breaches


def loop_only(args, setting):
    """The loop's part of the model bench alone: the blocks that its response needs, then bandwidth and
    peaking, held to the required window if one is given."""
    n_values = [int(value) for value in args.n.split(",")] if args.n else list(MODEL_N)
    unknown = [n for n in n_values if n not in MODEL_N]
    if unknown:
        raise BenchError(f"N = {unknown} lies outside the model bench's {MODEL_N.start} to {MODEL_N.stop - 1}")
    far = not args.no_far_temperature
    log(f"loop part of the model bench at {setting.corner}: N = {', '.join(map(str, n_values))}, "
        f"{'with' if far else 'without'} the code counted at the far temperature")
    response = loop_response(setting, n_values, far, ahead=True)
    log_loop_figures(response)
    window = None
    if args.require_bandwidth_mhz:
        window = tuple(float(value) for value in args.require_bandwidth_mhz.split(","))
        if len(window) != 2:
            raise BenchError(f"--require-bandwidth-mhz takes LOW,HIGH, got {args.require_bandwidth_mhz}")
    breaches = window_breaches(*loop_extremes(response["cases"]), window, args.require_peaking_db)
    for breach in breaches:
        log(breach)
    if breaches:
        raise BenchError("the loop leaves its window: " + "; ".join(breaches))
    return setting


def model_bench(args):
    """Every block measured at the corner, then the model: bandwidth and peaking over every N with the
    pump code that the Kvco count gives, random jitter from the measured noise, and lock time."""
    setting = Setting(args.corner, [], args.out)
    if args.loop_only:
        return loop_only(args, setting)
    if args.n or args.no_far_temperature or args.require_bandwidth_mhz or args.require_peaking_db is not None:
        raise BenchError("--n, --no-far-temperature and the --require options go with --loop-only")
    log(f"model bench at {setting.corner}")

    # The model against the transistors: the loop bench's phase step and the frequency-step bench's step,
    # from their own presets, in a folder of their own beside this bench's own runs. In a sign-off pass
    # those two benches start after this one and take these runs instead of running them again.
    comparison = setting_beside(setting, "agreement")
    pool = ThreadPoolExecutor(1)
    compared = pool.submit(labelled("agreement", lambda: agreement_runs(comparison)))

    # Free run at the N = 16 lock point, then the ring's gains and the trim response from its state, beside
    # the loop's other blocks once the lock points are known
    def free_run_and_trim(points):
        point = points[TARGET_N]
        state, free_hz, _, _ = settle(setting, point["band"], point["vctrl"])
        runs = noise.Runs(setting)
        vpd, vddr, nodes = noise.running_point(state)
        gains = noise.ring_gains(runs, vpd, vddr, nodes, free_hz)
        trims, trim_phase = noise.trim_response(runs, point["band"], point["vctrl"], state, gains)
        return state, free_hz, runs, gains, trims, trim_phase, setting.op_method

    response = loop_response(setting, beside=free_run_and_trim)
    held, points, reset, loops = response["held"], response["points"], response["reset"], response["loops"]
    r, c1, _ = response["filter"]
    # The noise runs take the operating-point method of the free run whose state they start from
    state, free_hz, runs, gains, trims, trim_phase, setting.op_method = response["beside"]
    point = points[TARGET_N]

    # Keep the model's lock time from reset, over every N and a few phases at the loop's closing, as a
    # cross-check of the sequence runs
    for n, each in points.items():
        times = [model.lock_time_s(loops[n], each["trials"], each["middle"], share / REFERENCE_HZ)
                 for share in ACQUIRE_PHASES]
        each["lock_time"] = max(times)

    sensitivity, null_gain, trim_residual = noise.null_fit([(gain, ratio) for _, _, ratio, gain in trims])
    log(f"trim fit: r = {sensitivity:.4f} - {sensitivity / null_gain:.4f} g, worst residual "
        f"{trim_residual * 100:.2f} % of the sensitivity, ratios within {trim_phase:.1f} deg of the real axis "
        f"({sum(runs.cpu.values()):.1f} CPU s)")
    if trim_residual > TRIM_FIT_LIMIT:
        raise BenchError(f"the trim response departs from r = S - k g by {trim_residual * 100:.1f} % of S, "
                         f"{TRIM_FIT_LIMIT * 100:g} % allowed")

    # Control logic from reset to lock around an oscillator model of these measurements
    ring = oscillator_model(setting, points, held, sensitivity, null_gain, trims)
    runs_by_n = sequence_runs(setting, ring, r, c1, points)
    sequence_trim = runs_by_n[TARGET_N]
    trim_state = (sequence_trim["trim"], sequence_trim["trim_range"]) if sequence_trim["locked"] else \
        (noise.TRIM_CODE, noise.TRIM_RANGE)
    if not sequence_trim["locked"]:
        log(f"the sensing chain's noise is taken at trim {trim_state[0]}, range {trim_state[1]}, since the "
            f"N = {TARGET_N} sequence run gave no trim code")

    # noise at N = 16, from the free-running state at the lock point and the logic's trim state
    measured, noise_figures = noise.measure(setting, point["band"], point["vctrl"], state, free_hz, point["code"],
                                            trim_code=trim_state[0], trim_range=trim_state[1], gains=gains)
    sources = []
    for item in measured:
        source = model.Source(item["name"], item["kind"], item["frequency_hz"], item["psd"])
        if item["name"] == "pump":
            source = model.gated(source, reset * REFERENCE_HZ, item["flicker"])
        sources.append(source)
    loop16 = loops[TARGET_N]
    sources.append(model.resistor_source(loop16, setting.temperature, NOISE_BAND))
    sources += model.branch_sources(loop16, setting.temperature, NOISE_BAND)
    sources.append(model.reference_source(REFERENCE_FLOOR_DBC, NOISE_BAND))
    jitter, shares = model.jitter_rms_s(loop16, sources)

    # figures, each with its source
    log_loop_figures(response)
    log("noise (schematic, this corner)")
    for name, value in noise_figures.items():
        log(f"noise_{name} = {value:.6g}")
    log("model lock time from reset, a cross-check of the sequence runs: "
        + ", ".join(f"{point['lock_time'] * 1e6:.2f} us at N = {n}" for n, point in points.items()))
    log("random jitter at N = 16, 10 kHz to 25 MHz: an estimate from simulated sensitivities and device noise")
    for name, share in shares.items():
        log(f"jitter_{name}_ps = {math.sqrt(share) * 1e12:.3f}")
    log(f"jitter_rms_ps = {jitter * 1e12:.3f}")
    log(f"trim_sensitivity = {sensitivity:.4f}")
    log(f"trim_null_gain = {null_gain:.3f}")
    log(f"trim_fit_residual_pct = {trim_residual * 100:.2f}")
    log("pll_ctrl from reset to lock in Icarus around the oscillator model of this corner's figures")
    if all(result["locked"] for result in runs_by_n.values()):
        log(f"lock_time_us = {max(result['lock_time_us'] for result in runs_by_n.values()):.2f}")
    if sequence_trim["locked"]:
        log(f"sequence_trim_code = {sequence_trim['trim']}")
        log(f"sequence_trim_range = {sequence_trim['trim_range']}")
    if args.plot:
        plot_phase_noise(loop16, sources, Path(args.plot), setting)

    # The model against the transistor runs of the phase and frequency steps. Their rows are the loop and
    # frequency-step benches', which judge these runs again, so a failed comparison here is logged and
    # leaves this bench's figures standing.
    try:
        phase, frequency = compared.result()
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        log(f"the comparison with the transistor runs failed: {error}")
    else:
        log("model against the transistor runs (the loop and frequency-step benches take these runs)")
        found = dict(item for _, values in phase for item in values) | dict(frequency)
        for name in COMPARED:
            log(f"{name} = {found[name]}")
    pool.shutdown()
    setting.cpu_s += comparison.cpu_s
    return setting


def agreement_runs(comparison):
    """The loop bench's presets, then its phase step beside the frequency-step bench's step."""
    import freqstep_bench
    import loop_bench

    presets = loop_presets(comparison)
    (phase, _, _), (frequency, _, _) = side_by_side([
        ("phase step", lambda: loop_bench.phase_step(comparison, presets)),
        ("frequency step", lambda: freqstep_bench.frequency_step(comparison, presets))])
    return phase, frequency


def plot_phase_noise(loop, sources, path, setting):
    """Output phase noise by source at N = 16."""
    plt = pyplot()

    frequencies = np.logspace(4, np.log10(25e6), 300)
    figure, axis = plt.subplots(figsize=(6, 4))
    total = np.zeros(frequencies.shape)
    colours = plt.cm.tab20(np.linspace(0, 1, 20))
    for index, source in enumerate(sources):
        density = model.output_phase_noise(loop, source, frequencies)
        total += density
        axis.semilogx(frequencies, 10 * np.log10(density / 2), linewidth=0.9, color=colours[(2 * index) % 20 + index // 10],
                      linestyle="-" if index < 10 else "--", label=source.name)
    axis.semilogx(frequencies, 10 * np.log10(total / 2), "k", linewidth=1.4, label="total")
    axis.set_xlabel("offset from 800 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source, N = {loop.n}, {setting.corner}: model estimate from simulated "
                   "sensitivities and device noise", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save_plot(figure, path)


def options(parser):
    parser.add_argument("--loop-only", action="store_true",
                        help="measure only what bandwidth and peaking need, and stop after them")
    parser.add_argument("--n", default=None, help="with --loop-only, the N values, such as 12,16")
    parser.add_argument("--no-far-temperature", action="store_true",
                        help="with --loop-only, leave out the code counted at the far end of the temperature range")
    parser.add_argument("--require-bandwidth-mhz", default=None,
                        help="with --loop-only, LOW,HIGH: exit 1 when the bandwidth leaves this window")
    parser.add_argument("--require-peaking-db", type=float, default=None,
                        help="with --loop-only: exit 1 when the peaking exceeds this")


if __name__ == "__main__":
    command("Model bench: every block at the corner, the Kvco count, noise and the loop model", model_bench,
            options)
