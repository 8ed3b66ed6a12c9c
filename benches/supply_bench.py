"""Supply sensitivity bench"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bands_bench  # noqa: E402
import core_runs  # noqa: E402
from core_runs import BenchError, log, side_by_side  # noqa: E402
from pll import measure, model  # noqa: E402

TARGET_N = 16
TARGET_HZ = TARGET_N * core_runs.REFERENCE_HZ
# The rows' tones. 1 and 5 MHz are sines in one run; 200 kHz is quasi-static, from two runs stepped
# 10 mV down and up, because its sine needs a 5 us run (about 1,900 CPU s at a corner)
TONE_NAMES = ("200k", "1m", "5m")
TONES_HZ = (1e6, 5e6)
# Each tone is 20 mV peak to peak, the row's ripple, so the two sines together swing 40 mV
TONE_V = 0.010
SOURCE_OHM = 0.5
STEP_S = 25e-12

# Ripple run: one period of 1 MHz, five of 5 MHz, after a short lead from the free-running state
LEAD_S = 20e-9
RIPPLE_S = 1e-6

# Quasi-static runs: vdd ramps to 10 mV off its mean in 5 ns and holds. The compensation's fast path
# settles within tens of ns, and its slow corners (the bank gate's filter, C_avg) lie near 5 kHz or
# below, so over 200 ns they move under 1 % of the step. The frequency is read over the last 50 ns
# (40 cycles), and over the 50 ns before it as a settling check.
RAMP_S = 5e-9
STATIC_S = 200e-9
STATIC_FROM_S = 150e-9
STATIC_CHECK_S = 100e-9

# Free runs and the trim's short runs
FREE_S = 60e-9
TRIM_RUN_S = 40e-9
TRIM_FROM_S = 15e-9
PROBE_STEP_V = 0.04
LOCK_TOLERANCE = 0.01
PROBES = 3
SETTLE_RUNS = 4
SENSING_TOLERANCE_V = 1e-3
PRESET_NODES = (".ic v(vctrl)=", ".ic v(xfilter.zero)=")
VCTRL_NODES = (".ic v(vctrl)=", ".ic v(xfilter.", ".ic v(xvco.xtune.")

# Temperature range ends, for the trim found at the far end
ROOM_C = 27.0
COLD_C = -40.0
HOT_C = 125.0

PAIRS = [(node, node + 4) for node in range(4)]
RING_SAVES = [f"v(xvco.p{node})" for node in range(8)]
CONTROL_NETS = ("enable", "hold", "hold_sel1", "hold_sel0", "step_up", "step_down", "sense_short", "sense_hold",
                "trim_range", *[f"band{bit}" for bit in range(7)], *[f"trim{bit}" for bit in range(4)])
WIRES = {net: farad for net, farad in bands_bench.WIRES.items() if net not in ("clk_div", "q1")}


def high_range_band(n=TARGET_N):
    """The lowest band[6:2] that takes the high trim range at N, from the control logic's parameters."""
    text = (ROOT / "rtl" / "pll_ctrl.sv").read_text()
    found = re.findall(rf"HIGH_RANGE_BAND_N{n}\s*=\s*5'd(\d+)", text)
    if len(found) != 1:
        raise BenchError(f"rtl/pll_ctrl.sv gives HIGH_RANGE_BAND_N{n} {len(found)} times")
    return int(found[0])


def ring_only_vco(text):
    """The vco subcircuit with each phase buffer and the divider tap replaced by its input alone.

    The ring's nodes keep the buffers' input load, and the buffers, which run on vdd and drive only the
    phase select, leave the run."""
    text, buffers = re.subn(r"(?m)^xbuffer(\w*) (p\d) clk\w* vdd vss phase_buffer$", r"xbuffer\1 \2 vdd vss phase_dummy",
                            text)
    header = re.search(r"(?ms)^\.subckt vco .*?\n(?!\+)", text)
    if buffers != 9 or header is None:
        raise BenchError("spice/vco.spice no longer has the nine phase buffers and the .subckt line that the bench "
                         "replaces")
    ports = header.group(0).replace("\n+", " ").split()[2:]
    kept = [port for port in ports if not re.fullmatch(r"clk\d|clk_div", port)]
    if len(ports) - len(kept) != 9:
        raise BenchError("the vco subcircuit no longer has nine clock ports")
    return text.replace(header.group(0), f".subckt vco_ring_loads {' '.join(kept)}\n").replace(
        ".ends", ".ends vco_ring_loads", 1), kept


