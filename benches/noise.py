"""PLL noise sources"""
import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import core_runs  # noqa: E402
from pll import measure as waveform  # noqa: E402
from core_runs import BenchError, log  # noqa: E402

FREQUENCY_HZ = np.logspace(3, 8, 51)
SWEEP = "dec 10 1k 100meg"
REPORT_HZ = (1e4, 1e5, 1e6, 1e7)
RING_NODES = 8

# Charge kicks into p0
KICKS = 24
KICK_SPACING = 4.37
KICK_LEAD = 5
KICK_GUARD = 1.5
KICK_CHARGE_C = 1.5e-15
KICK_WIDTH_S = 20e-12
KICK_STEPS = 100
BIAS_INSTANTS = 20

# Ring and buffers alone
TUNE_STEP_V = 0.005
RING_SETTLE_S = 4e-9
RING_RUN_S = 16e-9
RING_TOLERANCE = 0.02

# Slow paths into the ring, by flat instance path in the reduced core (the first match wins)
GROUPS = {"bank_gate": ("xcore.xvco.xbank.xrf.",), "tune": ("xcore.xvco.xtune.",), "bank": ("xcore.xvco.xbank.",),
          "bias": ("xcore.xbias.",), "sensing": ("xcore.xsense.", "xcore.xampf.", "xcore.xampd."),
          "header": ("xcore.xvco.xheader.",)}
SLOW_BLOCKS = ("xcore.xbias", "xcore.xvco.xtune", "xcore.xvco.xbank", "xcore.xsense", "xcore.xampf", "xcore.xampd")
SLOW_NETS = ("xcore.vcm", "xcore.icp", "xcore.ivr_band", "xcore.igm_band", "xcore.isense", "xcore.iamp_d",
             "xcore.iamp_f", "xcore.vn", "xcore.vn_avg", "xcore.vd", "xcore.vf", "xcore.vddr", "xcore.xvco.vpd")
RING_PARTS = ("xring", "xbuffer", "xdummy")
TRIM_CODE = 8
TRIM_RANGE = 0
TRIM_STATES = [(code, trim_range) for trim_range in (0, 1) for code in (0, 8, 15)]
SENSE_OFFSET_V = 0.05
AMPLIFIER_MARGIN_V = 0.1
TRIM_METHODS = ["rshunt=1e10", "rshunt=1e9", "rshunt=1e12", "rshunt=1e9 gminsteps=0 srcsteps=20"]
OP_DRIFT_V = 0.025

# Pump and divider
PUMP_GROUPS = {"pump": ("xcp.",), "bias": ("xbias.",)}
PUMP_BLOCKS = ("xbias", "xcp")
DIVIDER_WIRE_F = 25e-15
DIVIDER_STEP_S = 2e-12


def pump_lines(code):
    """The pump with its code inputs, both switches on as in the detector's reset overlap."""
    return [*core_runs.pump_code_sources(code), "vc_up up 0 {vdd}", "vc_upb upb 0 0", "vc_dn dn 0 {vdd}",
            "vc_dnb dnb 0 0", f"xcp up upb dn dnb {core_runs.pump_code_nets()} enable icp out vdd 0 charge_pump"]


# Netlist text

def subcircuits(text):
    """Ports and element lines (as words) of every subcircuit in a netlist."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", joined):
        ports = [word.lower() for word in match[2].split() if "=" not in word]
        body = [line.split() for line in match[3].split("\n") if line.strip() and line.strip()[0] not in "*."]
        found[match[1].lower()] = (ports, body)
    return found


def netlist_cells(setting, extra=""):
    text = setting.netlist.read_text() + "\n" + "\n".join(upper_text(level) for level in core_runs.UPPER)
    return subcircuits(text + "\n" + extra)


def upper_text(level):
    return (ROOT / "spice" / f"{level}.spice").read_text()


def instance(cells, cell, name):
    """The nodes of one instance in a cell, and the cell that it instantiates."""
    for words in cells[cell][1]:
        if words[0].lower() == name.lower():
            nodes = [word.lower() for word in words if "=" not in word]
            return nodes[1:-1], nodes[-1]
    raise BenchError(f"no instance {name} in {cell}")


def flat_node(cells, top, path, node):
    """The flat name of a node seen inside an instance path (a list of instance names under top)."""
    owners = [top]
    for name in path:
        owners.append(instance(cells, owners[-1], name)[1])
    local = node.lower()
    for depth in range(len(path), 0, -1):
        ports = cells[owners[depth]][0]
        if local not in ports:
            return ".".join([*path[:depth], local])
        connections, _ = instance(cells, owners[depth - 1], path[depth - 1])
        local = connections[ports.index(local)]
    return local


def poly_resistors(cells, top, blocks):
    """The kit's xhigh_po resistors in each block (a dotted instance path under top): flat name, flat
    terminals, cell and size."""
    found = []
    for block in blocks:
        path = block.split(".")
        owner = top
        for name in path:
            owner = instance(cells, owner, name)[1]
        for words in cells[owner][1]:
            nodes = [word for word in words if "=" not in word]
            if not nodes[-1].lower().startswith("sky130_fd_pr__res_xhigh_po"):
                continue
            first, second = (flat_node(cells, top, path, node) for node in nodes[1:3])
            if first != second:
                found.append({"name": f"{block}.{nodes[0].lower()}", "first": first, "second": second,
                              "cell": nodes[-1], "size": " ".join(word for word in words if "=" in word)})
    return found


def variant(text, cell, name, drop=(), add=(), swap=None):
    """A copy of one subcircuit under a new name, less the elements whose names start with drop, with
    lines added before .ends and one instance's cell changed where swap = (old, new) says."""
    found = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends\b[^\n]*", text)
    if found is None:
        raise BenchError(f"no .subckt {cell}")
    kept, swapped = [], 0
    for line in re.sub(r"\n\+", " ", found[0]).split("\n"):
        words = line.split()
        if not words or (drop and words[0].lower().startswith(drop)):
            continue
        if words[0].lower() == ".subckt":
            line = f".subckt {name} {' '.join(words[2:])}"
        elif words[0].lower() == ".ends":
            kept += list(add)
            line = f".ends {name}"
        elif swap and words[-1].lower() == swap[0]:
            line = " ".join([*words[:-1], swap[1]])
            swapped += 1
        kept.append(line)
    if swap and swapped != 1:
        raise BenchError(f"{cell} has {swapped} instances of {swap[0]}, one expected")
    return "\n".join(kept) + "\n"


# ngspice output

