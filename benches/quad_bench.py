"""Quadrature spacing bench"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bands_bench  # noqa: E402
from bands_bench import COARSE_BANDS, coarse_code, operating_point_reached  # noqa: E402
from core_runs import VCM_TOLERANCE_V, BenchError, log  # noqa: E402
from pll import measure  # noqa: E402

TARGET_HZ = 800e6
LOW_HZ = 760e6
HIGH_HZ = 840e6
PHASES = (0, 2, 4, 6)
QUARTER_DEG = 90.0

# First band tried, the one that the vco_bands block bench keeps for 800 MHz at vcm
START_CODES = {"tt": 38, "ss": 70, "ff": 22, "ss_cold": 54, "ff_hot": 38}

# Frequency at vcm against band code, fitted to the 600 and 800 MHz bands of vco_bands at tt, ss and ff
BAND_OFFSET = 20
BAND_EXPONENT = 0.42

# Search staircase of vctrl, each level held until vddr has settled
LEVEL_S = 10e-9
RAMP_S = 0.2e-9
SETTLE_S = 5e-9
SEARCH_STEP_S = 25e-12
LEVEL_EDGES = 2
SEARCH_RUNS = 3
FLAT_S = 10e-9

# Measured run. From 3 ns after the ring's kick the mean spacings lie within 0.01 degree of their settled
# values, and 15 ns holds MIN_CYCLES cycles of clk0 down to LOW_HZ. Steps of 12.5 ps move a spacing by
# under 0.02 degree against 5 ps.
RUN_S = 18e-9
MEASURE_S = 15e-9
RUN_STEP_S = 12.5e-12
MIN_CYCLES = 10
HYSTERESIS = 0.1

SENSING_TOLERANCE_V = 0.15

# Operating-point methods: the .options they add, and whether the sensing block is preset
OP_METHODS = [("", False), ("gminsteps=0 srcsteps=20", False), ("", True)]

SAVES = ["time", "v(clk0)", "v(vcm)", "v(vn)", "v(xsense.copy)", "v(vddr)", "v(ivr_band)", "v(igm_band)"]
PHASE_SAVES = [f"v(clk{phase})" for phase in PHASES[1:]]
RING_SAVES = [f"v(xvco.p{phase})" for phase in PHASES]


def quadrature_spacings(edges, minimum=MIN_CYCLES):
    """Spacings in degrees between the rising edges of clk0, clk2, clk4, clk6 and the next clk0, each
    taken against its own cycle of clk0 and averaged over the cycles. Every cycle must hold exactly one
    edge of each other phase, in that order."""
    if len(edges) != len(PHASES):
        raise BenchError(f"the spacings need edges of {len(PHASES)} phases, not {len(edges)}")
    series = []
    for phase, times in zip(PHASES, edges):
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise BenchError(f"the edges of clk{phase} must be a finite list")
        if np.any(np.diff(times) <= 0):
            raise BenchError(f"the edges of clk{phase} must increase")
        series.append(times)
    reference = series[0]
    cycles = reference.size - 1
    if cycles < minimum:
        raise BenchError(f"clk0 gives {max(cycles, 0)} cycles, fewer than {minimum}")

    # Place each phase inside every cycle of clk0
    angles = np.empty((cycles, len(PHASES)))
    for cycle in range(cycles):
        start, end = reference[cycle], reference[cycle + 1]
        times = [start]
        for phase, other in zip(PHASES[1:], series[1:]):
            inside = other[(other >= start) & (other < end)]
            if inside.size != 1:
                raise BenchError(f"clk{phase} has {inside.size} rising edges in the cycle of clk0 "
                                 f"from {start * 1e9:.4f} ns")
            times.append(inside[0])
        times.append(end)
        if np.any(np.diff(times) <= 0):
            raise BenchError(f"the quadrature phases are out of order in the cycle from {start * 1e9:.4f} ns")
        angles[cycle] = np.diff(times) / (end - start) * 360
    return angles.mean(axis=0)


def spacing_error(spacings):
    """Largest departure of the four spacings from 90 degrees, and the index of that spacing."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.shape != (len(PHASES),) or not np.all(np.isfinite(spacings)):
        raise BenchError(f"spacing error needs {len(PHASES)} finite spacings")
    if np.any(spacings <= 0) or abs(spacings.sum() - 360) > 1e-6:
        raise BenchError(f"spacings {spacings} do not make up one cycle")
    departure = np.abs(spacings - QUARTER_DEG)
    worst = int(np.argmax(departure))
    return float(departure[worst]), worst