def crossings(data, vdd, start):
    """Crossing times of each ring node pair, both directions, after start: eight lists a cycle each."""
    found = []
    for first, second in PAIRS:
        difference = data[f"v(xvco.p{first})"] - data[f"v(xvco.p{second})"]
        for rising in (True, False):
            edges = measure.edge_times(data["time"], difference, 0.0, rising=rising, hysteresis=0.1 * vdd)
            found.append(edges[edges > start])
    return found


def pair_frequency(data, vdd, start):
    """Mean frequency over the crossings of the ring's first node pair after start."""
    edges = crossings(data, vdd, start)[0]
    if edges.size < 5:
        raise BenchError(f"the ring gave {edges.size} crossings after {start * 1e9:.0f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def relocate(setting, name, temperature=None):
    """Give a bench's runs a folder of their own, with a header of their own at another temperature if one
    is given."""
    header = setting.header.read_text()
    if temperature is not None:
        header, count = re.subn(r"(?m)^\.temp\s+\S+$", f".temp {temperature:g}", header)
        if count != 1:
            raise BenchError(f"{setting.header} sets the temperature {count} times, once expected")
    setting.folder = setting.folder / name
    setting.folder.mkdir(parents=True, exist_ok=True)
    (setting.folder / ".spiceinit").write_text(core_runs.SPICEINIT)
    setting.header = setting.folder / "header.spice"
    setting.header.write_text(header)
    if temperature is not None:
        setting.temperature = float(temperature)
        setting.corner = f"{setting.corner} at {temperature:g} C"


class SupplyBench(bands_bench.Bench):
    """The oscillator, its bias, tune path, band bank, header, sensing block and amplifiers, with vctrl on
    the loop filter's capacitors, at one corner."""

    # At ff, 1.89 V and 125 C both methods left vcm at -3.3 V with the filter's hold gate in the deck,
    # and a 1 GOhm shunt on every node found the working state
    OP_METHODS = ("", "gminsteps=0 srcsteps=20", "rshunt=1e9")

    def __init__(self, corner, out, temperature=None, folder=None):
        super().__init__(corner, out or ROOT / "build" / "runs" / f"supply-{corner}")
        if temperature is not None:
            relocate(self.setting, folder or f"at_{temperature:g}c", temperature)
        elif folder is not None:
            relocate(self.setting, folder)
        self.running_vn = None
        text, self.vco_ports = ring_only_vco((ROOT / "spice" / "vco.spice").read_text())
        self.vco_file = self.setting.folder / "vco_ring_loads.spice"
        self.vco_file.write_text(text)

    def bias_presets(self):
        # At ff, 1.89 V and 125 C the vcm string's short xhigh_po units gave every method an operating point
        # with vcm near -3.1 V, so its taps get node sets at their nominal levels too
        middle = self.vdd / 2
        return [*super().bias_presets(), f".nodeset v(vcm)={middle:.4f} v(vcm_low)={middle - self.vdd / 6:.4f} "
                                          f"v(vcm_high)={middle + self.vdd / 6:.4f}"]

    def includes(self):
        setting = self.setting
        return [f'.include "{setting.header}"', f'.include "{setting.netlist}"',
                f'.include "{ROOT / "spice" / "vco_ring.spice"}"', f'.include "{self.vco_file}"']

    def supply_deck(self, name, band, vctrl, stop, controls, trim=8, trim_range=0, state=None, ripple=False,
                    end_state=None, saves=(), presets=(), offset=None):
        """One run. controls sets the static control nets (hold, hold_sel, steps, sense_short, sense_hold);
        state is the .ic lines of an earlier run's end, else the ring is kicked from the operating point.
        ripple adds the sine tones to vdd; offset ramps vdd that far off its mean and holds it."""
        lines = [f"supply at {self.setting.corner}: {name}", *self.includes(), ""]

        # Supply through its source resistance, with the tones started as sines from the mean
        if offset is None:
            lines.append("vmean supply_0 0 {vdd}")
        else:
            lines.append(f"vmean supply_0 0 pwl(0 {{vdd}} {RAMP_S:.3e} {{vdd{offset:+.4f}}})")
        tones = TONES_HZ if ripple else ()
        for index, hertz in enumerate(tones):
            lines.append(f"vtone{index} supply_{index + 1} supply_{index} sin(0 {TONE_V} {hertz:.6g} 0 0 0)")
        lines.append(f"rsource supply_{len(tones)} vdd {SOURCE_OHM}")

        # Static controls
        levels = {"enable": 1, "hold": 0, "hold_sel1": 0, "hold_sel0": 0, "step_up": 0, "step_down": 0,
                  "sense_short": 0, "sense_hold": 0, "trim_range": trim_range}
        levels |= controls
        levels |= {f"band{bit}": (band >> bit) & 1 for bit in range(7)}
        levels |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(4)}
        lines += [f"vc_{net} {net} 0 {'{vdd}' if levels[net] else '0'}" for net in CONTROL_NETS]

        # Blocks as connected in the core, the ring's nodes loaded by the buffers' inputs
        ports = " ".join("0" if port == "vss" else port for port in self.vco_ports)
        lines += ["xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias",
                  "xload_icp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
                  f"xvco {ports} vco_ring_loads",
                  "xsense sense_short sense_hold isense vn vn_avg vddr vdd 0 supply_sense",
                  "xampf vn vn_avg iamp_f trim3 trim2 trim1 trim0 trim_range vf vdd 0 sense_amp",
                  "xampd vn_avg vn iamp_d trim3 trim2 trim1 trim0 trim_range vd vdd 0 sense_amp",
                  "xfilter hold hold_sel1 hold_sel0 vcm vcm_low vcm_high vctrl vdd 0 loop_filter"]
        lines += [f"cw_{net} {net} 0 {farad}" for net, farad in WIRES.items()]

        # Start from a running state, or kick the ring with vctrl on the filter's capacitors
        if state is not None:
            lines += [line for line in state if levels["hold"] or not line.startswith(PRESET_NODES)]
        else:
            rail = self.vdd - 0.1
            kicks = " ".join(f"v(xvco.p{node})={level:.3f}" for node, level in
                             enumerate([rail, 0, 0, 0, 0, rail, rail, rail]))
            lines.append(f".ic v(vddr)={rail:.3f} {kicks}")
            lines += self.bias_presets()
            lines += presets
        if not levels["hold"]:
            lines.append(f".ic v(vctrl)={vctrl:.5f} v(xfilter.zero)={vctrl:.5f}")
        lines.append(core_runs.tune_nodeset(vctrl).replace("xcore.", ""))

        saves = ["v(vdd)", "v(vddr)", "v(vctrl)", "v(vn)", "v(vn_avg)", "v(vcm)", *RING_SAVES, *saves]
        lines += ["", f".options method=trap bypass=0 klu {self.op_options}",
                  f".tran {STEP_S:.3e} {stop:.6e} 0 {STEP_S:.3e}", f".save {' '.join(saves)}",
                  ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt {' '.join(saves)}",
                  *([f"wrnodev {end_state}"] if end_state else []), ".endc", ".end", ""]
        return "\n".join(lines), saves

    def run(self, name, band, vctrl, stop, controls, **options):
        """Run a deck from the first operating-point method that reaches the working state, and return its
        waveforms."""
        for method in self.op_methods():
            text, saves = self.supply_deck(name, band, vctrl, stop, controls, **options)
            try:
                waves, used = self.setting.simulate(name, text)
            except BenchError as error:
                log(f"  {name}: operating point with '{method or 'defaults'}' failed: {error}")
                continue
            data = measure.read_wrdata(waves, ["time", *saves])
            output = (self.setting.folder / f"{name}.log").read_text()
            if bands_bench.operating_point_reached(output) and abs(data["v(vcm)"][0] - self.vdd / 2) < 0.02:
                return data, used
            log(f"  {name}: operating point with '{method or 'defaults'}' is not the working state")
        raise BenchError(f"no operating-point method reached the working state in {name}")

    def end_state(self, name):
        """The .ic lines of a run's end state, less the nets that the deck's sources drive."""
        path = self.setting.folder / f"{name}.ic"
        if not path.exists():
            raise BenchError(f"ngspice wrote no end state {path.name}")
        found = re.findall(r"(?m)^\.ic v\(([^)]+)\) = (\S+)$", path.read_text())
        driven = {"vdd", *CONTROL_NETS, *[f"supply_{index}" for index in range(len(TONES_HZ) + 1)]}
        kept = [(node, value) for node, value in found if node not in driven]
        if len(kept) < 100:
            raise BenchError(f"the end state {path.name} holds {len(kept)} nodes")
        return [f".ic v({node})={float(value):.6g}" for node, value in kept]