def parse_raw(path):
    """Vectors of an ASCII rawfile holding one plot of real vectors, as a dict of name to array."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    header, _, values = text.partition("Values:\n")
    table = re.search(r"(?ms)^No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)\s*\nVariables:\n(.*)", header)
    if not values or table is None or not re.search(r"(?m)^Flags: real\s*$", header):
        raise BenchError(f"{path} is not an ASCII rawfile of real vectors")
    count, points = int(table[1]), int(table[2])
    names = [row.split()[1] for row in table[3].strip("\n").split("\n") if len(row.split()) >= 2]
    if len(names) != count or count < 2 or points < 1:
        raise BenchError(f"{path} names {len(names)} of {count} variables over {points} points")
    fields = values.split()
    if len(fields) != points * (count + 1):
        raise BenchError(f"{path} holds {len(fields)} fields, {points * (count + 1)} expected")
    try:
        numbers = np.array(fields, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if not np.array_equal(numbers[:, 0], np.arange(points)) or not np.all(np.isfinite(numbers)):
        raise BenchError(f"{path} has a broken index column or a value that is not finite")
    return {name: numbers[:, index + 1] for index, name in enumerate(names)}


def noise_spectra(vectors, frequency_hz=FREQUENCY_HZ):
    """Output noise power (V^2/Hz) in all, of each device and of each device's flicker part, from a
    .noise plot written with a summary of every device.

    ngspice names a transistor's total onoise.m.<path> with parts such as onoise.m.<path>.1overf, and
    a resistor's onoise_r.<path> with parts such as onoise_r.<path>_thermal.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BenchError("the noise plot has no frequency or onoise_spectrum")
    frequency = vectors["frequency"]
    if frequency.size != frequency_hz.size or not np.allclose(frequency, frequency_hz, rtol=1e-6):
        raise BenchError(f"the noise plot spans {frequency.size} frequencies, not the sweep asked for")
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]

    def part(name):
        return any(name.rsplit(mark, 1)[0] in vectors for mark in "._" if mark in name[7:])

    devices = {name[7:]: vectors[name] ** 2 for name in names if not part(name)}
    flicker = {name[7:-7]: vectors[name] ** 2 for name in names if name.endswith((".1overf", "_1overf"))}
    total = vectors["onoise_spectrum"] ** 2
    if not devices:
        raise BenchError("the noise plot lists no device (ask .noise for a summary point)")
    if not np.allclose(np.sum(list(devices.values()), axis=0), total, rtol=1e-3, atol=1e-40):
        raise BenchError("the devices' noise does not add up to onoise_spectrum")
    return total, devices, flicker


def group_noise(devices, groups):
    """Noise powers summed by the first group whose prefix the device's flat path starts with (device
    names are <letter>.<path>). Paths that match no group go to "other"."""
    sums = {}
    for name, power in devices.items():
        path = name.split(".", 1)[-1] + "."
        group = next((key for key, prefixes in groups.items() if path.startswith(prefixes)), "other")
        sums[group] = sums.get(group, 0) + power
    return sums


