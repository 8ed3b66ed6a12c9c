"""Frequency-step bench"""
from pathlib import Path

import numpy as np

from core_runs import (
    LAGS, REFERENCE_HZ, Setting, TARGET_N, WARM_CYCLES, command, detector_reset, log, log_presets, loop_presets,
    pyplot, save_plot, side_by_side, start_state, transistor_run)
from pll import measure, model

# the in-lock cycles ahead of the step paid for by a shorter run after it
FREQSTEP_RUN_S = 0.34e-6
FREQUENCY_STEP = 0.005


def frequency_step(setting, presets):
    """The transistor run started in lock, with the reference 0.5 % faster from its third edge, beside the
    detector's reset run, against the model. presets is what loop_presets gives. Returns the figures as
    (name, value) pairs, the detector's reset width and what the plot draws."""
    band, code, state, vctrl, kvco, first, probe_cpu, up, down, _, _, _, network = presets
    target = TARGET_N * REFERENCE_HZ

    # reference in step with the expected feedback edges for two compared cycles, then 0.5 % faster, with the
    # detector's reset width for the model beside it
    period = 1 / REFERENCE_HZ
    before = first + period * np.arange(WARM_CYCLES, WARM_CYCLES + 2)
    after_step = before[-1] + np.arange(1, int(FREQSTEP_RUN_S / period) + 1) * period / (1 + FREQUENCY_STEP)
    references = np.concatenate([before, after_step])
    (data, ref, feedback, oscillator, after, offsets, compare_from, transistor_cpu), reset = side_by_side([
        ("freqstep", lambda: transistor_run(setting, band, vctrl, code, first, state, references, "freqstep")),
        ("reset", lambda: detector_reset(setting, vctrl, code))])
    lag, _ = measure.follower_lag(data["time"], data["v(xcore.vctrl)"], data["v(xcore.xvco.vpd)"], LAGS,
                                  start=compare_from)
    start_hz, capacitors = start_state(data, oscillator, after, offsets, vctrl, kvco, network, lag)

    # model from the same first edge and starting frequency, with the same reference edges
    loop_model = model.Loop(kvco_hz_per_v=kvco, icp_up_a=up, icp_down_a=down, n=TARGET_N, f_ref_hz=REFERENCE_HZ,
                            reset_s=reset, **network)
    model_references, model_feedbacks = model.edges(loop_model, offsets[0], start_hz - target,
                                                    after[-1] - after[0] + period / 2, after - after[0],
                                                    capacitors)
    predicted = model.nearest_offsets(model_references, model_feedbacks)
    agreement = model.agreement_pct(predicted, offsets)
    values = [("start_mhz", f"{start_hz / 1e6:.3f}"), ("peak_error_ps", f"{np.max(np.abs(offsets)) * 1e12:.1f}"),
              ("final_error_ps", f"{offsets[-1] * 1e12:.1f}"), ("frequency_step_error_pct", f"{agreement:.2f}"),
              ("freqstep_cpu_s", f"{transistor_cpu:.1f}"), ("probe_cpu_s", f"{probe_cpu:.1f}")]
    return values, reset, (after, offsets, predicted)


def freqstep(args):
    """The transistor run started in lock, with the reference 0.5 % faster from its third edge, against
    the model."""
    setting = Setting(args.corner, [], args.out)
    log(f"frequency step bench at {setting.corner}")
    presets = loop_presets(setting)
    values, reset, plotted = frequency_step(setting, presets)
    band, code, _, vctrl, kvco, _, _, up, down = presets[:9]
    log("presets (transistor search and probes)")
    log_presets(band, code, vctrl, kvco, up, down, reset)
    log("frequency step run (every block on transistors, started in lock, reference 0.5 % faster)")
    for name, value in values:
        log(f"{name} = {value}")
    if args.plot:
        plot_step(*plotted, Path(args.plot), setting)
    return setting


def plot_step(after, offsets, predicted, path, setting):
    """Phase error of the frequency step run against the model."""
    plt = pyplot()

    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot((after - after[0]) * 1e9, offsets * 1e12, ".-", markersize=3, linewidth=0.8, label="ngspice")
    axis.plot((after - after[0]) * 1e9, predicted * 1e12, "--", linewidth=0.8, label="model")
    axis.set_title(f"Reference 0.5 % faster, N = {TARGET_N}, {setting.corner}, every block on transistors",
                   fontsize=9)
    axis.set_xlabel("time from the first reference edge (ns)")
    axis.set_ylabel("feedback - reference (ps)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save_plot(figure, path)


if __name__ == "__main__":
    command("Frequency-step bench: the transistor run with the reference stepped 0.5 % faster", freqstep)
