"""Whole loop on transistors from the presets"""
import argparse
from pathlib import Path

import numpy as np

from core_runs import (
    BenchError, PHASE_ERROR_S, PROBE_S, REFERENCE_HZ, STANDINS, Setting, TARGET_N, command, counted_code, deck,
    filter_values, frequency, log, log_presets, probe, pump_currents, pyplot, reset_width, run_loop, save_plot,
    settle)
import impedance
from pll import measure, model

SETTLE_S = 2.5e-6
TRANSISTORS_FREE_S = 300e-9
TRANSISTORS_SHORT_S = 200e-9
PRESET_TRIMS = 2
PRESET_TOLERANCE = 0.0005


def search(setting):
    """Binary search of band[6:2] at vcm, then a preset vctrl for N x 50 MHz."""
    target = TARGET_N * REFERENCE_HZ
    middle = setting.vdd / 2
    band = 0b10
    log(f"searching band for {target / 1e6:.0f} MHz at vctrl {middle:.3f} V")
    for bit in range(6, 1, -1):
        trial = band | (1 << bit)
        if frequency(setting, f"search_b{bit}", trial, middle) <= target:
            band = trial
    low = frequency(setting, "search_low", band, middle - 0.15)
    high = frequency(setting, "search_high", band, middle + 0.15)
    if high <= low:
        raise BenchError(f"the oscillator does not tune at band {band}: {low / 1e6:.1f} and {high / 1e6:.1f} MHz")
    gain = (high - low) / 0.3
    vctrl = middle - 0.15 + (target - low) / gain
    if not 0.5 <= vctrl <= setting.vdd - 0.5:
        raise BenchError(f"band {band} needs vctrl {vctrl:.3f} V for {target / 1e6:.0f} MHz, outside the window")
    log(f"preset band {band}, vctrl {vctrl:.3f} V, Kvco {gain / 1e6:.1f} MHz/V")
    return band, vctrl, gain