def read_blocks(path, count):
    """Blocks of an appended wrdata file of one column against frequency."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    blocks = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency":
            blocks.append([])
            continue
        if not blocks or len(words) != 2:
            raise BenchError(f"{path} has a line that is not a frequency and one value: {line.strip()!r}")
        try:
            blocks[-1].append([float(words[0]), float(words[1])])
        except ValueError:
            raise BenchError(f"{path} has a line that is not numeric: {line.strip()!r}") from None
    if len(blocks) != count:
        raise BenchError(f"{path} holds {len(blocks)} transfers, {count} expected")
    return [np.array(block) for block in blocks]


def printed(output, name):
    """The last value that ngspice printed as name = value."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if not found:
        raise BenchError(f"ngspice printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"ngspice printed {name} = {found[-1]!r}") from None
    if not np.isfinite(value):
        raise BenchError(f"ngspice printed {name} = {value}")
    return value


def read_waves(path, names):
    try:
        return waveform.read_wrdata(path, ["time", *names])
    except waveform.MeasureError as error:
        raise BenchError(str(error)) from None


def rising(data, name, level):
    try:
        return waveform.edge_times(data["time"], data[name], level, hysteresis=0.2)
    except waveform.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


# Impulse sensitivity

def kick_times(period, count=KICKS, spacing=KICK_SPACING, lead=KICK_LEAD):
    return period * (lead + spacing * np.arange(count))


def kick_source(times, charge, node="xcore.xvco.p0", width=KICK_WIDTH_S):
    """Triangular current pulses of the given charge into node, centred on times. With no charge the
    pulses keep their corners, so the unkicked twin takes the same breakpoints."""
    peak = 2 * charge / width
    points = ["0 0"]
    for moment in times:
        points += [f"{moment - width / 2:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + width / 2:.6e} 0"]
    return f"ikick 0 {node} pwl({' '.join(points)})"


def kick_shifts(kicked, twin, kicks, period, guard=KICK_GUARD):
    """Edge shift of each kick (s, positive when the later edges move later) from the kicked run's
    edges less its unkicked twin's, paired by index.

    The difference is a staircase that steps at each kick. Edges within guard periods after a kick are
    left out while the ring settles. Returns the shifts, their standard errors and the rms scatter of the
    kept differences about the staircase.
    """
    count = min(len(kicked), len(twin))
    kicked, twin, kicks = np.asarray(kicked[:count]), np.asarray(twin[:count]), np.asarray(kicks)
    difference = kicked - twin
    if count < 4 or np.max(np.abs(difference)) > period / 4:
        raise BenchError("the kicked and unkicked edges do not pair by index")
    delay = twin[:, None] - kicks[None, :]
    kept = ~np.any((delay > 0) & (delay < guard * period), axis=1)
    design = np.column_stack([np.ones(count), (delay > 0).astype(float)])
    stretches = [np.sum(kept & (twin > start) & (twin < end)) for start, end in
                 zip([-np.inf, *kicks], [*kicks, np.inf])]
    if min(stretches) < 1:
        raise BenchError("a stretch between kicks has no settled edge: space the kicks further apart")
    solution, _, rank, _ = np.linalg.lstsq(design[kept], difference[kept], rcond=None)
    if rank < design.shape[1]:
        raise BenchError("the staircase fit of the kicks is singular")
    residual = difference[kept] - design[kept] @ solution
    freedom = max(int(np.sum(kept)) - design.shape[1], 1)
    scatter = float(np.sqrt(np.sum(residual ** 2) / freedom))
    covariance = np.linalg.inv(design[kept].T @ design[kept]) * scatter ** 2
    return solution[1:], np.sqrt(np.diag(covariance)[1:]), scatter


def kick_phases(node_edges, kicks, width=KICK_WIDTH_S):
    """Phase of each kick in the cycle of the ring node, 0 at its rising crossing, from the last two
    crossings before the kick's pulse begins (which the kick cannot have moved)."""
    node_edges = np.asarray(node_edges)
    phases = []
    for moment in kicks:
        before = node_edges[node_edges < moment - width / 2]
        if before.size < 2:
            raise BenchError(f"fewer than two ring node crossings before the kick at {moment:.4e} s")
        phase = (moment - before[-1]) / (before[-1] - before[-2])

        # A kick that lands within its own half-width after a crossing reads just over one cycle.
        if not 0 <= phase < 1 + width / (before[-1] - before[-2]):
            raise BenchError(f"the kick at {moment:.4e} s lands {phase:.3f} cycles after the last crossing")
        phases.append(np.mod(phase, 1.0))
    return np.array(phases)


def periodic_interpolation(phase, known_phase, known_value):
    order = np.argsort(known_phase)
    x = np.asarray(known_phase, dtype=float)[order]
    y = np.asarray(known_value, dtype=float)[order]
    return np.interp(np.mod(phase, 1.0), np.concatenate([x - 1, x, x + 1]), np.tile(y, 3))


def ring_frequency_noise(h_phase, h, instant_phase, white, flicker, f0, nodes=RING_NODES):
    """Frequency noise (Hz^2/Hz) of the ring from one node's impulse sensitivity h (s/C, known at
    h_phase) and the noise current into that node at instants spread evenly over the cycle.

    white (A^2/Hz) has one level an instant. flicker (A^2/Hz) is instants by frequencies for one source,
    or sources by instants by frequencies for independent sources (the node's devices), each of which
    is one noise process whose amplitude follows the cycle. The nodes are alike by symmetry and their
    noise is independent, so one node's share is multiplied by nodes. Returns the PSD and the white and
    flicker parts of the fractional frequency noise S_y.
    """
    weight = periodic_interpolation(instant_phase, h_phase, h)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim == 2:
        flicker = flicker[None]
    white_y = nodes * np.mean(weight ** 2 * np.asarray(white))
    flicker_y = nodes * np.sum(np.mean(weight[None, :, None] * np.sqrt(flicker), axis=1) ** 2, axis=0)
    return f0 ** 2 * (white_y + flicker_y), white_y, flicker_y


def white_level(total, flicker):
    """Median over frequency of the noise power that is not flicker, and its spread (max over min)."""
    white = np.clip(np.asarray(total) - np.asarray(flicker), 0, None)
    return float(np.median(white)), float(np.max(white) / max(np.min(white), 1e-300))


# Runs

class Runs:
    """Writes and runs the noise decks and keeps the CPU time of each part."""

    def __init__(self, setting):
        self.setting = setting
        self.cpu = {}

    def run(self, part, name, text):
        (self.setting.folder / f"{name}.sp").write_text(text)
        output, used = self.setting.run_text(name)
        self.cpu[part] = self.cpu.get(part, 0.0) + used
        log(f"  {name}: {used:.1f} CPU s")
        return output


def kick_run(runs, name, band, vctrl, state, period, charge):
    """One transient of the reduced core with charge kicks into p0 and vctrl held at the lock point."""
    setting = runs.setting
    times = kick_times(period)
    stop = times[-1] + (KICK_GUARD + 3) * period
    saves = ["v(clk0)", *[f"v(xcore.xvco.p{node})" for node in range(8)], "v(xcore.xvco.vpd)", "v(xcore.vddr)"]
    text = core_runs.deck(setting, name, band, vctrl, 0, None, [], stop, saves=saves, state=state,
                          short_until=None, without=core_runs.RING_ONLY)

    # Take 100 steps a cycle instead of the deck's 50, since a kick moves the edges by a few ps only.
    step = period / KICK_STEPS
    text, steps = re.subn(r"(?m)^\.tran \S+ (\S+) 0 \S+$", f".tran {step:.3e} \\1 0 {step:.3e}", text)
    text, sources = re.subn(r"(?m)^\.options ", f"{kick_source(times, charge)}\nvlock xcore.vctrl 0 "
                            f"dc {vctrl:.5f}\n.options ", text, count=1)
    if (steps, sources) != (1, 1):
        raise BenchError("core_runs.deck no longer writes the .tran and .options lines that the kick run edits")
    runs.run("kicks", name, text)
    return read_waves(setting.folder / f"{name}.txt", saves), times


def time_mean(data, name):
    return float(np.trapezoid(data[name], data["time"]) / (data["time"][-1] - data["time"][0]))


def run_edges(data, vdd):
    """clk0 edges, p0 rising crossings and the mean ring rail of one kick run."""
    rail = time_mean(data, "v(xcore.vddr)")
    clock = rising(data, "v(clk0)", vdd / 2)
    node = rising(data, "v(xcore.xvco.p0)", rail / 2)
    if clock.size < 20 or node.size < 20:
        raise BenchError(f"the kick run gave {clock.size} clock edges and {node.size} crossings of p0")
    return clock, node, rail


def bias_instants(data, node, start, period, count=BIAS_INSTANTS):
    """Ring node voltages, vpd and vddr at count instants evenly over the last cycle of p0 before start."""
    before = node[node < start - 0.2 * period]
    if before.size < 2:
        raise BenchError("no whole cycle of p0 before the first kick")
    phases = np.arange(count) / count
    moments = before[-2] + phases * (before[-1] - before[-2])
    names = [f"v(xcore.xvco.p{node})" for node in range(8)] + ["v(xcore.xvco.vpd)", "v(xcore.vddr)"]
    return phases, np.array([[np.interp(moment, data["time"], data[name]) for name in names] for moment in moments])


def impulse_response(runs, band, vctrl, state, f0, linearity):
    """h(phase) of p0 from a kicked run and its unkicked twin, and the ring's bias over one cycle."""
    setting = runs.setting
    period = 1 / f0

    # Run the unkicked twin and the kicked ring
    twin, times = kick_run(runs, "noise_twin", band, vctrl, state, period, 0.0)
    kicked, _ = kick_run(runs, "noise_kicks", band, vctrl, state, period, KICK_CHARGE_C)
    twin_clock, twin_node, rail = run_edges(twin, setting.vdd)
    clock, node, _ = run_edges(kicked, setting.vdd)

    # Separate the kicks
    shifts, errors, scatter = kick_shifts(clock, twin_clock, times, period)
    phases = kick_phases(node, times)
    h = shifts / KICK_CHARGE_C
    instant_phases, bias = bias_instants(twin, twin_node, times[0], period)

    # Note the reduced core's drift over the twin
    early = twin_clock[twin_clock < times[0]]
    late = twin_clock[twin_clock > times[-1]]
    cycle = periodic_interpolation(np.arange(200) / 200, phases, h)
    figures = {"kick_count": len(times), "kick_charge_c": KICK_CHARGE_C, "kick_h_mean_s_per_c": float(np.mean(h)),
               "kick_h_rms_s_per_c": float(np.sqrt(np.mean(h ** 2))), "kick_h_cycle_mean_s_per_c": float(np.mean(cycle)),
               "kick_h_cycle_rms_s_per_c": float(np.sqrt(np.mean(cycle ** 2))),
               "kick_h_error_s_per_c": float(np.median(errors)) / KICK_CHARGE_C, "kick_edge_scatter_s": scatter,
               "kick_start_hz": (early.size - 1) / (early[-1] - early[0]),
               "kick_end_hz": (late.size - 1) / (late[-1] - late[0]),
               "kick_mean_hz": (twin_clock.size - 1) / (twin_clock[-1] - twin_clock[0]),
               "kick_vpd_v": time_mean(twin, "v(xcore.xvco.vpd)"), "kick_vddr_v": rail}

    # Repeat at twice the charge for linearity
    if linearity:
        double, _ = kick_run(runs, "noise_kicks_double", band, vctrl, state, period, 2 * KICK_CHARGE_C)
        double_clock, double_node, _ = run_edges(double, setting.vdd)
        double_shifts, _, _ = kick_shifts(double_clock, twin_clock, times, period)

        # Compare at the single charge's phases, since the larger shifts move the later kicks' phases
        double_h = periodic_interpolation(phases, kick_phases(double_node, times), double_shifts / (2 * KICK_CHARGE_C))
        figures["kick_double_ratio"] = float(np.sum(double_h * h) / np.sum(h ** 2))
        figures["kick_double_rms_difference_s_per_c"] = float(np.sqrt(np.mean((double_h - h) ** 2)))
    return phases, h, instant_phases, bias, figures


def ring_node_noise(runs, bias, frequency_hz=FREQUENCY_HZ):
    """Short-circuit noise current into p0 at each instant, from the ring alone with its eight nodes, vpd
    and vddr forced to that instant's values. Returns the total power (instants by frequencies) and each
    device's flicker part (devices by instants by frequencies)."""
    setting = runs.setting
    lines = [f"ring node noise at {setting.corner}", f'.include "{setting.header}"', f'.include "{setting.netlist}"',
             f'.include "{ROOT / "spice" / "vco_ring.spice"}"', "",
             "xring vpd p0 p1 p2 p3 p4 p5 p6 p7 vddr 0 vco_ring",
             "vsense p0 p0_forced 0", "hsense sense 0 vsense 1",
             f"vforce0 p0_forced 0 dc {bias[0][0]:.5f}",
             *[f"vforce{node} p{node} 0 dc {bias[0][node]:.5f}" for node in range(1, 8)],
             f"vforce8 vpd 0 dc {bias[0][8]:.5f} ac 1", f"vforce9 vddr 0 dc {bias[0][9]:.5f}", "",
             ".control", "set filetype=ascii"]
    for number, values in enumerate(bias):
        lines += [f"alter vforce{node} dc = {value:.5f}" for node, value in enumerate(values)]
        lines += [f"noise v(sense) vforce8 {SWEEP} 1", "setplot previous", f"write noise_ring_{number}.raw"]
    lines += [".endc", ".end", ""]
    runs.run("ring_noise", "noise_ring", "\n".join(lines))

    # Collect the total and each device's flicker part at every instant
    totals, parts = [], {}
    for number in range(len(bias)):
        total, _, flicker = noise_spectra(parse_raw(setting.folder / f"noise_ring_{number}.raw"), frequency_hz)
        totals.append(total)
        for name, power in flicker.items():
            parts.setdefault(name, np.zeros((len(bias), frequency_hz.size)))[number] = power
    if not parts:
        raise BenchError("the ring's noise plots hold no flicker part")
    return np.array(totals), np.array(list(parts.values()))


def ring_alone(setting, vpd, vddr, node_voltages):
    """Deck of the ring, its buffers and their loads, with vpd and vddr from sources, run once for each
    (vpd, vddr) pair."""
    cells = variant(upper_text("vco"), "vco", "vco_ring_buffers", drop=("xheader", "xtune", "xbank"))
    path = setting.folder / "noise_vco_ring_buffers.spice"
    path.write_text(cells)

    # Ground the ports left with nothing but their wire loads
    ports, body = subcircuits(cells)["vco_ring_buffers"]
    used = {word.lower() for words in body if not words[0].lower().startswith("c") for word in words[1:]}
    nets = [port if port in used and port != "vss" else "0" for port in ports]
    divide = {f"n{bit}": (core_runs.TARGET_N >> bit) & 1 for bit in range(5)}
    step = 1 / (50 * 800e6)
    lines = [f"ring and buffers at {setting.corner}", f'.include "{setting.header}"', f'.include "{setting.netlist}"',
             *[f'.include "{ROOT / "spice" / (level + ".spice")}"' for level in ("vco_ring", "divider")],
             f'.include "{path}"', "",
             "vdd vdd 0 {vdd}", f"vpd xvco.vpd 0 dc {vpd[0]:.5f}", f"vring vddr 0 dc {vddr[0]:.5f}",
             *[f"vc_{net} {net} 0 {'{vdd}' if level else 0}" for net, level in divide.items()],
             f"xvco {' '.join(nets)} vco_ring_buffers",
             *[f"xload{phase} clk{phase} 0 sky130_fd_pr__cap_mim_m3_1 {core_runs.LOAD_FARAD} mult=1"
               for phase in range(8)],
             "xdiv clk_div n4 n3 n2 n1 n0 div_clk vdd 0 divider", f"cw_div_clk div_clk 0 {DIVIDER_WIRE_F:.3e}",
             ".ic " + " ".join(f"v(xvco.p{node})={value:.4f}" for node, value in enumerate(node_voltages)), "",
             # The 1 GOhm shunt lets the operating point converge at ff, where every stepping method
             # failed and ngspice fell back on a transient operating point that ran for minutes.
             ".options method=trap bypass=0 rshunt=1e9", ".save v(clk0) i(vring)", ".control", "set wr_singlescale",
             "set wr_vecnames"]
    for number, (line, rail) in enumerate(zip(vpd, vddr)):
        lines += [f"alter vpd dc = {line:.6f}", f"alter vring dc = {rail:.6f}",
                  f"tran {step:.3e} {RING_RUN_S:.3e} 0 {step:.3e}", f"wrdata noise_gains_{number}.txt v(clk0) i(vring)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ring_gains(runs, vpd, vddr, node_voltages, running_hz):
    """Kpd and Kdd (Hz/V) of the ring and buffers alone, and the ring's mean current from vddr with its
    slopes against vpd and vddr."""
    setting = runs.setting
    step = TUNE_STEP_V
    points = [(vpd, vddr), (vpd + step, vddr), (vpd - step, vddr), (vpd, vddr + step), (vpd, vddr - step)]
    text = ring_alone(setting, [point[0] for point in points], [point[1] for point in points], node_voltages)
    runs.run("gains", "noise_gains", text)
    hertz, current = [], []
    for number, (line, rail) in enumerate(points):
        data = read_waves(setting.folder / f"noise_gains_{number}.txt", ["v(clk0)", "i(vring)"])
        edges = rising(data, "v(clk0)", setting.vdd / 2)
        edges = edges[edges > RING_SETTLE_S]
        if edges.size < 8:
            raise BenchError(f"the ring alone gave {edges.size} edges at vpd {line:.4f} V, vddr {rail:.4f} V")
        hertz.append((edges.size - 1) / (edges[-1] - edges[0]))
        window = (data["time"] >= edges[0]) & (data["time"] <= edges[-1])
        current.append(-np.trapezoid(data["i(vring)"][window], data["time"][window]) / (edges[-1] - edges[0]))
    if abs(hertz[0] / running_hz - 1) > RING_TOLERANCE:
        raise BenchError(f"the ring alone at the running vpd and vddr gives {hertz[0] / 1e6:.1f} MHz against "
                         f"{running_hz / 1e6:.1f} MHz in the reduced core")
    return {"gain_ring_alone_hz": hertz[0], "gain_kpd_hz_per_v": (hertz[1] - hertz[2]) / (2 * step),
            "gain_kdd_hz_per_v": (hertz[3] - hertz[4]) / (2 * step), "gain_ring_current_a": current[0],
            "gain_current_per_vpd_a_per_v": (current[1] - current[2]) / (2 * step),
            "gain_current_per_vddr_a_per_v": (current[3] - current[4]) / (2 * step)}


def thermal_lines():
    """A plain resistor whose noise gives 4kT at the deck's temperature."""
    return ["ithermal 0 thermal dc 0 ac 0", "rthermal thermal 0 1k"]


def thermal_commands():
    return ["alter ithermal acmag = 1", "noise v(thermal) ithermal lin 1 1meg 1meg",
            "let fourkt = onoise_spectrum^2/1e3", "print fourkt"]


def resistor_lines(resistors):
    """A current source across each resistor for its noise, and a copy of it at 0.1 V for its value."""
    lines = []
    for number, resistor in enumerate(resistors):
        lines += [f"iinject{number} {resistor['first']} {resistor['second']} dc 0 ac 0",
                  f"vcopy{number} copy{number} 0 dc 0.1",
                  f"xcopy{number} copy{number} 0 0 {resistor['cell']} {resistor['size']}"]
    return lines


def resistor_commands(resistors, output, name):
    """Values of the copies, then the transfer from each injection to the output."""
    lines = ["op", *[f"let r{number} = 0.1/(-i(vcopy{number}))" for number in range(len(resistors))],
             *[f"print r{number}" for number in range(len(resistors))], "set appendwrite"]
    for number in range(len(resistors)):
        lines += [f"alter iinject{number} acmag = 1", f"ac {SWEEP}", f"wrdata {name} mag({output})",
                  f"alter iinject{number} acmag = 0"]
    return lines


def resistor_noise(output, resistors, name, folder, frequency_hz=FREQUENCY_HZ):
    """4kT/R of each resistor through its transfer, as a dict of flat name to (R, output power)."""
    fourkt = printed(output, "fourkt")
    if not 1e-21 < fourkt < 3e-20:
        raise BenchError(f"4kT reads {fourkt:.3e} J")
    blocks = read_blocks(folder / name, len(resistors))
    found = {}
    for number, (resistor, block) in enumerate(zip(resistors, blocks)):
        value = printed(output, f"r{number}")
        if value <= 0 or block.shape[0] != frequency_hz.size or not np.allclose(block[:, 0], frequency_hz,
                                                                                 rtol=1e-6):
            raise BenchError(f"the transfer from {resistor['name']} or its value {value:.3e} is not usable")
        # An output node named like the sweep's scale makes wrdata print the scale itself
        if np.allclose(block[:, 1], block[:, 0], rtol=1e-9):
            raise BenchError(f"the transfer from {resistor['name']} reads the frequency sweep, not the output")
        found[resistor["name"]] = (value, fourkt / value * block[:, 1] ** 2)
    return found, fourkt


def core_controls(ports, band, trim_code=TRIM_CODE, trim_range=TRIM_RANGE):
    """Sources for the core's inputs: enabled, sense_short open, pump off and no reference."""
    levels = {"enable": 1, "hold": 0, "hold_sel1": 0, "hold_sel0": 0, "step_up": 0, "step_down": 0, "sense_hold": 0,
              "sense_short": 0, "ref_clk": 0}
    levels |= {f"band{bit}": (band >> bit) & 1 for bit in range(7)}
    if not (0 <= trim_code <= 15 and trim_range in (0, 1)):
        raise BenchError(f"trim code {trim_code} or range {trim_range} is out of range")
    levels |= {f"trim{bit}": (trim_code >> bit) & 1 for bit in range(4)} | {"trim_range": trim_range}
    levels |= {f"n{bit}": (core_runs.TARGET_N >> bit) & 1 for bit in range(5)}
    levels |= {f"cp{bit}": 0 for bit in range(6)}
    return [f"vc_{port} {port} 0 {'{vdd}' if levels[port] else 0}" for port in ports if port in levels]


def slow_nodesets(state):
    """Node sets of the slow blocks from the free-running state, to steer the operating point to it."""
    blocks = tuple(block + "." for block in SLOW_BLOCKS) + ("xcore.xvco.xheader.",)
    kept = []
    for line in state:
        node, value = re.match(r"\.ic v\(([^)]+)\)=(\S+)", line).groups()
        if node.startswith(blocks) or node in SLOW_NETS:
            kept.append(f"v({node})={value}")
    return [".nodeset " + " ".join(kept[start:start + 8]) for start in range(0, len(kept), 8)]


def slow_noise(runs, band, vctrl, state, gains, running, trim_code=TRIM_CODE, trim_range=TRIM_RANGE):
    """Frequency noise of every slow path into the ring, grouped by block, from one .noise of the reduced
    core at its operating point with a noiseless output Kpd*v(vpd) + Kdd*v(vddr), at a trim state."""
    setting = runs.setting
    # The reduced core of the band search, whose ring sits at its balanced operating point. The ring's
    # own devices are left out of the sums, since the impulse sensitivity counts them. At its balanced
    # point the ring moves vpd and vddr by about 10 mV from their running values.
    path = core_runs.core_without(setting, core_runs.RING_ONLY)
    text, core = path.read_text(), path.stem
    cells = netlist_cells(setting, text)
    ports, _ = cells[core]
    top = f"xcore {' '.join('0' if port == 'vss' else port for port in ports)} {core}"
    cells["<top>"] = ([], [top.split()])
    resistors = poly_resistors(cells, "<top>", SLOW_BLOCKS)
    if not any(resistor["name"] == "xcore.xvco.xbank.xrf" for resistor in resistors):
        raise BenchError("the band bank's filtered-gate resistor xrf was not found")

    # Try the operating-point methods until the core is in its working state
    probes = ["v(xcore.xvco.vpd)", "v(xcore.vddr)", *core_runs.OP_PROBES]
    # At ff, 1.89 V and -40 C gmin stepping ended with the sensing block's main source at 1.8 MV and vn
    # 0.44 V above vn_avg, and spice3 source stepping failed, while Gillespie source stepping alone found
    # the working state
    chosen = core_runs.OP_METHODS[setting.op_chosen.get(band, "defaults")][0]
    methods = sorted(dict.fromkeys([*(options for options, *_ in core_runs.OP_METHODS.values()), "gminsteps=0"]),
                     key=lambda method: method != chosen)
    def slow_deck(method, seeds, control):
        return "\n".join([f"slow path noise at {setting.corner}", *setting.includes(), f'.include "{path}"', "",
                          "vdd vdd 0 {vdd}", *core_controls(ports, band, trim_code, trim_range), top,
                          f"vlock xcore.vctrl 0 dc {vctrl:.5f} ac 1",
                          f"bshift shift 0 v = {gains['gain_kpd_hz_per_v']:.6e}*v(xcore.xvco.vpd) + "
                          f"{gains['gain_kdd_hz_per_v']:.6e}*v(xcore.vddr)",
                          *resistor_lines(resistors), *thermal_lines(), *seeds, "",
                          f".options rshunt=1e9 {method}", ".control", *control, ".endc", ".end", ""])

    def working(values):
        return (core_runs.working_state(values, setting.vdd, sensing=False)
                and abs(values["v(xcore.vn)"] - values["v(xcore.vn_avg)"]) < SENSE_OFFSET_V)

    # Solve the operating point alone first. The noise analyses solve it again from the start, and at ff,
    # 1.89 V and -40 C Gillespie source stepping found it in the op and failed in the noise analysis that
    # followed, so the noise deck is seeded with the whole solved state.
    prints = [f"print {probe}" for probe in probes]
    for method in methods:
        seeds = [*slow_nodesets(state), core_runs.tune_nodeset(vctrl)]
        try:
            output = runs.run("slow", "noise_slow_op", slow_deck(method, seeds, ["op", *prints,
                                                                               "wrnodev noise_slow_op.ic"]))
        except BenchError as error:
            log(f"  noise_slow: operating point with '{method or 'defaults'}' failed: {error}")
            continue
        values = {probe: printed(output, probe) for probe in probes}
        if working(values):
            break
        log(f"  noise_slow: operating point with '{method or 'defaults'}' is not the working state")
    else:
        raise BenchError("no operating-point method reached the working state of the reduced core")

    solved = re.findall(r"(?m)^\.ic v\(([^)#]+)\) = (\S+)$", (setting.folder / "noise_slow_op.ic").read_text())
    if len(solved) < 100:
        raise BenchError(f"the solved state of the reduced core holds {len(solved)} nodes")
    pairs = [f"v({node})={value}" for node, value in solved]
    seeds = [".nodeset " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    (setting.folder / "noise_slow_resistors.txt").unlink(missing_ok=True)
    output = runs.run("slow", "noise_slow", slow_deck(method, seeds, [
        "set filetype=ascii", "set wr_singlescale", "set wr_vecnames", "op", *prints,
        f"noise v(shift) vlock {SWEEP} 1", "setplot previous", "write noise_slow.raw",
        "alter vlock acmag = 0", *resistor_commands(resistors, "v(shift)", "noise_slow_resistors.txt"),
        *thermal_commands()]))
    values = {probe: printed(output, probe) for probe in probes}
    if not working(values):
        raise BenchError("the noise deck's operating point, seeded with the solved state, is not the working state")

    # Compare the operating point with the running state
    moved = {"vpd": values["v(xcore.xvco.vpd)"] - running["vpd"], "vddr": values["v(xcore.vddr)"] - running["vddr"]}
    if max(abs(value) for value in moved.values()) > OP_DRIFT_V:
        raise BenchError(f"the operating point moves vpd by {moved['vpd'] * 1e3:.1f} mV and vddr by "
                         f"{moved['vddr'] * 1e3:.1f} mV from the running state")

    # Group the device noise, then add each resistor's
    _, devices, _ = noise_spectra(parse_raw(setting.folder / "noise_slow.raw"))
    devices = {name: power for name, power in devices.items()
               if not any(f".{part}" in name for part in RING_PARTS)}
    sums = group_noise(devices, GROUPS)
    powers, fourkt = resistor_noise(output, resistors, "noise_slow_resistors.txt", setting.folder)
    figures = {"slow_vpd_moved_v": moved["vpd"], "slow_vddr_moved_v": moved["vddr"],
               "slow_vn_less_vn_avg_v": values["v(xcore.vn)"] - values["v(xcore.vn_avg)"], "slow_fourkt_j": fourkt}
    for name, (value, power) in powers.items():
        group = group_noise({f"r.{name}": power}, GROUPS)
        for key, added in group.items():
            sums[key] = sums.get(key, 0) + added
        figures[f"slow_r_{name.removeprefix('xcore.').replace('.', '_')}_ohm"] = value
    return sums, figures


def running_point(state):
    """vpd, vddr and the eight ring nodes of the core in a free-running state (.ic lines)."""
    values = dict(re.match(r"\.ic v\(([^)]+)\)=(\S+)", line).groups() for line in state)
    names = ["xcore.xvco.vpd", "xcore.vddr", *[f"xcore.xvco.p{node}" for node in range(RING_NODES)]]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the free-running state has no {', '.join(missing)}")
    vpd, vddr, *nodes = (float(values[name]) for name in names)
    return vpd, vddr, nodes


def trim_response(runs, band, vctrl, state, gains):
    """The ring's relative frequency change per relative change of vddr, and the gain of one sensing
    amplifier, at trim codes 0, 8 and 15 of both ranges, from one .ac run of the reduced core at 1 MHz
    for each.

    The supply is driven with sense_short open and sense_hold low, so that at 1 MHz, above the sensing
    chain's high-pass corner, the held trim step and the supply ripple take the same path. Returns a
    list of (code, range, ratio, gain) and the largest phase of a ratio from the real axis in degrees.
    """
    setting = runs.setting
    path = core_runs.core_without(setting, core_runs.RING_ONLY)
    core = path.stem
    ports, _ = subcircuits(path.read_text())[core]
    top = f"xcore {' '.join('0' if port == 'vss' else port for port in ports)} {core}"
    f0 = gains["gain_ring_alone_hz"]
    probes = ["v(xcore.xvco.vpd)", "v(xcore.vddr)", "v(xcore.vd)", "v(xcore.vf)", *core_runs.OP_PROBES]
    readings = ["shift_re", "shift_im", "vddr_re", "vddr_im", "amp_gain"]
    # Each trim state takes its own operating point, trying each shunt in turn, since one shunt does not
    # suit every state: with 1 GOhm on every node trim 0 left vd at 7.4 V and with 10 GOhm trim 15 left it
    # at 4.8 V (tt, band 34), each with every probe of the core's working state in range. Without a
    # shunt, vn_avg sat 1.25 V below vn or the operating point ran for minutes. At ff, trim 0 of the
    # high range, 10 GOhm failed both stepping methods outright, so a failed method also moves on.
    values = {name: [] for name in [*probes, *readings]}
    for code, trim_range in TRIM_STATES:
        for method in TRIM_METHODS:
            lines = [f"trim response at {setting.corner}", *setting.includes(), f'.include "{path}"', "",
                     "vdd vdd 0 dc {vdd} ac 1", *core_controls(ports, band, code, trim_range), top,
                     f"vlock xcore.vctrl 0 dc {vctrl:.5f}",
                     f"bshift shift 0 v = {gains['gain_kpd_hz_per_v']:.6e}*v(xcore.xvco.vpd) + "
                     f"{gains['gain_kdd_hz_per_v']:.6e}*v(xcore.vddr)",
                     *slow_nodesets(state), core_runs.tune_nodeset(vctrl), "",
                     f".options {method}", ".control", "op", *[f"print {probe}" for probe in probes],
                     "ac lin 1 1meg 1meg",
                     "let shift_re = real(v(shift))", "let shift_im = imag(v(shift))",
                     "let vddr_re = real(v(xcore.vddr))", "let vddr_im = imag(v(xcore.vddr))",
                     "let amp_gain = mag((v(xcore.vd) - v(xcore.vf))/(v(xcore.vn) - v(xcore.vn_avg)))/2",
                     *[f"print {name}" for name in readings], ".endc", ".end", ""]
            name = f"trim_response_{code}_{trim_range}"
            try:
                output = runs.run("trim", name, "\n".join(lines))
            except BenchError as error:
                log(f"  {name}: operating point with '{method}' failed: {error}")
                continue
            point = {probe: every_printed(output, probe, 1)[0] for probe in probes}

            # An operating point can leave an amplifier output outside the rails with every probe of the
            # core's working state in range, so the outputs and the sensing average are checked too.
            if (core_runs.working_state(point, setting.vdd, sensing=False)
                    and abs(point["v(xcore.vn)"] - point["v(xcore.vn_avg)"]) < SENSE_OFFSET_V
                    and all(AMPLIFIER_MARGIN_V < point[net] < setting.vdd - AMPLIFIER_MARGIN_V
                            for net in ("v(xcore.vd)", "v(xcore.vf)"))):
                break
            log(f"  {name}: operating point with '{method}' is not the working state")
        else:
            raise BenchError(f"no operating point of the reduced core at trim {code}, range {trim_range} is its "
                             "working state")
        for name in [*probes, *readings]:
            values[name].append(every_printed(output, name, 1)[0] if name in readings else point[name])

    # Relative frequency change per relative supply change
    found, worst_phase = [], 0.0
    for number, (code, trim_range) in enumerate(TRIM_STATES):
        shift = values["shift_re"][number] + 1j * values["shift_im"][number]
        ripple = values["vddr_re"][number] + 1j * values["vddr_im"][number]
        if abs(ripple) == 0:
            raise BenchError("the supply source moves no vddr in the trim run")
        ratio = (shift / f0) / (ripple / values["v(xcore.vddr)"][number])
        worst_phase = max(worst_phase, abs(np.degrees(np.angle(ratio * np.sign(ratio.real or 1)))))
        found.append((code, trim_range, float(ratio.real), values["amp_gain"][number]))
        log(f"  trim {code:2d} range {trim_range}: {ratio.real:.4f} %/% ({abs(ratio):.4f} at "
            f"{np.degrees(np.angle(ratio)):.1f} deg), amplifier gain {values['amp_gain'][number]:.3f}")
    return found, worst_phase


def every_printed(output, name, count):
    """Each value that ngspice printed as name = value, which must appear count times."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if len(found) != count:
        raise BenchError(f"ngspice printed {name} {len(found)} times, {count} expected")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise BenchError(f"ngspice printed {name} as {found}") from None
    if not np.all(np.isfinite(values)):
        raise BenchError(f"ngspice printed {name} = {values}")
    return values


def null_fit(points):
    """Fit r = S - k g to (gain, ratio) points: the sensitivity without compensation S, the gain that
    nulls it S / k and the largest residual as a share of S."""
    table = np.asarray(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise BenchError("the trim fit needs (gain, ratio) points")
    gains, ratios = table.T
    if gains.size < 3 or np.ptp(gains) <= 0 or not (np.all(np.isfinite(gains)) and np.all(np.isfinite(ratios))):
        raise BenchError("the trim fit needs three or more finite points with different gains")
    slope, intercept = np.polyfit(gains, ratios, 1)
    if not (intercept > 0 and slope < 0):
        raise BenchError(f"the trim fit gives a sensitivity of {intercept:.4f} falling by {-slope:.4f} per unit "
                         "gain, so the amplifiers do not compensate")
    residual = float(np.max(np.abs(ratios - (intercept + slope * gains))) / intercept)
    return float(intercept), float(intercept / -slope), residual


def pump_noise(runs, vctrl, code):
    """Noise current of the pump into vctrl with both switches on, fed by the bias block's icp."""
    setting = runs.setting
    top = ["xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias",
           *pump_lines(code)]
    cells = netlist_cells(setting)
    cells["<top>"] = ([], [line.split() for line in top if line.startswith("x")])
    resistors = poly_resistors(cells, "<top>", PUMP_BLOCKS)
    lines = [f"pump noise at {setting.corner}", f'.include "{setting.header}"', f'.include "{setting.netlist}"', "",
             "vdd vdd 0 {vdd}", "vc_enable enable 0 {vdd}", *top,
             *[f"xload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"
               for net in ("ivr_band", "igm_band", "isense", "iamp_d", "iamp_f")],
             "vsense out out_forced 0", f"vhold out_forced 0 dc {vctrl:.5f} ac 1", "hsense sense 0 vsense 1",
             *resistor_lines(resistors), *thermal_lines(), "",
             ".control", "set filetype=ascii", "set wr_singlescale", "set wr_vecnames",
             "op", "print i(vsense)", f"noise v(sense) vhold {SWEEP} 1", "setplot previous", "write noise_pump.raw",
             "alter vhold acmag = 0", *resistor_commands(resistors, "v(sense)", "noise_pump_resistors.txt"),
             *thermal_commands(), ".endc", ".end", ""]
    (setting.folder / "noise_pump_resistors.txt").unlink(missing_ok=True)
    output = runs.run("pump", "noise_pump", "\n".join(lines))
    _, devices, flicker = noise_spectra(parse_raw(setting.folder / "noise_pump.raw"))
    sums = group_noise(devices, PUMP_GROUPS)
    powers, _ = resistor_noise(output, resistors, "noise_pump_resistors.txt", setting.folder)
    for name, (_, power) in powers.items():
        for key, added in group_noise({f"r.{name}": power}, PUMP_GROUPS).items():
            sums[key] = sums.get(key, 0) + added
    psd = sum(sums.values())
    flicker = flicker_part(flicker, psd)
    at_1m = np.argmin(np.abs(FREQUENCY_HZ - 1e6))
    return psd, flicker, {"pump_net_current_a": printed(output, "i(vsense)"),
                          "pump_bias_share_1m": float(sums.get("bias", np.zeros_like(psd))[at_1m] / psd[at_1m]),
                          "pump_flicker_share_1m": float(flicker[at_1m] / psd[at_1m])}


def flicker_part(flicker, total):
    """The devices' flicker parts summed, checked against the whole PSD that holds them."""
    if not flicker:
        raise BenchError("the noise plot holds no flicker part")
    summed = np.sum(list(flicker.values()), axis=0)
    if summed.shape != np.shape(total) or np.any(summed < 0) or np.any(summed > np.asarray(total) * (1 + 1e-6)):
        raise BenchError("the flicker parts are negative, of another sweep or above the whole PSD")
    return summed


def divider_noise(runs):
    """Edge-time variance of div_clk from the divider's output stage held at its switching point."""
    setting = runs.setting
    _, body = netlist_cells(setting)["divider"]
    stage = [words for words in body if "div_clk" in [word.lower() for word in words[1:-1]]]
    inputs = {words[1].lower() for words in stage}
    if not stage or len(inputs) != 1:
        raise BenchError("the divider's output stage is not a set of drivers on one input")
    driven = inputs.pop()
    flops = [words for words in body if words not in stage and driven in [word.lower() for word in words[1:-1]]]
    if len(flops) != 1 or flops[0][1].lower() != "clk_in":
        raise BenchError(f"{driven} has {len(flops)} drivers in the divider, one flop on clk_in expected")

    def local(words):
        return " ".join("0" if word.lower() == "vss" else word for word in words)

    half = setting.vdd / 2
    load = [f"cw_div_clk div_clk 0 {DIVIDER_WIRE_F:.3e}", "vref ref_clk 0 0",
            "xpfd ref_clk div_clk up upb dn dnb vdd 0 pfd"]

    # Find the switching point, then the noise there
    lines = [f"divider output stage noise at {setting.corner}", f'.include "{setting.header}"',
             f'.include "{setting.netlist}"', "", "vdd vdd 0 {vdd}", f"vin {driven} 0 dc {half:.4f} ac 1",
             *[local(words) for words in stage], *load, "",
             ".control", f"dc vin {0.3 * setting.vdd:.4f} {0.7 * setting.vdd:.4f} 5m",
             f"meas dc coarse when v(div_clk)={half:.4f}", "let low = coarse - 6m", "let high = coarse + 6m",
             "dc vin $&low $&high 20u", f"meas dc threshold when v(div_clk)={half:.4f}",
             "alter vin dc = $&threshold", "op", "print v(div_clk)",
             "noise v(div_clk) vin dec 20 1k 100g", "print onoise_total",
             f"noise v(div_clk) vin dec 20 {core_runs.REFERENCE_HZ / 2:.4e} 100g", "print onoise_total",
             ".endc", ".end", ""]
    output = runs.run("divider", "noise_divider", "\n".join(lines))
    totals = [float(value) for value in re.findall(r"(?m)^onoise_total\s*=\s*(\S+)", output)]
    biased = printed(output, "v(div_clk)")
    if len(totals) != 2 or abs(biased - half) > 0.05 * setting.vdd:
        raise BenchError(f"the output stage sits at {biased:.3f} V at its threshold, with {len(totals)} noise totals")

    # Time a rising div_clk edge behind the retiming flop
    flop = local(flops[0]).split()
    clocking = ["vclock clock_source 0 pulse(0 {vdd} 0.5n 60p 60p 0.565n 1.25n)", "rclock clock_source clock 200",
                "xclock clock clk_in vdd 0 phase_buffer", "vdata data 0 pulse(0 {vdd} 1.1n 100p 100p 1.15n 2.5n)"]
    edges = [f"divider output edge at {setting.corner}", f'.include "{setting.header}"',
             f'.include "{setting.netlist}"', "", "vdd vdd 0 {vdd}", *clocking,
             " ".join([flop[0], flop[1], "data", *flop[3:]]), *[local(words) for words in stage], *load, "",
             ".options method=trap", f".tran {DIVIDER_STEP_S:.1e} 8n 0 {DIVIDER_STEP_S:.1e}", ".control",
             "set wr_singlescale", "set wr_vecnames", "run", "wrdata noise_divider_edge.txt v(div_clk)", ".endc",
             ".end", ""]
    runs.run("divider", "noise_divider_edge", "\n".join(edges))
    data = read_waves(setting.folder / "noise_divider_edge.txt", ["v(div_clk)"])
    slopes = []
    for crossing in rising(data, "v(div_clk)", half):
        near = (np.abs(data["time"] - crossing) < 100e-12) & (np.abs(data["v(div_clk)"] - half) < 0.1 * setting.vdd)
        if np.sum(near) >= 3:
            slopes.append(np.polyfit(data["time"][near], data["v(div_clk)"][near], 1)[0])
    if len(slopes) < 2:
        raise BenchError(f"the divider edge run gave {len(slopes)} usable rising edges of div_clk")
    slew = float(np.mean(slopes))
    sigma = totals[0] / slew
    return 2 * sigma ** 2 / core_runs.REFERENCE_HZ, {
        "divider_threshold_v": printed(output, "threshold"), "divider_noise_v": totals[0],
        "divider_noise_above_25m_v": totals[1], "divider_slew_v_per_s": slew, "divider_sigma_s": sigma}


# Measurement

def source(name, kind, psd, frequency_hz=FREQUENCY_HZ):
    psd = np.broadcast_to(np.asarray(psd, dtype=float), frequency_hz.shape).copy()
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise BenchError(f"the {name} source has a PSD that is negative or not finite")
    return {"name": name, "kind": kind, "frequency_hz": frequency_hz.copy(), "psd": psd}


def measure(setting, band, vctrl, state, frequency_hz, code, linearity=False, trim_code=TRIM_CODE,
            trim_range=TRIM_RANGE, gains=None):
    """Noise sources of the PLL at one corner and lock point, each in a form that the loop model shapes.

    setting is a core_runs.Setting, band the searched band code, vctrl the lock point's control voltage,
    state the .ic lines of a free run of the whole core at vctrl (core_runs.settle) and frequency_hz its
    frequency. With linearity, the kicks are repeated at twice the charge. The sensing chain runs at the
    trim code and range given. gains are the ring's gains (ring_gains) if already measured near this
    state. Returns the sources (dicts of name, kind, frequency_hz and psd, and for the pump its flicker
    part) and the supporting figures.
    """
    runs = Runs(setting)
    figures = {}
    sources = []
    at_1m = np.argmin(np.abs(FREQUENCY_HZ - 1e6))

    # Measure the ring's impulse sensitivity and node noise
    log("ring impulse sensitivity from charge kicks into p0")
    h_phase, h, instant_phase, bias, kick_figures = impulse_response(runs, band, vctrl, state, frequency_hz,
                                                                     linearity)
    figures |= kick_figures
    log(f"ring node noise at {len(bias)} bias points over the cycle")
    totals, devices = ring_node_noise(runs, bias)
    flickers = np.sum(devices, axis=0)
    levels = [white_level(total, flicker) for total, flicker in zip(totals, flickers)]
    whites = np.array([level for level, _ in levels])
    psd, white_y, flicker_y = ring_frequency_noise(h_phase, h, instant_phase, whites, devices, frequency_hz)
    sources.append(source("ring", "frequency", psd))
    _, _, node_sum_y = ring_frequency_noise(h_phase, h, instant_phase, whites, flickers, frequency_hz)
    figures |= {"node_instants": len(bias), "node_white_mean_a2_per_hz": float(np.mean(whites)),
                "node_white_max_a2_per_hz": float(np.max(whites)),
                "node_white_spread": max(spread for _, spread in levels),
                "node_flicker_1m_mean_a2_per_hz": float(np.mean(flickers[:, at_1m])),
                "node_flicker_1m_max_a2_per_hz": float(np.max(flickers[:, at_1m])),
                "node_flicker_devices": devices.shape[0], "ring_white_sy_per_hz": float(white_y),
                "ring_flicker_sy_1m_per_hz": float(flicker_y[at_1m]),
                "ring_flicker_node_sum_sy_1m_per_hz": float(node_sum_y[at_1m])}

    # Measure the slow paths through vpd and vddr
    log("ring gains and the slow paths through vpd and vddr")
    running = {"vpd": figures["kick_vpd_v"], "vddr": figures["kick_vddr_v"]}
    if gains is None:
        gains = ring_gains(runs, running["vpd"], running["vddr"], bias[0][:8], figures["kick_mean_hz"])
    elif abs(gains["gain_ring_alone_hz"] / figures["kick_mean_hz"] - 1) > RING_TOLERANCE:
        raise BenchError(f"the ring gains were taken at {gains['gain_ring_alone_hz'] / 1e6:.1f} MHz, the kick "
                         f"runs ran at {figures['kick_mean_hz'] / 1e6:.1f} MHz")
    figures |= gains
    sums, slow_figures = slow_noise(runs, band, vctrl, state, gains, running, trim_code, trim_range)
    figures |= slow_figures
    missing = [name for name in GROUPS if name not in sums]
    if missing:
        raise BenchError(f"the slow path deck has no device in {', '.join(missing)}")
    sources += [source(name, "frequency", sums[name]) for name in GROUPS]
    figures["slow_other_1m_hz2_per_hz"] = float(np.broadcast_to(sums.get("other", 0.0), FREQUENCY_HZ.shape)[at_1m])

    # Measure the pump and the divider
    log("pump noise current into vctrl")
    psd, flicker, pump_figures = pump_noise(runs, vctrl, code)
    sources.append(source("pump", "current", psd) | {"flicker": source("pump", "current", flicker)["psd"]})
    figures |= pump_figures
    log("divider output stage at its switching point")
    psd, divider_figures = divider_noise(runs)
    sources.append(source("divider", "timing", psd))
    figures |= divider_figures
    figures |= {f"cpu_{part}_s": used for part, used in runs.cpu.items()}
    figures["cpu_measure_s"] = sum(runs.cpu.values())
    return sources, figures


# Command line

UNITS = {"frequency": "Hz^2/Hz", "current": "A^2/Hz", "timing": "s^2/Hz"}
SECTIONS = [("kick", "noise_twin, noise_kicks (reduced core transients)"),
            ("node", "noise_ring (.noise of the ring alone at the cycle's bias points)"),
            ("ring", "noise_twin, noise_kicks and noise_ring combined"),
            ("gain", "noise_gains (transients of the ring and buffers alone)"),
            ("slow", "noise_slow (.noise and .ac of the reduced core at its operating point)"),
            ("pump", "noise_pump (.noise and .ac of the bias block and pump)"),
            ("divider", "noise_divider, noise_divider_edge (output stage .noise and edge transient)"),
            ("cpu", "CPU time of each part")]


def report(sources, figures, corner):
    log(f"noise sources at {corner}, schematic")
    log(f"{'source':10s} {'kind':10s} {'unit':8s}" + "".join(f"{f'{hertz:.0e} Hz':>12s}" for hertz in REPORT_HZ))
    for entry in sources:
        values = [np.interp(hertz, entry["frequency_hz"], entry["psd"]) for hertz in REPORT_HZ]
        log(f"{entry['name']:10s} {entry['kind']:10s} {UNITS[entry['kind']]:8s}"
            + "".join(f"{value:12.3e}" for value in values))
    for prefix, runs in SECTIONS:
        log(f"{runs}, schematic, {corner}")
        for name, value in figures.items():
            if name.startswith(prefix + "_"):
                log(f"  {name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="Noise sources of the PLL at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    began = time.time()
    setting = core_runs.Setting(args.corner, [], args.out or ROOT / "build" / "runs" / f"noise-{args.corner}")
    log(f"noise bench at {setting.corner}, runs in {setting.folder}")
    try:
        band, f_vcm = core_runs.search_band(setting)
        code = core_runs.counted_code(setting, band, core_runs.TARGET_N)[0]
        _, vctrl, _, _, _ = core_runs.preset(setting, band, f_vcm)
        state, hertz, _, _ = core_runs.settle(setting, band, vctrl)
        log(f"lock point: band {band}, vctrl {vctrl:.4f} V, free-running at {hertz / 1e6:.3f} MHz")
        before = setting.cpu_s
        sources, figures = measure(setting, band, vctrl, state, hertz, code, linearity=setting.corner == "tt")
    except BenchError as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    report(sources, figures, setting.corner)
    log(f"search and free run CPU s = {before:.1f}")
    log(f"bench CPU s = {setting.cpu_s:.1f}")
    log(f"bench wall s = {time.time() - began:.1f}")


if __name__ == "__main__":
    main()
