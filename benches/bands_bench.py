"""Band coverage and overlap bench"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import core_runs  # noqa: E402
from core_runs import BenchError, log  # noqa: E402
from pll import measure  # noqa: E402

COARSE_BANDS = 32
FINE_BITS = 0b10
LOW_HZ = 600e6
HIGH_HZ = 800e6
WINDOW_MARGIN_V = 0.5
SETTLE_CYCLES = 3
COUNT_CYCLES = 5
STEPS_PER_CYCLE = 50
# A ring below this reads as stopped, so that a dead ring costs one run rather than a very long one
FLOOR_HZ = 200e6
# Each run is sized for its predicted frequency within this factor, and rerun when it falls outside
SPREAD = 1.05
# C_avg holds vn_avg over a run, so it is preset to the sensing copy's running level, within this
VN_TOLERANCE_V = 2e-3
ATTEMPTS = 4
TRIM_CODE = 8
SOURCE_OHM = 1000
LOAD_FARAD = "W=6.9 L=6.9"

# Wire loads between blocks, as in the core
WIRES = {"vctrl": "30f", "vcm": "20f", "vcm_low": "20f", "vcm_high": "20f", "icp": "20f", "ivr_band": "25f",
         "igm_band": "25f", "isense": "15f", "iamp_d": "15f", "iamp_f": "15f", "vn": "10f", "vn_avg": "10f",
         "vd": "15f", "vf": "15f", "vddr": "20f", "clk_div": "3f", "q1": "0.5f"}


def coarse_code(coarse):
    """Band code of a coarse band with band[1:0] = 10."""
    if not 0 <= coarse < COARSE_BANDS:
        raise BenchError(f"coarse band {coarse} is outside 0 to {COARSE_BANDS - 1}")
    return coarse * 4 + FINE_BITS


def cycle_frequency(edges, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Frequency over count cycles after settle cycles from the first rising edge, or None when the
    edges do not reach that far."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise BenchError("edge times must be a finite list")
    if np.any(np.diff(edges) <= 0):
        raise BenchError("edge times must increase")
    if settle < 0 or count < 1:
        raise BenchError(f"settle {settle} and count {count} cycles do not make a window")
    if edges.size <= settle + count:
        return None
    return count / (edges[settle + count] - edges[settle])


def flat_tail(time, values, level, floor=FLOOR_HZ):
    """True when values stay on one side of level over the last period at floor, after at least one more
    period to settle, False when they cross it there, and None for a run too short to tell. A ring at
    floor or faster crosses level in every period."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise BenchError("a tail needs matching time and value lists of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise BenchError("time and values must be finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time must increase")
    period = 1 / floor
    if time[-1] - time[0] < 2 * period:
        return None
    tail = values[time >= time[-1] - period]
    return bool(np.all(tail > level) or np.all(tail < level))