def with_sensing_average(state, level):
    """A state with C_avg and the node behind its hold switch moved to level."""
    moved = [line for line in state if not line.startswith((".ic v(vn_avg)=", ".ic v(xsense.smooth)="))]
    if len(state) - len(moved) != 2:
        raise BenchError("the state holds no vn_avg or no smoothing node")
    return [*moved, f".ic v(vn_avg)={level:.6g}", f".ic v(xsense.smooth)={level:.6g}"]


def settle(bench, name, band, vctrl, controls, **options):
    """A free run with sense_short closed whose state has vn_avg on the running vn.

    C_avg charges through the closed short over hundreds of ns, while vn moves off its operating point
    as soon as the ring runs: a 60 ns run from the operating point left vn_avg 35 mV under vn at tt. So
    each further run starts from the last one's end with vn_avg preset to its running vn, until they
    agree. Returns the state, the frequency over the last run's second half and the running vn."""
    controls = controls | {"sense_short": 1}
    state = None
    presets = [] if bench.running_vn is None else \
        [f".ic v(vn_avg)={bench.running_vn:.6g} v(xsense.smooth)={bench.running_vn:.6g}"]
    for attempt in range(SETTLE_RUNS):
        run = f"{name}_{attempt}"
        data, used = bench.run(run, band, vctrl, FREE_S, controls, state=state, end_state=f"{run}.ic",
                               presets=presets, **options)
        late = data["time"] > FREE_S / 2
        running = float(np.mean(data["v(vn)"][late]))
        offset = data["v(vn_avg)"][-1] - running
        hertz = pair_frequency(data, bench.vdd, FREE_S / 2)
        log(f"  {run}: {hertz / 1e6:.3f} MHz, vn_avg {offset * 1e3:+.2f} mV from the running vn ({used:.0f} s)")
        state = with_sensing_average(bench.end_state(run), running)
        bench.running_vn = running
        if abs(offset) < SENSING_TOLERANCE_V:
            return state, hertz, running
    raise BenchError(f"vn_avg did not settle on vn in {SETTLE_RUNS} runs of {name}")


