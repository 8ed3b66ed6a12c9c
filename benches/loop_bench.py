"""Loop bench"""
from pathlib import Path

import numpy as np

from core_runs import (
    LAGS, BenchError, PHASE_ERROR_S, REFERENCE_HZ, Setting, TARGET_N, WARM_CYCLES, command, deck, fitted_state, log,
    loop_presets, pyplot, reset_width, run_loop, save_plot, side_by_side, start_state, transistor_run)
from pll import measure, model

PHASE_STEP_S = 1e-9
FITTED_SETTLE_S = 3e-6
FIT_SPAN_S = 1e-6
LOCK_CYCLES = 20
TRANSISTOR_RUN_S = 0.425e-6
# The settling run's fitted oscillator takes a fixed tune-path lag, so that it can run beside the
# transistor run that measures the lag (1.80 and 1.95 ns at tt and ss). A nanosecond either way moves
# the loop's phase at its 2 MHz bandwidth by about 0.7 degrees.
SETTLING_LAG_S = 2e-9


def settling_run(setting, band, vctrl, code, preset_hz, kvco, state):
    """The settling run: transistor bias, detector, pump, filter and monitor around the fitted oscillator
    and divider, from the presets with a 2 ns phase error."""
    first_feedback = 10e-9
    divided_hz = preset_hz / TARGET_N
    fitted = {"f_preset": preset_hz, "v_preset": vctrl, "kvco": kvco, "lag": SETTLING_LAG_S,
              "n_divide": TARGET_N, "phase": 1 - divided_hz * first_feedback}
    clear_at = first_feedback + 0.3e-9
    enable_at = first_feedback + 1e-9
    stop = enable_at + FITTED_SETTLE_S
    period = 1 / REFERENCE_HZ
    regular = np.arange(first_feedback + 1 / divided_hz - PHASE_ERROR_S, stop + period, period)
    saves = ["v(ref_clk)", "v(div_clk)", "v(xcore.vctrl)", "v(xcore.up)"]
    text = deck(setting, "settling", band, vctrl, code, enable_at, [clear_at, *regular], stop, saves=saves,
                state=fitted_state(state), short_until=None, fitted=fitted)
    data, ref, feedback, after, offsets, used = run_loop(setting, "settling", text, saves, enable_at)
    return data, ref, feedback, after, offsets, enable_at, used


def correction_sign(data, after, offsets, kvco):
    """+1 when the pump first moves vctrl the way that closes the phase step and the error ends smaller
    than it began, -1 otherwise."""
    before = data["time"] < after[0]
    early = (data["time"] > after[0]) & (data["time"] < after[min(4, len(after) - 1)])
    if not (np.any(before) and np.any(early)):
        raise BenchError("no samples around the first reference cycles of the transistor run")
    moved = float(np.mean(data["v(xcore.vctrl)"][early]) - data["v(xcore.vctrl)"][before][-1])
    # A lagging feedback edge (positive offset) needs a faster oscillator.
    needed = np.sign(offsets[0]) * np.sign(kvco)
    return 1 if (np.sign(moved) == needed and abs(offsets[-1]) < abs(offsets[0])) else -1