def transistors(args):
    """The whole loop on transistors from the presets, settled over 2.5 us."""
    setting = Setting(args.corner, args.standin, args.out)
    log(f"loop bench at {setting.corner}, stand-ins: {', '.join(setting.standins) or 'none'}")

    # preset codes and vctrl
    if args.band is not None:
        band, vctrl = args.band, args.vctrl
        low = frequency(setting, "gain_low", band, vctrl - 0.1)
        high = frequency(setting, "gain_high", band, vctrl + 0.1)
        kvco = (high - low) / 0.2
        if kvco <= 0:
            raise BenchError(f"the oscillator does not tune at band {band}: {low / 1e6:.1f} and {high / 1e6:.1f} MHz")
    else:
        band, vctrl, kvco = search(setting)
    code = counted_code(setting, band, TARGET_N)[0]

    # block figures for the model
    up, down = pump_currents(setting, vctrl, code)
    r, c1, c2 = filter_values(setting)
    network = impedance.loop_network(setting, band, code, vctrl, (r, c1, c2))

    # Start the reference 2 ns ahead of a feedback edge. Until then the reference is held low, so the
    # detector only sees feedback edges and waits with dn set; one early reference edge, while the pump
    # is still off, clears it so that each later reference edge pairs with the feedback edge after it.
    # The probes and the loop start from the state at the end of a free run. The preset vctrl is trimmed
    # until the free-running oscillator is within 0.05 % of N x 50 MHz, with at most two more probes:
    # the settling tail left after 2.5 us grows by about 25 ps at tt for each MHz of preset error.
    target = TARGET_N * REFERENCE_HZ
    state, free_hz, _, probe_cpu = settle(setting, band, vctrl, TRANSISTORS_FREE_S, TRANSISTORS_SHORT_S)
    if abs(free_hz / target - 1) > PRESET_TOLERANCE:
        vctrl += (target - free_hz) / kvco
        log(f"free-running at {free_hz / 1e6:.3f} MHz; preset vctrl trimmed to {vctrl:.4f} V")
    edges, preset_hz, more_cpu = probe(setting, band, vctrl, state)
    probe_cpu += more_cpu
    for _ in range(PRESET_TRIMS):
        if abs(preset_hz / target - 1) <= PRESET_TOLERANCE:
            break
        vctrl += (target - preset_hz) / kvco
        log(f"free-running at {preset_hz / 1e6:.3f} MHz; preset vctrl trimmed to {vctrl:.4f} V")
        edges, preset_hz, more_cpu = probe(setting, band, vctrl, state)
        probe_cpu += more_cpu
    late = edges[edges > PROBE_S / 2]
    clear_at = late[0] + 0.3e-9
    enable_at = late[0] + 1e-9
    stop = enable_at + SETTLE_S
    period = 1 / REFERENCE_HZ
    regular = np.arange(late[1] - PHASE_ERROR_S, stop + period, period)
    ref_edges = [clear_at, *regular]
    log(f"preset frequency {preset_hz / 1e6:.2f} MHz; pump on at {enable_at * 1e9:.2f} ns, "
        f"reference edges from {regular[0] * 1e9:.2f} ns, run to {stop * 1e6:.3f} us")

    # whole loop from the presets
    saves = ["v(ref_clk)", "v(div_clk)", "v(clk0)", "v(xcore.vctrl)", "v(xcore.up)", "i(vdd)"]
    text = deck(setting, "loop", band, vctrl, code, enable_at, ref_edges, stop, saves=saves, state=state,
                short_until=None)
    data, ref, feedback, after, offsets, loop_cpu = run_loop(setting, "loop", text, saves, enable_at)
    level = setting.vdd / 2
    oscillator = measure.edge_times(data["time"], data["v(clk0)"], level)
    lock_error = measure.lock_error_ps(ref, feedback)
    count_error = measure.count_error(oscillator, ref, feedback, TARGET_N)
    window_end = ref[-1]
    window_start = window_end - 20 / REFERENCE_HZ
    power = measure.power_mw(data["time"], data["i(vdd)"], setting.vdd, window_start, window_end)

    # model against the transistor response
    reset = reset_width(data, level, window_start)
    loop_model = model.Loop(kvco_hz_per_v=kvco, icp_up_a=up, icp_down_a=down, n=TARGET_N, f_ref_hz=REFERENCE_HZ,
                            reset_s=reset, **network)
    predicted = model.phase_step(loop_model, offsets[0], preset_hz - TARGET_N * REFERENCE_HZ, len(offsets))
    agreement = model.agreement_pct(predicted, offsets)
    bandwidth, peaking = model.bandwidth_and_peaking(loop_model)

    # figures
    simulated_us = stop * 1e6
    log_presets(band, code, vctrl, kvco, up, down, reset)
    log(f"loop_bandwidth_mhz = {bandwidth / 1e6:.3f}")
    log(f"loop_peaking_db = {peaking:.3f}")
    log(f"lock_error_ps = {lock_error:.2f}")
    log(f"count_error = {count_error:d}")
    log(f"power_mw = {power:.3f}")
    log(f"phase_step_error_pct = {agreement:.2f}")
    log(f"loop_cpu_s = {loop_cpu:.1f}")
    log(f"cpu_s_per_us = {loop_cpu / simulated_us:.1f}")
    log(f"probe_cpu_s = {probe_cpu:.1f}")
    if args.plot:
        plot_lock(data, after, offsets, predicted, Path(args.plot), setting)
    return setting


def plot_lock(data, references, offsets, predicted, path, setting):
    """Control voltage, and phase error against the model's."""
    plt = pyplot()

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    upper.plot(data["time"] * 1e6, data["v(xcore.vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    source = f"stand-ins: {', '.join(setting.standins)}" if setting.standins else "all transistors"
    upper.set_title(f"Lock transient, N = {TARGET_N}, {setting.corner}, {source}", fontsize=9)
    lower.plot(references * 1e6, offsets * 1e12, ".-", markersize=3, linewidth=0.8, label="ngspice")
    lower.plot(references * 1e6, predicted[:len(references)] * 1e12, "--", linewidth=0.8, label="model")
    lower.axhline(100, color="grey", linewidth=0.5, linestyle=":")
    lower.axhline(-100, color="grey", linewidth=0.5, linestyle=":")
    lower.set_ylabel("feedback - reference (ps)")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    save_plot(figure, path)


def options(parser):
    parser.add_argument("--standin", default="", type=standins,
                        help="comma-separated blocks to replace by behavioural stand-ins")
    parser.add_argument("--band", type=int, default=None, help="skip the search and use this band code")
    parser.add_argument("--vctrl", type=float, default=0.9, help="preset vctrl with --band")


def standins(text):
    names = [name for name in text.split(",") if name]
    unknown = [name for name in names if name not in STANDINS]
    if unknown:
        raise argparse.ArgumentTypeError(f"no stand-in for {', '.join(unknown)}")
    return names


if __name__ == "__main__":
    command("Whole loop on transistors from the presets, settled over 2.5 us", transistors, options)