def search_band(bench):
    """Binary search of band[6:2] at vcm as the logic runs it, with vctrl on the filter's hold gate and
    sense_short closed, so that vn_avg follows vn. Returns the band and its frequency at vcm."""
    frequencies = {}

    def at_vcm(band):
        _, frequencies[band], _ = settle(bench, f"search_{band}", band, bench.vdd / 2, {"hold": 1})
        log(f"band {band:3d} at vcm: {frequencies[band] / 1e6:.3f} MHz")
        return frequencies[band]

    band, _ = model.band_search(at_vcm, TARGET_HZ)
    return band, frequencies[band] if band in frequencies else at_vcm(band)


def trim_runs(bench, band, trim_range):
    """The trim as the logic runs it at the searched band, with vctrl held at vcm by the filter's gate.

    A free run with sense_short closed leaves vn_avg at the middle level's average. From its end each
    trial code runs at the header's down and up levels with sense_short open and sense_hold set, so that
    C_avg holds and the step reaches the amplifiers at DC. Returns count_at(policy) for the search and
    the measured points {code: (f_down, f_up, vddr_down, vddr_up)}.
    """
    middle = bench.vdd / 2
    state, _, _ = settle(bench, "trim_free", band, middle, {"hold": 1})
    points = {}

    def point(code):
        if code not in points:
            found = []
            for level in ("down", "up"):
                controls = {"hold": 1, "sense_hold": 1, f"step_{level}": 1}
                data, used = bench.run(f"trim_{code}_{level}", band, middle, TRIM_RUN_S, controls, trim=code,
                                       trim_range=trim_range, state=state)
                hertz = pair_frequency(data, bench.vdd, TRIM_FROM_S)
                rail = float(np.mean(data["v(vddr)"][data["time"] > TRIM_FROM_S]))
                found.append((hertz, rail))
                log(f"  trim {code:2d} at the {level} level: {hertz / 1e6:.3f} MHz, vddr {rail:.4f} V ({used:.0f} s)")
            (f_down, rail_down), (f_up, rail_up) = found
            points[code] = (f_down, f_up, rail_down, rail_up)
        return points[code]

    def count_at(policy):
        def count(code):
            f_down, f_up, _, _ = point(code)
            low, high, _ = model.trim_counts(f_down, f_up, TARGET_N)
            return {"low": low, "high": high}[policy]
        return count

    return count_at, point, points