def phase_step(setting, presets):
    """The transistor run, started in lock with a 1 ns step, beside the settling run with the fitted
    oscillator, each compared with the model. presets is what loop_presets gives. Returns the figures as
    (run, [(name, value)]) groups, the waveforms that the plot draws and the settling fit's edge count."""
    band, code, state, vctrl, kvco, first, probe_cpu, up, down, _, _, _, network = presets
    target = TARGET_N * REFERENCE_HZ
    preset_hz = target

    # transistor run, started in lock with a 1 ns step, beside the settling run with the fitted oscillator
    references = np.arange(first + WARM_CYCLES / REFERENCE_HZ - PHASE_STEP_S, first + 1e-9 + TRANSISTOR_RUN_S,
                           1 / REFERENCE_HZ)
    transistor, settling = side_by_side([
        ("transistor", lambda: transistor_run(setting, band, vctrl, code, first, state, references)),
        ("settling", lambda: settling_run(setting, band, vctrl, code, preset_hz, kvco, state))])
    data, ref, feedback, oscillator, after, offsets, compare_from, transistor_cpu = transistor
    settling_data, settling_ref, settling_fb, settling_after, settling_offsets, _, settling_cpu = settling

    count_error = measure.count_error(oscillator, ref, feedback, TARGET_N)
    window_end = ref[-1]
    window_start = window_end - 20 / REFERENCE_HZ
    level = setting.vdd / 2
    power = measure.power_mw(data["time"], data["i(vdd)"], setting.vdd, window_start, window_end)
    sign = correction_sign(data, after, offsets, kvco)

    # tune path lag, vctrl to the starving line, from the transistor run
    lag, vpd_gain = measure.follower_lag(data["time"], data["v(xcore.vctrl)"], data["v(xcore.xvco.vpd)"], LAGS,
                                         start=compare_from)
    log(f"tune path: vpd follows vctrl with a lag of {lag * 1e9:.2f} ns and a gain of {vpd_gain:.3f}")
    start_hz, capacitors = start_state(data, oscillator, after, offsets, vctrl, kvco, network, lag)

    # settling run, fitted oscillator and divider
    lock_error_raw = measure.lock_error_ps(settling_ref, settling_fb, LOCK_CYCLES)
    settling_reset = reset_width(settling_data, level, settling_ref[-1] - LOCK_CYCLES / REFERENCE_HZ)

    # model against both runs, with the detector's reset measured in lock in the settling run
    def response(first, error_hz, cycles, capacitors=None):
        loop_model = model.Loop(kvco_hz_per_v=kvco, icp_up_a=up, icp_down_a=down, n=TARGET_N,
                                f_ref_hz=REFERENCE_HZ, reset_s=settling_reset, **network)
        return loop_model, model.phase_step(loop_model, first, error_hz, cycles, capacitors)

    loop_model, predicted = response(offsets[0], start_hz - target, len(offsets), capacitors)
    agreement = model.agreement_pct(predicted, offsets)
    _, settling_predicted = response(settling_offsets[0], preset_hz - target, len(settling_offsets))
    settling_agreement = model.agreement_pct(settling_predicted, settling_offsets)
    bandwidth, peaking = model.bandwidth_and_peaking(loop_model)

    # Settled error: the slow tail fitted away with the model's time constant
    tau = measure.slow_time_constant(*loop_model.closed_loop())
    settled = measure.settled_lock(settling_after, settling_offsets, tau, FIT_SPAN_S, LOCK_CYCLES)

    presets_run = "presets"
    groups = [
        (presets_run, [("preset_band", band), ("cp_code", code), ("preset_vctrl", f"{vctrl:.4f}"),
                       ("preset_mhz", f"{preset_hz / 1e6:.3f}"), ("kvco_mhz_per_v", f"{kvco / 1e6:.2f}"),
                       ("icp_up_ua", f"{up * 1e6:.3f}"), ("icp_down_ua", f"{down * 1e6:.3f}")]),
        ("loop model", [("loop_bandwidth_mhz", f"{bandwidth / 1e6:.3f}"), ("loop_peaking_db", f"{peaking:.3f}"),
                        ("settling_tau_us", f"{tau * 1e6:.3f}")]),
        ("settling run", [("lock_error_ps", f"{settled.error_s * 1e12:.2f}"),
                          ("static_offset_ps", f"{settled.static_s * 1e12:.2f}"),
                          ("lock_fit_residual_ps", f"{settled.residual_s * 1e12:.2f}"),
                          ("lock_tail_ps", f"{settled.tail_s * 1e12:.2f}"),
                          ("lock_error_raw_ps", f"{lock_error_raw:.2f}"),
                          ("reset_ps", f"{settling_reset * 1e12:.1f}"),
                          ("settling_model_error_pct", f"{settling_agreement:.2f}"),
                          ("settling_cpu_s", f"{settling_cpu:.1f}")]),
        ("transistor run", [("count_error", f"{count_error:d}"), ("correction_sign", f"{sign:d}"),
                            ("power_mw", f"{power:.3f}"), ("start_mhz", f"{start_hz / 1e6:.3f}"),
                            ("phase_step_error_pct", f"{agreement:.2f}"), ("tune_lag_ns", f"{lag * 1e9:.2f}"),
                            ("transistor_cpu_s", f"{transistor_cpu:.1f}"),
                            ("cpu_s_per_us", f"{transistor_cpu / (data['time'][-1] * 1e6):.1f}")]),
        (presets_run, [("probe_cpu_s", f"{probe_cpu:.1f}")])]
    plotted = (settling_data, settling_after, settling_offsets, settling_predicted, after, offsets, predicted)
    return groups, plotted, settled.edges