def settle_drift(edges, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Change of frequency across the counted window, from its first two cycles to its last two, as a share."""
    if count < 4:
        raise BenchError(f"a drift needs at least four counted cycles, not {count}")
    edges = np.asarray(edges, dtype=float)
    if edges.size <= settle + count:
        raise BenchError(f"{edges.size} edges do not reach the end of the counted window")
    first = 2 / (edges[settle + 2] - edges[settle])
    last = 2 / (edges[settle + count] - edges[settle + count - 2])
    return (last - first) / first


def overlap_pct(upper, lower_next):
    """Overlap of a band's top end with the next band's bottom end, as a share of the bottom end.
    A next band that stops at the bottom has no frequency to hand over to, so it reads -100 %."""
    for value in (upper, lower_next):
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or value < 0:
            raise BenchError(f"band end {value!r} is not a frequency")
    if lower_next == 0:
        return -100.0
    return (upper - lower_next) / lower_next * 100


def pair_in_range(upper, lower_next, low=LOW_HZ, high=HIGH_HZ):
    """True when the overlap or gap between two adjacent bands lies at least partly in low to high."""
    return min(upper, lower_next) <= high and max(upper, lower_next) >= low


def smallest_overlap(pairs, low=LOW_HZ, high=HIGH_HZ):
    """Smallest overlap over the pairs {coarse: (top of coarse, bottom of coarse + 1)} that reach into
    low to high. Returns the overlap in % and its coarse band. Where no pair reaches into the range, the
    bands hand nothing over inside it, which reads as -100 % at coarse band -1."""
    if not pairs:
        raise BenchError("no pair of adjacent bands was measured")
    found = [(overlap_pct(*ends), coarse) for coarse, ends in sorted(pairs.items())
             if pair_in_range(*ends, low, high)]
    return min(found, default=(-100.0, -1))


def lock_slope(levels, hertz, target):
    """Tuning slope at target from the parabola through three (vctrl, frequency) points, or 0 when the
    band does not reach target between its lowest and highest level."""
    levels = np.asarray(levels, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if levels.shape != (3,) or hertz.shape != (3,) or not np.all(np.isfinite(levels)) \
            or not np.all(np.isfinite(hertz)):
        raise BenchError("the slope needs three finite levels and frequencies")
    if not (levels[0] < levels[1] < levels[2]):
        raise BenchError("the slope's levels must increase")
    if np.any(hertz <= 0) or not hertz[0] <= target <= hertz[2]:
        return 0.0
    curve = np.polyfit(levels, hertz, 2)
    roots = np.roots(curve - np.array([0, 0, target]))
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-12 and levels[0] - 1e-9 <= root.real <= levels[2] + 1e-9]
    if not inside:
        return 0.0
    slope = np.polyval(np.polyder(curve), inside[0])
    return float(slope) if slope > 0 else 0.0


def search_coarse(frequency, target):
    """Binary search of band[6:2] from the top bit, keeping a bit while its band runs below target, as
    the logic does. frequency(coarse) gives the frequency at vcm."""
    coarse = 0
    for bit in reversed(range(5)):
        trial = coarse | (1 << bit)
        if frequency(trial) < target:
            coarse = trial
    return coarse


def walk_pairs(top, bottom, start, low=LOW_HZ, high=HIGH_HZ):
    """Pairs of adjacent coarse bands from start down and up until a pair lies wholly below low or above
    high. top(k) and bottom(k) give a band's ends. Returns {coarse: (top of coarse, bottom of coarse + 1)}."""
    pairs = {}
    coarse = min(max(start, 0), COARSE_BANDS - 2)
    while coarse >= 0:
        ends = (top(coarse), bottom(coarse + 1))
        pairs[coarse] = ends
        if max(ends) < low:
            break
        coarse -= 1
    coarse = min(max(start, 0), COARSE_BANDS - 2) + 1
    while coarse <= COARSE_BANDS - 2:
        ends = (top(coarse), bottom(coarse + 1))
        pairs[coarse] = ends
        if min(ends) > high:
            break
        coarse += 1
    return pairs


def operating_point_reached(output):
    """True when ngspice reached an operating point: a stepping method or the transient operating point
    completed, or none was needed."""
    stepped = re.findall(r"(?:gmin|source) stepping (completed|failed)|transient op (finished successfully|failed)",
                         output, re.I)
    states = [word.lower() for pair in stepped for word in pair if word]
    return not states or any(state in ("completed", "finished successfully") for state in states)


class Bench:
    """Runs of the oscillator with its bias, tune path, sensing and loads at one corner."""

    OP_METHODS = ("", "gminsteps=0 srcsteps=20")

    def __init__(self, corner, out):
        self.setting = core_runs.Setting(corner, (), out or ROOT / "build" / "runs" / f"bands-{corner}")
        self.vdd = self.setting.vdd
        self.window = (WINDOW_MARGIN_V, self.vdd / 2, self.vdd - WINDOW_MARGIN_V)
        self.found = {}
        self.sensing = {}
        self.rail = {}
        self.drift = {}
        self.runs = 0
        self.bias_nodes = None
        self.op_options = ""

    def includes(self):
        setting = self.setting
        lines = [f'.include "{setting.header}"', f'.include "{setting.netlist}"']
        return lines + [f'.include "{ROOT / "spice" / (level + ".spice")}"' for level in ("vco_ring", "vco")]

    def bias_presets(self):
        """Node sets from the bias cell's own operating point, with the band bank and diode loads on its
        outputs. In the larger deck gmin stepping can settle on a state with the constant-gm core off."""
        if self.bias_nodes is None:
            lines = [f"bias operating point at {self.setting.corner}", *self.includes(), "",
                     "vdd vdd 0 {vdd}", "venable enable 0 {vdd}",
                     "xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias",
                     *[f"xload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"
                       for net in ("icp", "isense", "iamp_d", "iamp_f")],
                     "xbank 0 0 0 0 0 0 0 ivr_band igm_band enable 0 vpd vdd 0 band_bank",
                     "vpd vpd 0 0.6", ".op", ".control", "run", "print all", ".endc", ".end", ""]
            (self.setting.folder / "bias_op.sp").write_text("\n".join(lines))
            output, _ = self.setting.run_text("bias_op")
            found = re.findall(r"(?m)^(xbias\.\w+)\s*=\s*(\S+)", output)
            if len(found) < 5:
                raise BenchError(f"the bias operating point printed {len(found)} inner nodes")
            self.bias_nodes = [(name, float(value)) for name, value in found]
            log(f"bias preset from its own operating point: {len(found)} inner nodes")
        nodes = [f"v({name})={value:.5f}" for name, value in self.bias_nodes]
        return [".nodeset " + " ".join(nodes[start:start + 20]) for start in range(0, len(nodes), 20)]

    def deck(self, name, code, vctrl, preset, stop, step, rail=None):
        """One free run at a band code and a held control voltage, with vn_avg and vddr preset when known."""
        lines = [f"bands at {self.setting.corner}: code {code}, vctrl {vctrl:.4f} V", *self.includes(), ""]

        # Supply, control voltage and static controls as the logic leaves them in lock
        lines += ["vdd vdd 0 {vdd}", f"vctrl_source vctrl_source 0 {vctrl:.5f}",
                  f"rctrl vctrl_source vctrl {SOURCE_OHM}"]
        levels = {"enable": 1, "hold": 0, "step_up": 0, "step_down": 0, "sense_short": 0, "sense_hold": 0,
                  "trim_range": 0}
        levels |= {f"band{bit}": (code >> bit) & 1 for bit in range(7)}
        levels |= {f"trim{bit}": (TRIM_CODE >> bit) & 1 for bit in range(4)}
        lines += [f"vc_{net} {net} 0 {'{vdd}' if level else '0'}" for net, level in levels.items()]

        # Blocks as connected in the core, with the divider's input stage as the load on its tap
        lines += ["xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias",
                  "xload_icp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
                  "xvco vctrl vd vf ivr_band igm_band band6 band5 band4 band3 band2 band1 band0 step_up step_down "
                  "enable hold clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk_div vddr vdd 0 vco",
                  "xsense sense_short sense_hold isense vn vn_avg vddr vdd 0 supply_sense",
                  "xampf vn vn_avg iamp_f trim3 trim2 trim1 trim0 trim_range vf vdd 0 sense_amp",
                  "xampd vn_avg vn iamp_d trim3 trim2 trim1 trim0 trim_range vd vdd 0 sense_amp",
                  "xprescale_first clk_div q1 q2 q1b q1 vdd 0 tspc_flop",
                  "xprescale_second clk_div q1b vdd q2b q2 vdd 0 tspc_flop",
                  "xcount_buffer q1b q1d vdd 0 divider_inverter",
                  "xretime clk_div 0 0 retimed retimedb vdd 0 tspc_flop"]
        lines += [f"cw_{net} {net} 0 {farad}" for net, farad in WIRES.items()]
        lines += [f"xload{phase} clk{phase} 0 sky130_fd_pr__cap_mim_m3_1 {LOAD_FARAD} MF=1" for phase in range(8)]

        # Ring kicked off its balanced point, with vddr and vn_avg at their running levels
        rail = self.vdd - 0.03 if rail is None else rail
        ring = [rail, 0, 0, 0, 0, rail, rail, rail]
        kicks = " ".join(f"v(xvco.p{phase})={level:.3f}" for phase, level in enumerate(ring))
        lines.append(f".ic v(vddr)={rail:.4f} {kicks}" + (f" v(vn_avg)={preset:.5f}" if preset is not None else ""))
        lines += self.bias_presets()

        # Device bypass stays off, since the band bank's filtered gate drifts with it
        saves = "v(clk0) v(vcm) v(vn) v(xsense.copy) v(vddr) v(ivr_band) v(igm_band)"
        lines += ["", f".options method=trap bypass=0 {self.op_options}",
                  f".tran {step:.4e} {stop:.5e} 0 {step:.4e}", f".save {saves}",
                  ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt {saves}",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    def predict(self, code, vctrl):
        """Expected frequency from the runs so far: along the code at the nearest level, then along
        vctrl with the slope of the same code, or of the nearest code run at two levels."""
        if not self.found:
            return 800e6
        points = [(known_code, level, hertz) for (known_code, level), hertz in self.found.items() if hertz > 0]
        if not points:
            return 800e6
        same = sorted((abs(level - vctrl), level, hertz) for known_code, level, hertz in points if known_code == code)
        if len(same) >= 2:
            (_, first_level, first_hz), (_, second_level, second_hz) = same[:2]
            slope = (second_hz - first_hz) / (second_level - first_level)
            return max(first_hz + slope * (vctrl - first_level), FLOOR_HZ)
        slope = self.slope(code)
        if same:
            return max(same[0][2] + slope * (vctrl - same[0][1]), FLOOR_HZ)
        level = min({level for _, level, _ in points}, key=lambda known: abs(known - vctrl))
        along = sorted((known_code, hertz) for known_code, known_level, hertz in points if known_level == level)
        codes = np.array([known_code for known_code, _ in along], dtype=float)
        hertz = np.array([value for _, value in along])
        if codes.size == 1:
            guess = hertz[0] * math.sqrt((code + 20) / (codes[0] + 20))
        else:
            nearest = np.argsort(np.abs(codes - code))[:2]
            if codes[nearest[0]] == codes[nearest[1]]:
                guess = hertz[nearest[0]]
            else:
                slope = (hertz[nearest[1]] - hertz[nearest[0]]) / (codes[nearest[1]] - codes[nearest[0]])
                guess = hertz[nearest[0]] + slope * (code - codes[nearest[0]])
        return max(guess + slope * (vctrl - level), FLOOR_HZ)

    def slope(self, code):
        """Tuning slope of the nearest code run at two control voltages, or 150 MHz/V before there is one."""
        levels = {}
        for (known_code, level), hertz in self.found.items():
            if hertz > 0:
                levels.setdefault(known_code, []).append((level, hertz))
        tuned = [(abs(known_code - code), sorted(points)) for known_code, points in levels.items() if len(points) >= 2]
        if not tuned:
            return 150e6
        points = min(tuned)[1]
        return (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])

    @staticmethod
    def preset(table, hertz, vctrl):
        """Running level expected at a frequency and control voltage from {(vctrl, frequency): level} of
        earlier runs. The runs at the same vctrl serve where they spread over 40 MHz or more, or where one
        lies within 20 MHz, since the tune path's current moves vddr too. Of the runs that serve, a line
        through the four nearest in frequency gives the level where they spread over 40 MHz or more, and
        the nearest run's level where they do not."""
        same = {key: level for key, level in table.items() if abs(key[0] - vctrl) < 1e-6}
        rates = [rate for _, rate in same]
        if not rates or (max(rates) - min(rates) < 40e6 and min(abs(rate - hertz) for rate in rates) > 20e6):
            same = table
        known = sorted(same.items(), key=lambda item: abs(item[0][1] - hertz))[:4]
        if not known:
            return None
        rates = np.array([rate for (_, rate), _ in known])
        levels = np.array([level for _, level in known])
        if rates.max() - rates.min() < 40e6:
            return float(levels[0])
        slope, offset = np.polyfit(rates, levels, 1)
        return float(slope * hertz + offset)

    def op_methods(self):
        """Operating-point methods, the last one that worked first, each counted as a run."""
        methods = list(self.OP_METHODS)
        if self.op_options:
            methods.sort(key=lambda method: method != self.op_options)
        for method in methods:
            self.op_options = method
            self.runs += 1
            yield method

    def simulate(self, name, code, vctrl, expected, preset, rail=None):
        """One run sized for the expected frequency, from the first operating-point method that reaches
        the working state. Returns the waveforms."""
        stop = (SETTLE_CYCLES + COUNT_CYCLES + 1.5) * SPREAD / expected
        step = 1 / (STEPS_PER_CYCLE * SPREAD * expected)
        for method in self.op_methods():
            try:
                waves, used = self.setting.simulate(name, self.deck(name, code, vctrl, preset, stop, step, rail))
            except BenchError as error:
                log(f"  {name}: operating point with '{method or 'defaults'}' failed: {error}")
                continue
            output = (self.setting.folder / f"{name}.log").read_text()
            data = measure.read_wrdata(waves, ["time", "v(clk0)", "v(vcm)", "v(vn)", "v(xsense.copy)", "v(vddr)",
                                               "v(ivr_band)", "v(igm_band)"])
            working = (operating_point_reached(output) and abs(data["v(vcm)"][0] - self.vdd / 2) < 0.02
                       and all(0.1 < data[net][0] < self.vdd - 0.1 for net in ("v(ivr_band)", "v(igm_band)"))
                       and (preset is None or abs(data["v(vn)"][0] - preset) < 0.15))
            if working:
                return data, stop, step, used
            log(f"  {name}: operating point with '{method or 'defaults'}' is not the working state")
        raise BenchError(f"no operating-point method reached the working state in {name}")

    def frequency(self, coarse, level):
        """Frequency of a coarse band at one of the window's three levels (0, 1, 2), from the ring's own
        edges; 0 for a ring that stops. Each point is kept, so that it is simulated once."""
        code = coarse_code(coarse)
        vctrl = self.window[level]
        key = (code, vctrl)
        if key in self.found:
            return self.found[key]
        name = f"code{code}_{'low mid high'.split()[level]}"
        expected = self.predict(code, vctrl)
        preset = self.preset(self.sensing, expected, vctrl)
        for attempt in range(ATTEMPTS):
            rail = self.preset(self.rail, expected, vctrl)
            data, stop, step, used = self.simulate(name, code, vctrl, expected, preset, rail)
            edges = measure.edge_times(data["time"], data["v(clk0)"], self.vdd / 2)
            hertz = cycle_frequency(edges)
            if hertz is None:
                # Read a clk0 that stays flat at the end of a run long enough for the floor as a stopped
                # ring, to avoid a second run on a dead ring
                if edges.size < 3 and flat_tail(data["time"], data["v(clk0)"], self.vdd / 2):
                    hertz = 0.0
                    break
                if edges.size < 3 and expected > FLOOR_HZ:
                    log(f"  {name}: {edges.size} edges in {stop * 1e9:.1f} ns, run again long enough for "
                        f"{FLOOR_HZ / 1e6:.0f} MHz")
                    expected = FLOOR_HZ
                    continue
                if edges.size < 3:
                    hertz = 0.0
                    break
                estimate = (edges.size - 1) / (edges[-1] - edges[0])
                if estimate < FLOOR_HZ:
                    hertz = 0.0
                    break
                log(f"  {name}: {edges.size} edges in {stop * 1e9:.1f} ns, run again for {estimate / 1e6:.0f} MHz")
                expected = estimate
                continue

            # Mean of the sensing copy over the counted cycles, which C_avg settles to in lock
            start, end = edges[SETTLE_CYCLES], edges[SETTLE_CYCLES + COUNT_CYCLES]
            inside = (data["time"] >= start) & (data["time"] <= end)
            copy = float(np.mean(data["v(xsense.copy)"][inside]))
            steps = 1 / (step * hertz)
            log(f"  code {code:3d} vctrl {vctrl:.3f} V: {hertz / 1e6:.2f} MHz, {steps:.0f} steps a cycle, "
                f"vn_avg preset {'none' if preset is None else f'{preset:.4f}'} V against copy {copy:.4f} V "
                f"({used:.0f} s)")
            self.sensing[vctrl, hertz] = copy
            self.rail[vctrl, hertz] = float(np.mean(data["v(vddr)"][inside]))
            settled = preset is not None and abs(copy - preset) <= VN_TOLERANCE_V
            if settled and steps >= STEPS_PER_CYCLE * 0.9:
                break
            expected, preset = hertz, copy
        else:
            raise BenchError(f"{name} did not settle in {ATTEMPTS} runs")
        if hertz == 0.0:
            log(f"  code {code:3d} vctrl {vctrl:.3f} V: the ring stops, read as 0 MHz")
        else:
            self.drift[key] = settle_drift(edges)
        self.found[key] = hertz
        return hertz


def band_figures(bench):
    """Band search, coverage, lock-point slopes and overlap of adjacent bands, as printed figures."""
    low, middle, high = range(3)
    figures = {}

    # Search the band for each lock point at vcm
    kept = {}
    for target in (LOW_HZ, HIGH_HZ):
        log(f"searching band[6:2] for {target / 1e6:.0f} MHz at vcm")
        kept[target] = search_coarse(lambda coarse: bench.frequency(coarse, middle), target)
        log(f"kept coarse band {kept[target]} (code {coarse_code(kept[target])})")

    # Coverage at the window's ends
    log("coverage at the ends of the window")
    figures["coverage_low_mhz"] = bench.frequency(0, low) / 1e6
    figures["coverage_high_mhz"] = bench.frequency(COARSE_BANDS - 1, high) / 1e6

    # Tuning slope at each lock point
    for target, name in ((LOW_HZ, "kvco_600_mhz_per_v"), (HIGH_HZ, "kvco_800_mhz_per_v")):
        coarse = kept[target]
        hertz = [bench.frequency(coarse, level) for level in (low, middle, high)]
        figures[name] = lock_slope(bench.window, hertz, target) / 1e6

    # Overlap of adjacent bands around the range
    log("overlap of adjacent coarse bands")
    pairs = walk_pairs(lambda coarse: bench.frequency(coarse, high), lambda coarse: bench.frequency(coarse, low),
                       kept[LOW_HZ])
    for coarse, (upper, lower_next) in sorted(pairs.items()):
        log(f"  bands {coarse} and {coarse + 1}: top {upper / 1e6:.1f} MHz, next bottom {lower_next / 1e6:.1f} MHz,"
            f" {overlap_pct(upper, lower_next):.2f} %{'' if pair_in_range(upper, lower_next) else ', outside'}")
    overlap, worst = smallest_overlap(pairs)
    figures["overlap_min_pct"] = overlap
    figures["overlap_min_coarse"] = worst
    figures["lock_code_600"] = coarse_code(kept[LOW_HZ])
    figures["lock_code_800"] = coarse_code(kept[HIGH_HZ])
    figures["coarse_first"] = min(pairs)
    figures["coarse_last"] = max(pairs) + 1
    figures["settle_drift_max_pct"] = max(map(abs, bench.drift.values()), default=0) * 100
    figures["stopped_runs"] = sum(1 for hertz in bench.found.values() if hertz == 0)
    figures["points"] = len(bench.found)
    figures["runs"] = bench.runs
    return figures


def main():
    parser = argparse.ArgumentParser(description="Band coverage and overlap at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    try:
        bench = Bench(args.corner, args.out)
        figures = band_figures(bench)
    except (BenchError, measure.MeasureError) as error:
        print(f"bands bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {bench.setting.cpu_s:.1f}")


if __name__ == "__main__":
    main()