def chord_sensitivity(f_down, f_up, rail_down, rail_up):
    """Relative frequency change per relative vddr change over the trim's step, in %/%."""
    return ((f_up - f_down) / ((f_up + f_down) / 2)) / ((rail_up - rail_down) / ((rail_up + rail_down) / 2))


def choose_trim(bench, band):
    """The trim code that the logic keeps at this band with its window edges at their worst phases.

    Each policy holds every rounding at one end, so the two searches bound the codes the logic can keep.
    The one whose chord sensitivity lies farther from zero is returned for the rows."""
    trim_range = int((band >> 2) >= high_range_band())
    count_at, point, points = trim_runs(bench, band, trim_range)
    kept = {}
    for policy in ("low", "high"):
        code, saturated, counts = model.trim_search(count_at(policy))
        kept[policy] = code
        listed = ", ".join(f"{trial}: {value:+d}" for trial, value in counts.items())
        log(f"trim search with every count at its {policy} end: codes and counts {listed}; keeps {code}"
            f"{', saturated' if saturated else ''}")
    residual = {code: chord_sensitivity(*point(code)) for code in set(kept.values())}
    for code, value in sorted(points.items()):
        log(f"  trim {code:2d}: chord sensitivity {chord_sensitivity(*value):+.4f} %/%")
    code = max(residual, key=lambda known: abs(residual[known]))
    return code, trim_range, kept, residual[code], point


def lock_point(bench, band, f_vcm, trim, trim_range):
    """vctrl for the target at the band, from probes that start from one settled free run, and the
    state at the end of the last probe with C_avg at the sensing copy's running level, as in lock."""
    vctrl = min(max(bench.vdd / 2 + (TARGET_HZ - f_vcm) / core_runs.NOMINAL_KVCO, 0.5), bench.vdd - 0.5)
    state, hertz, _ = settle(bench, "lock_free", band, vctrl, {}, trim=trim, trim_range=trim_range)
    log(f"free run at vctrl {vctrl:.4f} V: {hertz / 1e6:.3f} MHz")
    found = [(vctrl, hertz)]
    vctrl += PROBE_STEP_V if hertz < TARGET_HZ else -PROBE_STEP_V
    for attempt in range(PROBES):
        vctrl = min(max(vctrl, 0.5), bench.vdd - 0.5)
        name = f"lock_probe_{attempt}"
        data, used = bench.run(name, band, vctrl, TRIM_RUN_S, {"sense_short": 1}, trim=trim, trim_range=trim_range,
                               state=[line for line in state if not line.startswith(VCTRL_NODES)],
                               end_state=f"{name}.ic", saves=["v(xsense.copy)"])
        hertz = pair_frequency(data, bench.vdd, TRIM_FROM_S)
        log(f"probe at vctrl {vctrl:.4f} V: {hertz / 1e6:.3f} MHz ({used:.0f} s)")
        found.append((vctrl, hertz))
        if abs(hertz / TARGET_HZ - 1) < LOCK_TOLERANCE / 4:
            break
        (v0, f0), (v1, f1) = found[-2:]
        if not (f1 - f0) / (v1 - v0) > 0:
            raise BenchError(f"the oscillator does not tune at band {band}")
        vctrl = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
    if abs(hertz / TARGET_HZ - 1) > LOCK_TOLERANCE:
        raise BenchError(f"band {band} reached {hertz / 1e6:.2f} MHz, not within {LOCK_TOLERANCE:.0%} of the target")
    copy = float(np.mean(data["v(xsense.copy)"][data["time"] > TRIM_FROM_S]))
    return vctrl, hertz, with_sensing_average(bench.end_state(name), copy)