def level_frequencies(edges, count, level_s=LEVEL_S, settle_s=SETTLE_S, minimum=LEVEL_EDGES):
    """Frequency on each level of the staircase from the rising edges of clk0 in its settled part."""
    edges = np.asarray(edges, dtype=float)
    hertz = []
    for level in range(count):
        start, end = level * level_s + settle_s, (level + 1) * level_s
        inside = edges[(edges >= start) & (edges <= end)]
        if inside.size < minimum:
            raise BenchError(f"the ring gave {inside.size} edges on level {level} of the staircase, "
                             f"from {start * 1e9:.1f} to {end * 1e9:.1f} ns: it has stopped or runs below "
                             f"{(minimum - 1) / (end - start) / 1e6:.0f} MHz")
        hertz.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(hertz)


def level_means(time, values, count, level_s=LEVEL_S, settle_s=SETTLE_S):
    """Mean of a waveform over the settled part of each level of the staircase."""
    means = []
    for level in range(count):
        inside = (time >= level * level_s + settle_s) & (time <= (level + 1) * level_s)
        if not np.any(inside):
            raise BenchError(f"no samples on level {level} of the staircase")
        means.append(float(np.mean(values[inside])))
    return np.array(means)


def control_for(levels, hertz, target=TARGET_HZ):
    """vctrl for target along a tuning curve, linear between its points, or None when the band does not
    reach target between its lowest and highest level."""
    levels = np.asarray(levels, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if levels.ndim != 1 or levels.shape != hertz.shape or levels.size < 2:
        raise BenchError("a tuning curve needs matching lists of two levels or more")
    if np.any(np.diff(levels) <= 0):
        raise BenchError("the levels of a tuning curve must increase")
    if np.any(np.diff(hertz) <= 0):
        raise BenchError(f"the tuning curve {np.round(hertz / 1e6, 2)} MHz does not rise with vctrl")
    if not hertz[0] <= target <= hertz[-1]:
        return None
    return float(np.interp(target, hertz, levels))


def slope_at(levels, hertz, vctrl):
    """Tuning slope of the curve's segment that holds vctrl."""
    levels = np.asarray(levels, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    segment = int(np.clip(np.searchsorted(levels, vctrl) - 1, 0, levels.size - 2))
    return (hertz[segment + 1] - hertz[segment]) / (levels[segment + 1] - levels[segment])


def next_code(code, hertz, target=TARGET_HZ):
    """Band code whose frequency at vcm should lie nearest target, from the band law through one band run
    at vcm. It moves at least one coarse band toward target."""
    if not hertz > 0:
        raise BenchError(f"no band law through a ring at {hertz} Hz")
    wanted = (code + BAND_OFFSET) * (target / hertz) ** (1 / BAND_EXPONENT) - BAND_OFFSET
    current = (code - bands_bench.FINE_BITS) // 4
    coarse = int(np.clip(round((wanted - bands_bench.FINE_BITS) / 4), 0, COARSE_BANDS - 1))
    if coarse == current:
        coarse = int(np.clip(current + (1 if target > hertz else -1), 0, COARSE_BANDS - 1))
    if coarse == current:
        raise BenchError(f"band code {code} is at the end of the code and still misses "
                         f"{target / 1e6:.0f} MHz")
    return coarse_code(coarse)


class Bench(bands_bench.Bench):
    """The oscillator of the bands bench, tuned to 800 MHz and probed on its quadrature phases."""

    def __init__(self, corner, out):
        super().__init__(corner, out or ROOT / "build" / "runs" / f"quad-{corner}")
        self.search_runs = 0
        self.op_method = OP_METHODS[0]
        self.sensing_nodes = None
        self.seed = os.environ.get("SIGNOFF_SEED", "")

    def quad_deck(self, name, code, vctrl, preset, stop, step, rail, staircase=None, phases=False, sensing=False):
        """The bands bench's deck, with vctrl stepped along a staircase or the quadrature phases saved, and
        the sensing block preset where asked."""
        deck = self.deck(name, code, vctrl, preset, stop, step, rail)
        deck = f"quad at {self.setting.corner}: code {code}, vctrl {vctrl:.4f} V" + deck[deck.index("\n"):]
        if sensing:
            anchor = "\n.options method=trap"
            if deck.count(anchor) != 1:
                raise BenchError("the bands bench's deck has no .options line to preset the sensing block before")
            deck = deck.replace(anchor, "\n" + "\n".join(self.sensing_presets(deck)) + anchor)
        if staircase is not None:
            points = [f"0 {staircase[0]:.5f}"]
            for level, value in enumerate(staircase[1:], start=1):
                points += [f"{level * LEVEL_S:.4e} {staircase[level - 1]:.5f}",
                           f"{level * LEVEL_S + RAMP_S:.4e} {value:.5f}"]
            deck, count = re.subn(r"(?m)^vctrl_source vctrl_source 0 \S+$",
                                  f"vctrl_source vctrl_source 0 pwl({' '.join(points)})", deck)
            if count != 1:
                raise BenchError("the bands bench's deck has no vctrl source line to step")
        if phases:
            for anchor in (".save v(clk0) ", f"wrdata {name}.txt v(clk0) "):
                if deck.count(anchor) != 1:
                    raise BenchError(f"the bands bench's deck has no line '{anchor.strip()}' to extend")
                deck = deck.replace(anchor, anchor + " ".join(PHASE_SAVES + RING_SAVES) + " ")
        return deck

    def sensing_presets(self, deck):
        """Initial conditions for the sensing block from a plain operating point of the same deck. With the
        ring's nodes held by .ic, ngspice's transient operating point left the main branch's source node
        at 3.6e7 V in one tt sample, and vn then sat at vddr for the whole run. Node sets alone did not
        move gmin stepping off that state."""
        if self.sensing_nodes is None:
            text, count = re.subn(r"(?ms)^\.tran .*?^\.endc$", ".control\nop\nprint all\n.endc", deck)
            if count != 1:
                raise BenchError("the deck has no .tran and .control block to turn into an operating point")
            (self.setting.folder / "sensing_op.sp").write_text(text)
            output, _ = self.setting.run_text("sensing_op")
            found = re.findall(r"(?m)^(xsense\.\w+|vn)\s*=\s*(\S+)", output)
            if len(found) < 4:
                raise BenchError(f"the sensing operating point printed {len(found)} nodes")
            self.sensing_nodes = [(node, float(value)) for node, value in found]
            log(f"sensing preset from a plain operating point: {len(found)} nodes")
        nodes = [f"v({node})={value:.5f}" for node, value in self.sensing_nodes]
        return [".ic " + " ".join(nodes[start:start + 20]) for start in range(0, len(nodes), 20)]

    def run(self, name, columns, preset, **settings):
        """One run from the first operating-point method that reaches the working state."""
        methods = sorted(OP_METHODS, key=lambda method: method != self.op_method)
        for method in methods:
            options, sensing = method
            label = (options or "defaults") + (" with the sensing block preset" if sensing else "")
            self.op_options = options
            self.runs += 1
            try:
                deck = self.quad_deck(name, preset=preset, sensing=sensing, **settings)
                waves, used = self.setting.simulate(name, deck)
            except BenchError as error:
                log(f"  {name}: operating point with {label} failed: {error}")
                continue
            output = (self.setting.folder / f"{name}.log").read_text()
            data = measure.read_wrdata(waves, columns)
            first = {net: values[0] for net, values in data.items()}
            working = (operating_point_reached(output)
                       and abs(first["v(vcm)"] - self.vdd / 2) < VCM_TOLERANCE_V
                       and all(0.1 < first[net] < self.vdd - 0.1 for net in ("v(ivr_band)", "v(igm_band)"))
                       and abs(first["v(vn)"] - first["v(xsense.copy)"]) < SENSING_TOLERANCE_V
                       and (preset is None or abs(first["v(vn)"] - preset) < SENSING_TOLERANCE_V))
            if working:
                self.op_method = method
                return data, used
            log(f"  {name}: operating point with {label} is not the working state (vn {first['v(vn)']:.4f} V, "
                f"sensing copy {first['v(xsense.copy)']:.4f} V, vcm {first['v(vcm)']:.4f} V)")
        raise BenchError(f"no operating-point method reached the working state in {name}")

    def staircase(self, code, preset, rail):
        """Tuning curve of one band from one run with vctrl stepped across the window. Returns the levels,
        frequencies, sensing copy and vddr on each level."""
        levels = np.array(self.window)
        name = f"search{self.search_runs}_code{code}"
        self.search_runs += 1
        data, used = self.run(name, SAVES, preset, code=code, vctrl=levels[0], stop=len(levels) * LEVEL_S,
                              step=SEARCH_STEP_S, rail=rail, staircase=levels)
        edges = measure.edge_times(data["time"], data["v(clk0)"], self.vdd / 2, hysteresis=HYSTERESIS * self.vdd)
        hertz = level_frequencies(edges, len(levels))
        copy = level_means(data["time"], data["v(xsense.copy)"], len(levels))
        supply = level_means(data["time"], data["v(vddr)"], len(levels))
        log(f"  code {code:3d}, vctrl " + ", ".join(f"{level:.3f}" for level in levels) + " V: "
            + ", ".join(f"{value / 1e6:.1f}" for value in hertz) + " MHz, sensing copy "
            + ", ".join(f"{value:.4f}" for value in copy) + " V, vn_avg preset "
            + ("none" if preset is None else f"{preset:.4f} V") + f" ({used:.0f} s)")
        return levels, hertz, copy, supply

    def flat(self, code, vctrl, preset, rail):
        """Frequency, sensing copy and vddr of one short run at a held vctrl."""
        name = f"search{self.search_runs}_code{code}_flat"
        self.search_runs += 1
        data, used = self.run(name, SAVES, preset, code=code, vctrl=vctrl, stop=FLAT_S, step=SEARCH_STEP_S,
                              rail=rail)
        edges = measure.edge_times(data["time"], data["v(clk0)"], self.vdd / 2, hysteresis=HYSTERESIS * self.vdd)
        edges = edges[edges >= FLAT_S - LEVEL_S + SETTLE_S]
        if edges.size < LEVEL_EDGES:
            raise BenchError(f"the ring gave {edges.size} edges in the settled part of {name}: it has stopped "
                             f"or runs below {(LEVEL_EDGES - 1) / (LEVEL_S - SETTLE_S) / 1e6:.0f} MHz")
        hertz = (edges.size - 1) / (edges[-1] - edges[0])
        inside = data["time"] >= edges[0]
        copy = float(np.mean(data["v(xsense.copy)"][inside]))
        supply = float(np.mean(data["v(vddr)"][inside]))
        log(f"  code {code:3d}, vctrl {vctrl:.4f} V: {hertz / 1e6:.2f} MHz, sensing copy {copy:.4f} V, "
            f"vn_avg preset {preset:.4f} V ({used:.0f} s)")
        return hertz, copy, supply

    def tune(self):
        """Band, vctrl and presets for 800 MHz: a staircase at a first band, another at the band that the
        band law gives where the first misses, and a short run at the chosen vctrl where the staircase ran
        without its sensing preset."""
        code = START_CODES.get(self.setting.corner, START_CODES["tt"])
        preset, rail = None, None
        while self.search_runs < SEARCH_RUNS:
            levels, hertz, copy, supply = self.staircase(code, preset, rail)
            vctrl = control_for(levels, hertz)
            if vctrl is None:
                if self.search_runs >= SEARCH_RUNS:
                    break
                preset, rail = float(copy[1]), float(supply[1])
                code = next_code(code, hertz[1])
                log(f"  the band misses {TARGET_HZ / 1e6:.0f} MHz inside the window, next band code {code}")
                continue
            preset_next = float(np.interp(vctrl, levels, copy))
            rail_next = float(np.interp(vctrl, levels, supply))

            # The staircase ran with vn_avg from the operating point, which C_avg does not hold in lock,
            # so the frequency at the chosen vctrl is taken again with vn_avg at the running copy
            if preset is None and self.search_runs < SEARCH_RUNS:
                hertz_flat, preset_next, rail_next = self.flat(code, vctrl, preset_next, rail_next)
                moved = vctrl + (TARGET_HZ - hertz_flat) / slope_at(levels, hertz, vctrl)
                vctrl = float(np.clip(moved, levels[0], levels[-1]))
                if vctrl != moved:
                    log(f"  vctrl {moved:.4f} V lies outside the window, held at {vctrl:.4f} V")
            return code, vctrl, preset_next, rail_next
        raise BenchError(f"no band reached {TARGET_HZ / 1e6:.0f} MHz inside the window in {SEARCH_RUNS} runs")

    def measure(self, code, vctrl, preset, rail):
        """Spacings, frequency and sensing drift of the long run at the chosen band and vctrl."""
        data, used = self.run("quad", SAVES + PHASE_SAVES + RING_SAVES, preset, code=code, vctrl=vctrl,
                              stop=RUN_S, step=RUN_STEP_S, rail=rail, phases=True)
        begin = RUN_S - MEASURE_S
        edges = []
        for phase in PHASES:
            found = measure.edge_times(data["time"], data[f"v(clk{phase})"], self.vdd / 2,
                                       hysteresis=HYSTERESIS * self.vdd)
            edges.append(found[found >= begin])
        if edges[0].size < 2:
            raise BenchError(f"clk0 gave {edges[0].size} rising edges in the last {MEASURE_S * 1e9:.0f} ns: "
                             f"the ring has stopped")
        hertz = (edges[0].size - 1) / (edges[0][-1] - edges[0][0])
        log(f"  code {code:3d}, vctrl {vctrl:.4f} V: {hertz / 1e6:.2f} MHz over {edges[0].size - 1} cycles "
            f"({used:.0f} s)")
        if not LOW_HZ <= hertz <= HIGH_HZ:
            raise BenchError(f"the ring runs at {hertz / 1e6:.2f} MHz, outside {LOW_HZ / 1e6:.0f} to "
                             f"{HIGH_HZ / 1e6:.0f} MHz")
        spacings = quadrature_spacings(edges)
        inside = data["time"] >= begin
        drift = float(np.mean(data["v(xsense.copy)"][inside])) - preset

        # Ring nodes at half their rail, to tell the ring's share from the buffers'
        middle = float(np.mean(data["v(vddr)"][inside])) / 2
        ring = []
        for phase in PHASES:
            found = measure.edge_times(data["time"], data[f"v(xvco.p{phase})"], middle,
                                       hysteresis=HYSTERESIS * self.vdd)
            ring.append(found[found >= begin])
        return spacings, quadrature_spacings(ring), hertz, drift


def main():
    parser = argparse.ArgumentParser(description="Quadrature spacing at 800 MHz at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    try:
        bench = Bench(args.corner, args.out)
        log(f"quadrature at {bench.setting.corner}, {bench.vdd} V, {bench.setting.temperature} C, "
            + (f"mismatch seed {bench.seed}" if bench.seed else "no mismatch seed"))

        # Tune to 800 MHz
        log(f"searching band and vctrl for {TARGET_HZ / 1e6:.0f} MHz")
        code, vctrl, preset, rail = bench.tune()

        # Measure the spacings
        log(f"measuring the last {MEASURE_S * 1e9:.0f} ns of a {RUN_S * 1e9:.0f} ns run")
        spacings, ring, hertz, drift = bench.measure(code, vctrl, preset, rail)
        error, worst = spacing_error(spacings)
        ring_error, _ = spacing_error(ring)
    except (BenchError, measure.MeasureError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    names = [f"clk{first} to clk{second}" for first, second in zip(PHASES, PHASES[1:] + PHASES[:1])]
    log(f"largest departure on {names[worst]}, sensing copy moved {drift * 1e3:.2f} mV from its preset")
    log("ring nodes p0, p2, p4, p6: " + ", ".join(f"{value:.3f}" for value in ring) + " deg")
    for (first, second), value in zip(zip(PHASES, PHASES[1:] + PHASES[:1]), spacings):
        print(f"spacing_{first}_{second}_deg = {value:.4f}")
    print(f"spacing_error_deg = {error:.4f}")
    print(f"ring_spacing_error_deg = {ring_error:.4f}")
    print(f"frequency_mhz = {hertz / 1e6:.3f}")
    print(f"band_code = {code}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"search_runs = {bench.search_runs}")
    print(f"cpu_s = {bench.setting.cpu_s:.1f}")


if __name__ == "__main__":
    main()