def loop(args):
    """Band search and presets on transistors, the settling run with the fitted oscillator, then the
    transistor run started in lock, each compared with the model."""
    setting = Setting(args.corner, [], args.out)
    log(f"loop bench at {setting.corner}")
    groups, plotted, fitted_edges = phase_step(setting, loop_presets(setting))
    (_, presets), (_, loop_model), (_, settling), (_, transistor), (_, probe) = groups
    log("presets: band search, Kvco count and probes on transistors; the loop model from their figures")
    figures("presets", presets)
    figures("loop model", loop_model)
    log(f"settling run: fitted oscillator and divider, transistor bias, detector, pump, filter and monitor, "
        f"started at the target frequency with a {PHASE_ERROR_S * 1e9:g} ns phase error and run for "
        f"{FITTED_SETTLE_S * 1e6:g} us; its last {FIT_SPAN_S * 1e6:g} us ({fitted_edges} edges) fitted by "
        f"A + B exp(-t/tau) with tau from the loop model")
    figures("settling run", settling)
    log("transistor run: every block on transistors, started in lock, 1 ns phase step")
    figures("transistor run", transistor)
    figures("presets", probe)
    if args.plot:
        plot_runs(*plotted, Path(args.plot), setting)
    return setting


def figures(run, values):
    """Figure lines, each followed by the run that gave it."""
    for name, value in values:
        log(f"{name} = {value} ({run})")


def plot_runs(settling_data, settling_after, settling_offsets, settling_predicted, after, offsets, predicted, path,
              setting):
    """Control voltage and phase error of the settling run, and the transistor run's phase error, each
    against the model."""
    plt = pyplot()

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 6.5))
    upper.plot(settling_data["time"] * 1e6, settling_data["v(xcore.vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(f"Settling run, N = {TARGET_N}, {setting.corner}, schematic with the fitted oscillator",
                    fontsize=9)
    middle.plot(settling_after * 1e6, settling_offsets * 1e12, ".-", markersize=3, linewidth=0.8, label="ngspice")
    middle.plot(settling_after * 1e6, settling_predicted[:len(settling_after)] * 1e12, "--", linewidth=0.8,
                label="model")
    middle.set_ylabel("feedback - reference (ps)")
    middle.set_xlabel("time (us)")
    lower.plot((after - after[0]) * 1e9, offsets * 1e12, ".-", markersize=3, linewidth=0.8, label="ngspice")
    lower.plot((after - after[0]) * 1e9, predicted[:len(after)] * 1e12, "--", linewidth=0.8, label="model")
    lower.set_title("Transistor run, every block on transistors, 1 ns phase step", fontsize=9)
    lower.set_ylabel("feedback - reference (ps)")
    lower.set_xlabel("time after the step (ns)")
    for axis in (middle, lower):
        axis.axhline(100, color="grey", linewidth=0.5, linestyle=":")
        axis.axhline(-100, color="grey", linewidth=0.5, linestyle=":")
        axis.legend(fontsize=8)
    for axis in (upper, middle, lower):
        axis.grid(True, linewidth=0.3)
    save_plot(figure, path)


if __name__ == "__main__":
    command("Loop bench: presets on transistors, the settling run and the transistor run against the model", loop)