def ripple_run(bench, name, band, vctrl, trim, trim_range, state):
    """The sine tones on vdd from the free-running state, and the sensitivity at each."""
    data, used = bench.run(name, band, vctrl, LEAD_S + RIPPLE_S, {}, trim=trim, trim_range=trim_range,
                           state=state, ripple=True)
    found, hertz, residual = measure.supply_sensitivities(crossings(data, bench.vdd, LEAD_S), data["time"],
                                                          data["v(vdd)"], TONES_HZ)
    time = data["time"]
    drift = float(np.ptp(data["v(vctrl)"][time > LEAD_S]))
    quarter = RIPPLE_S / 4
    offsets = [float(np.mean((data["v(vn_avg)"] - data["v(vn)"])[window]))
               for window in (time < LEAD_S + quarter, time > LEAD_S + RIPPLE_S - quarter)]
    log(f"ripple run: {hertz / 1e6:.3f} MHz, fit residual {residual * 1e12:.2f} ps rms, vctrl moved {drift * 1e3:.2f} mV, "
        f"vn_avg - vn {offsets[0] * 1e3:+.2f} mV over the first quarter and {offsets[1] * 1e3:+.2f} mV over the last "
        f"({used:.0f} s)")
    return found, hertz, residual


def static_run(bench, name, band, vctrl, trim, trim_range, state, offset):
    """vdd held offset from its mean after a ramp: the frequency and the supply over the read window, and
    the frequency over the window before it."""
    data, used = bench.run(name, band, vctrl, STATIC_S, {}, trim=trim, trim_range=trim_range, state=state,
                           offset=offset)
    edges = crossings(data, bench.vdd, STATIC_CHECK_S)
    late = [times[times > STATIC_FROM_S] for times in edges]
    early = [times[times <= STATIC_FROM_S] for times in edges]

    def mean_frequency(lists):
        if min(times.size for times in lists) < 10:
            raise BenchError(f"{name} gave under 10 crossings in a read window")
        return float(np.mean([(times.size - 1) / (times[-1] - times[0]) for times in lists]))

    hertz, before = mean_frequency(late), mean_frequency(early)
    supply = float(np.mean(data["v(vdd)"][data["time"] > STATIC_FROM_S]))
    log(f"{name}: vdd {supply:.5f} V, {hertz / 1e6:.4f} MHz over the read window, {(hertz / before - 1) * 1e6:+.0f} "
        f"ppm against the 50 ns before it ({used:.0f} s)")
    return hertz, supply


def quasi_static_sensitivity(down, up):
    """Relative frequency change per relative supply change between the two held levels, in %/%, as
    (magnitude, phase): the phase is 0 when the frequency rises with the supply and 180 otherwise."""
    (f_down, v_down), (f_up, v_up) = down, up
    ratio = ((f_up - f_down) / ((f_up + f_down) / 2)) / ((v_up - v_down) / ((v_up + v_down) / 2))
    return abs(ratio), 0.0 if ratio >= 0 else 180.0


def far_temperature(temperature):
    """The other end of the temperature range from a corner's own, or None at room temperature."""
    if temperature > ROOM_C:
        return COLD_C
    if temperature < ROOM_C:
        return HOT_C
    return None


def report(prefix, band, trim, trim_range, vctrl, ripple_hz, found, residual):
    log(f"{prefix}band = {band}")
    log(f"{prefix}trim_range = {trim_range}")
    log(f"{prefix}trim_code = {trim}")
    log(f"{prefix}lock_vctrl = {vctrl:.4f}")
    log(f"{prefix}lock_freq_mhz = {ripple_hz / 1e6:.3f}")
    log(f"{prefix}fit_residual_ps = {residual * 1e12:.3f}")
    if len(found) != len(TONE_NAMES):
        raise BenchError(f"{len(found)} sensitivities for the {len(TONE_NAMES)} tones")
    for name, (sensitivity, phase) in zip(TONE_NAMES, found):
        log(f"{prefix}sensitivity_{name} = {sensitivity:.4f}")
        log(f"{prefix}phase_{name}_deg = {phase:.1f}")


def one_code_off(point, trim):
    """The neighbour of the kept code whose chord sensitivity lies farther from zero."""
    neighbours = [code for code in (trim - 1, trim + 1) if 0 <= code <= 15]
    chords = {code: chord_sensitivity(*point(code)) for code in neighbours}
    code = max(chords, key=lambda known: abs(chords[known]))
    return code, chords[code]


