"""Noise bench tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import noise  # noqa: E402
from core_runs import BenchError  # noqa: E402

PERIOD = 1.25e-9
CHARGE = 1.5e-15
F0 = 1 / PERIOD


def sensitivity(phase):
    """A made-up impulse sensitivity in s/C with a mean, a fundamental and a second harmonic."""
    return 500 + 3000 * np.sin(2 * np.pi * phase) + 1200 * np.cos(4 * np.pi * phase)


def kicked_edges(shift_of_phase, noise_s=0.03e-12, seed=1):
    """Twin and kicked clock edges, ring node crossings and kick times of a drifting ring."""
    random = np.random.default_rng(seed)
    kicks = noise.kick_times(PERIOD)
    count = int((kicks[-1] / PERIOD) + 8)
    index = np.arange(count)

    # A slow drift of the period, as the reduced core shows
    twin = 0.3e-9 + PERIOD * index + 25e-12 * (1 - np.exp(-index / 40)) * index / 10
    node_twin = twin - 0.26e-9
    kicked, node = twin.copy(), node_twin.copy()
    shifts, phases = [], []
    for moment in kicks:
        before = node[node < moment - noise.KICK_WIDTH_S / 2]
        phase = np.mod((moment - before[-1]) / (before[-1] - before[-2]), 1.0)
        shift = shift_of_phase(phase)
        later = node > moment
        node[later] += shift
        kicked[kicked > moment] += shift

        # A settling error on the edges just after the kick
        settling = (kicked > moment) & (kicked < moment + noise.KICK_GUARD * PERIOD)
        kicked[settling] += 3e-12
        shifts.append(shift)
        phases.append(phase)
    kicked += random.normal(0, noise_s, count)
    twin = twin + random.normal(0, noise_s, count)
    return twin, kicked, node, kicks, np.array(shifts), np.array(phases)


def test_kick_shifts_recover_each_kick():
    twin, kicked, _, kicks, shifts, _ = kicked_edges(lambda phase: sensitivity(phase) * CHARGE)
    found, errors, scatter = noise.kick_shifts(kicked, twin, kicks, PERIOD)
    assert found.size == noise.KICKS
    assert np.max(np.abs(found - shifts)) < 0.15e-12
    assert np.all(errors < 0.1e-12)
    assert scatter == pytest.approx(0.03e-12 * np.sqrt(2), rel=0.35, abs=0)


def test_kick_phases_and_sensitivity():
    twin, kicked, node, kicks, shifts, phases = kicked_edges(lambda phase: sensitivity(phase) * CHARGE)
    found = noise.kick_phases(node, kicks)
    assert np.max(np.abs(found - phases)) < 1e-6
    h = noise.kick_shifts(kicked, twin, kicks, PERIOD)[0] / CHARGE
    assert np.max(np.abs(h - sensitivity(found))) < 0.03 * np.sqrt(np.mean(sensitivity(found) ** 2))


def test_kick_just_after_a_crossing_wraps_to_a_small_phase():
    node = np.arange(10) * PERIOD
    kick = 5 * PERIOD + 0.004 * PERIOD
    assert noise.kick_phases(node, [kick])[0] == pytest.approx(0.004, abs=1e-9)
    assert noise.kick_phases(node, [5 * PERIOD - 0.3 * PERIOD])[0] == pytest.approx(0.7, abs=1e-9)


def test_kicks_too_close_together_raise():
    twin = np.arange(40) * PERIOD
    kicks = np.array([10.2, 10.9, 11.6]) * PERIOD
    with pytest.raises(BenchError):
        noise.kick_shifts(twin, twin, kicks, PERIOD)


def test_unpaired_edges_raise():
    twin = np.arange(60) * PERIOD
    with pytest.raises(BenchError):
        noise.kick_shifts(twin[1:], twin, [20.5 * PERIOD], PERIOD)


def test_white_combination_with_a_known_sensitivity():
    instants = np.arange(20) / 20
    kicks = np.mod(0.13 + 0.37 * np.arange(24), 1.0)
    white = np.full(20, 1e-23)
    flicker = np.zeros((20, noise.FREQUENCY_HZ.size))

    # A constant h gives 8 f0^2 h^2 S
    psd, white_y, _ = noise.ring_frequency_noise(kicks, np.full(24, 2000.0), instants, white, flicker, F0)
    assert white_y == pytest.approx(8 * 2000.0 ** 2 * 1e-23, rel=1e-9, abs=0)
    assert np.allclose(psd, F0 ** 2 * white_y, rtol=1e-9, atol=0)

    # A sine h gives half the square of its amplitude
    h = 2000 * np.sin(2 * np.pi * kicks)
    _, white_y, _ = noise.ring_frequency_noise(kicks, h, instants, white, flicker, F0)
    assert white_y == pytest.approx(8 * 2000.0 ** 2 / 2 * 1e-23, rel=0.05, abs=0)

    # Noise at the instants where h is zero does not count
    weighted = np.where(np.abs(np.sin(2 * np.pi * instants)) < 1e-9, 1e-20, 1e-23)
    _, white_y, _ = noise.ring_frequency_noise(kicks, h, instants, weighted, flicker, F0)
    assert white_y == pytest.approx(8 * 2000.0 ** 2 / 2 * 1e-23, rel=0.05, abs=0)


def test_flicker_combination_keeps_only_the_mean_of_h():
    instants = np.arange(20) / 20
    kicks = np.arange(24) / 24
    level = 1e-21 * 1e6 / noise.FREQUENCY_HZ
    white = np.zeros(20)

    # Flicker with a symmetric h cancels
    flicker = np.tile(level, (20, 1))
    h = 2000 * np.sin(2 * np.pi * kicks)
    _, _, flicker_y = noise.ring_frequency_noise(kicks, h, instants, white, flicker, F0)
    assert np.all(flicker_y < 1e-3 * 8 * 2000.0 ** 2 * level)

    # Flicker only where h is +2000 survives as the square of its share of the cycle
    h = np.where(kicks < 0.5, 2000.0, -2000.0)
    h[[0, 12]] = 0
    inside = (instants > 0.05) & (instants < 0.45)
    flicker = np.where(inside[:, None], level, 0.0)
    _, _, flicker_y = noise.ring_frequency_noise(kicks, h, instants, white, flicker, F0)
    expected = 8 * (np.mean(inside) * 2000.0) ** 2 * level
    assert np.allclose(flicker_y, expected, rtol=0.02, atol=0)


def test_flicker_of_independent_devices_adds_in_power():
    instants = np.arange(20) / 20
    kicks = np.arange(24) / 24
    level = 1e-21 * 1e6 / noise.FREQUENCY_HZ
    h = np.where(kicks < 0.5, 2000.0, -2000.0)
    h[[0, 12]] = 0

    # One device conducts while h is positive, the other while it is negative
    first = np.where(((instants > 0.05) & (instants < 0.45))[:, None], level, 0.0)
    second = np.where(((instants > 0.55) & (instants < 0.95))[:, None], level, 0.0)
    _, _, apart = noise.ring_frequency_noise(kicks, h, instants, np.zeros(20), np.stack([first, second]), F0)
    _, _, together = noise.ring_frequency_noise(kicks, h, instants, np.zeros(20), first + second, F0)
    assert np.allclose(apart, 2 * 8 * (7 / 20 * 2000.0) ** 2 * level, rtol=0.02, atol=0)
    assert np.all(together < 1e-6 * apart)


def test_white_level_splits_total_from_flicker():
    flicker = 3e-22 * 1e3 / noise.FREQUENCY_HZ
    level, spread = noise.white_level(1e-23 + flicker, flicker)
    assert level == pytest.approx(1e-23, rel=1e-9, abs=0)
    assert spread == pytest.approx(1.0)


def write_raw(path, names, table, flags="real"):
    lines = ["Title: noise plot", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:"]
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def noise_plot():
    frequency = noise.FREQUENCY_HZ
    transistor = 2e-9 * np.sqrt(1e3 / frequency) + 1e-9
    flicker = 2e-9 * np.sqrt(1e3 / frequency)
    resistor = np.full_like(frequency, 3e-9)
    vectors = {"frequency": frequency, "inoise_spectrum": transistor,
               "onoise.m.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8": transistor,
               "onoise.m.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8.1overf": flicker,
               "onoise.m.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8.id": np.sqrt(transistor ** 2 - flicker ** 2),
               "onoise_r.xcore.xvco.xbank.xrf.x0.rend1": resistor,
               "onoise_r.xcore.xvco.xbank.xrf.x0.rend1_1overf": np.zeros_like(frequency),
               "onoise_r.xcore.xvco.xbank.xrf.x0.rend1_thermal": resistor,
               "onoise_spectrum": np.sqrt(transistor ** 2 + resistor ** 2)}
    return vectors


def test_raw_file_and_noise_spectra(tmp_path):
    vectors = noise_plot()
    names = list(vectors)
    write_raw(tmp_path / "plot.raw", names, np.column_stack([vectors[name] for name in names]))
    read = noise.parse_raw(tmp_path / "plot.raw")
    assert set(read) == set(names)
    total, devices, flicker = noise.noise_spectra(read)
    assert set(devices) == {"m.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8", "r.xcore.xvco.xbank.xrf.x0.rend1"}
    assert np.allclose(total, vectors["onoise_spectrum"] ** 2, rtol=1e-9, atol=0)
    assert np.allclose(flicker["m.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8"],
                       vectors["onoise.m.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8.1overf"] ** 2, rtol=1e-9, atol=0)
    groups = noise.group_noise(devices, noise.GROUPS)
    assert set(groups) == {"bias", "bank_gate"}
    assert np.allclose(groups["bank_gate"], 9e-18, rtol=1e-9, atol=0)


@pytest.mark.parametrize("damage", ["truncated", "text", "complex", "no values", "count"])
def test_garbled_raw_file_raises(tmp_path, damage):
    vectors = noise_plot()
    names = list(vectors)
    path = tmp_path / "plot.raw"
    write_raw(path, names, np.column_stack([vectors[name] for name in names]),
              flags="complex" if damage == "complex" else "real")
    text = path.read_text()
    if damage == "truncated":
        text = text[:-200]
    elif damage == "text":
        text = text.replace("1.000000000000000e+03", "1.0000x0e+03", 1)
    elif damage == "no values":
        text = text.replace("Values:", "Data:")
    elif damage == "count":
        text = text.replace(f"No. Variables: {len(names)}", f"No. Variables: {len(names) + 1}")
    path.write_text(text)
    with pytest.raises(BenchError):
        noise.parse_raw(path)


def test_noise_plot_that_does_not_add_up_raises():
    vectors = noise_plot()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.1
    with pytest.raises(BenchError):
        noise.noise_spectra(vectors)
    vectors = noise_plot()
    with pytest.raises(BenchError):
        noise.noise_spectra(vectors, np.logspace(3, 8, 41))
    with pytest.raises(BenchError):
        noise.noise_spectra({"frequency": vectors["frequency"], "onoise_spectrum": vectors["onoise_spectrum"]})


def test_transfer_blocks_and_printed_values(tmp_path):
    path = tmp_path / "transfers.txt"
    block = " frequency  mag(v(frequency))\n" + "".join(f" {f:.6e} {2.0:.6e}\n" for f in noise.FREQUENCY_HZ)
    path.write_text(block * 3)
    blocks = noise.read_blocks(path, 3)
    assert len(blocks) == 3 and blocks[2].shape == (51, 2)
    with pytest.raises(BenchError):
        noise.read_blocks(path, 4)
    path.write_text(block + " 1.0e3 nan x\n")
    with pytest.raises(BenchError):
        noise.read_blocks(path, 1)
    assert noise.printed("r0 = 2.2e+04\nfourkt = 1.6e-20\n", "fourkt") == pytest.approx(1.6e-20, abs=0)
    with pytest.raises(BenchError):
        noise.printed("fourkt = nan\n", "fourkt")
    with pytest.raises(BenchError):
        noise.printed("r0 = 2.2e+04\n", "r1")


def test_resistor_transfer_that_reads_the_sweep_raises(tmp_path):
    output = "r0 = 2.0e+04\nfourkt = 1.6e-20\n"
    resistors = [{"name": "xcore.xr1"}]
    path = tmp_path / "transfers.txt"
    path.write_text(" frequency  mag(v(shift))\n" + "".join(f" {f:.6e} {3.0e6:.6e}\n" for f in noise.FREQUENCY_HZ))
    found, _ = noise.resistor_noise(output, resistors, "transfers.txt", tmp_path)
    assert found["xcore.xr1"][1] == pytest.approx(np.full(51, 1.6e-20 / 2.0e4 * 9e12))
    path.write_text(" frequency  mag(v(frequency))\n" + "".join(f" {f:.6e} {f:.6e}\n" for f in noise.FREQUENCY_HZ))
    with pytest.raises(BenchError):
        noise.resistor_noise(output, resistors, "transfers.txt", tmp_path)


def test_resistors_found_through_the_hierarchy():
    text = "\n".join([
        ".subckt leaf a b vss", "xr1 vss mid vss sky130_fd_pr__res_xhigh_po_0p35 L=13 mult=1 m=1",
        "xm1 a b mid vss sky130_fd_pr__nfet_01v8 L=1 W=1", "xr2 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 L=1",
        ".ends", ".subckt middle in out vss", "xleaf in out vss leaf", ".ends"])
    cells = noise.subcircuits(text)
    cells["<top>"] = ([], [["xcore", "p", "q", "0", "middle"]])
    found = noise.poly_resistors(cells, "<top>", ["xcore.xleaf"])
    assert found == [{"name": "xcore.xleaf.xr1", "first": "0", "second": "xcore.xleaf.mid",
                      "cell": "sky130_fd_pr__res_xhigh_po_0p35", "size": "L=13 mult=1 m=1"}]
    assert noise.flat_node(cells, "<top>", ["xcore", "xleaf"], "a") == "p"


def test_pump_code_sets_its_bits():
    lines = noise.pump_lines(21)
    levels = {line.split()[1]: line.split()[3] for line in lines if line.startswith("vc_cp")}
    assert levels == {"cp5": "0", "cp4": "{vdd}", "cp3": "0", "cp2": "{vdd}", "cp1": "0", "cp0": "{vdd}"}
    instance = [line for line in lines if line.startswith("xcp ")][0].split()
    assert instance[1:11] == ["up", "upb", "dn", "dnb", "cp5", "cp4", "cp3", "cp2", "cp1", "cp0"]
    assert instance[-1] == "charge_pump"


# Pump flicker

def test_flicker_parts_add_and_stay_under_the_total():
    total = np.array([4.0, 3.0, 2.0])
    summed = noise.flicker_part({"m.a": np.array([1.0, 0.5, 0.1]), "m.b": np.array([2.0, 0.5, 0.1])}, total)
    assert summed == pytest.approx([3.0, 1.0, 0.2])
    with pytest.raises(BenchError):
        noise.flicker_part({}, total)
    with pytest.raises(BenchError):
        noise.flicker_part({"m.a": np.array([5.0, 0.5, 0.1])}, total)
    with pytest.raises(BenchError):
        noise.flicker_part({"m.a": np.array([1.0, 0.5])}, total)