def band_and_trim(bench):
    """Band for the 800 MHz lock point, searched as the logic searches it, and the trim kept there."""
    band, f_vcm = search_band(bench)
    log(f"searched band {band}: {f_vcm / 1e6:.2f} MHz at vcm")
    trim, trim_range, kept, chord, point = choose_trim(bench, band)
    return band, f_vcm, trim, trim_range, kept, chord, point


def locked_ripple(bench, band, f_vcm, trim, trim_range):
    """Lock point with a trim, then from its state the sine run and the two quasi-static runs side by side:
    the sensitivity at 200 kHz, 1 MHz and 5 MHz."""
    vctrl, _, state = lock_point(bench, band, f_vcm, trim, trim_range)
    args = (band, vctrl, trim, trim_range, state)
    outer = getattr(core_runs.LOG_LABEL, "text", "").strip("[] ")
    sines, down, up = side_by_side([
        (f"{outer} sines".strip(), lambda: ripple_run(bench, "ripple", *args)),
        (f"{outer} down".strip(), lambda: static_run(bench, "static_down", *args, -TONE_V)),
        (f"{outer} up".strip(), lambda: static_run(bench, "static_up", *args, TONE_V))])
    found, ripple_hz, residual = sines
    return vctrl, ripple_hz, [quasi_static_sensitivity(down, up), *found], residual


def supply_bench(args):
    """The trim as the logic keeps it, then the ripple at the 800 MHz lock point. The case beside it takes
    the trim one code off at room temperature, or found at the other end of the temperature range. At a
    cold corner the rows are also run at the hot end with the trim kept there."""
    bench = SupplyBench(args.corner, args.out)
    setting = bench.setting
    far = far_temperature(setting.temperature)
    log(f"supply bench at {setting.corner}, {setting.vdd:g} V, {setting.temperature:g} C")

    # Band and trim here, and at the far end of the temperature range
    other = None if far is None else SupplyBench(args.corner, args.out, far)
    parts = [(f"{setting.temperature:g} C", lambda: band_and_trim(bench))]
    if other is not None:
        parts.append((f"{far:g} C", lambda: band_and_trim(other)))
    found = side_by_side(parts)
    band, f_vcm, trim, trim_range, kept, chord, point = found[0]
    log(f"trim kept at {setting.temperature:g} C: code {trim}, range {trim_range}")

    # Trim of the case
    if other is None:
        case_trim, case_chord = one_code_off(point, trim)
        case_range = trim_range
        log(f"case: trim one code off the kept one, code {case_trim}, chord sensitivity {case_chord:+.4f} %/%")
    else:
        far_band, far_vcm, case_trim, case_range, _, case_chord, _ = found[1]
        log(f"case: trim found at {far:g} C, code {case_trim}, range {case_range}, kept in lock as "
            f"temperature moves")

    # Ripple with the kept trim, with the case's, and at the hot end
    case = SupplyBench(args.corner, args.out, folder="case")
    case.running_vn, case.bias_nodes, case.op_options = bench.running_vn, bench.bias_nodes, bench.op_options
    same = (case_trim, case_range) == (trim, trim_range)
    parts = [("kept", lambda: locked_ripple(bench, band, f_vcm, trim, trim_range))]
    if not same:
        parts.append(("case", lambda: locked_ripple(case, band, f_vcm, case_trim, case_range)))
    hot = far == HOT_C
    if hot:
        parts.append(("hot", lambda: locked_ripple(other, far_band, far_vcm, case_trim, case_range)))
    results = side_by_side(parts)

    # A case on the kept code is the kept run itself
    if same:
        log("case: the trim is the kept one, so the case takes the kept run's figures")
        results.insert(1, results[0])
    setting.cpu_s += case.setting.cpu_s + (other.setting.cpu_s if other is not None else 0)

    # Figures
    log(f"trim_code_low_phases = {kept['low']}")
    log(f"trim_code_high_phases = {kept['high']}")
    log(f"trim_chord_sensitivity = {chord:.4f}")
    report("", band, trim, trim_range, *results[0])
    if far is not None:
        log(f"case_trim_temperature_c = {far:g}")
    log(f"case_trim_chord_sensitivity = {case_chord:.4f}")
    report("case_", band, case_trim, case_range, *results[1])
    if hot:
        log(f"hot_temperature_c = {far:g}")
        report("hot_", far_band, case_trim, case_range, *results[2])
    return setting


if __name__ == "__main__":
    core_runs.command("Supply sensitivity after trim at one corner, with its case", supply_bench)
