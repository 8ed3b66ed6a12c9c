"""Logic bench of pll_ctrl around the oscillator model"""

import json
import math
import os
import sys
import time
import tomllib
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from core import REF_HZ, REF_PERIOD, VCTRL_HIGH, VCTRL_LOW, Core, now_seconds, read, start_reference, wait_for  # noqa: E402
from pll import oscillator  # noqa: E402

CASES_FILE = ROOT / "tests" / "cases" / "logic_cases.toml"

STEP = {
    "IDLE": 0, "BIAS": 1, "BAND_SETTLE": 2, "BAND_COUNT": 3, "KVCO_SETTLE": 4,
    "KVCO_COUNT": 5, "KVCO_DIVIDE": 6, "TRIM_SETTLE": 7, "TRIM_COUNT": 8,
    "ACQUIRE": 9, "LOCK_DETECT": 10, "LOCKED": 11,
}

ADDR_CONTROL, ADDR_DIVIDE, ADDR_BAND, ADDR_TRIM, ADDR_PUMP, ADDR_KVCO, ADDR_STATUS, ADDR_BAND_READ = range(8)
CONTROL_ENABLE = 0x01
CONTROL_TRACK = 0x02
CONTROL_BAND_OVERRIDE = 0x04
CONTROL_TRIM_OVERRIDE = 0x08
CONTROL_CP_OVERRIDE = 0x10

RESET_BAND = 66
RESET_TRIM = 8
TRIM_RANGE_BIT = 0x10
RANGE_NAMES = {oscillator.LOW: "low", oscillator.HIGH: "high"}
RANGES = {name: value for value, name in RANGE_NAMES.items()}
# A trim range suits a part when its codes 0 to 15 reach the null with 10 % to spare
RANGE_SPARE = 1.1
RESET_N = 16
RESET_CP = 32
RESET_KVCO = 131
LOCK_TIME_US = 250.0
# The trim's four window edges are each placed to half a reference cycle, and the on-minus-off
# difference takes the two inner edges twice, so it is good to 1.5 counts. The logic reports it
# in half reference cycles, and its first window edge is the divided edge after div_start.
TRIM_COUNT_ERROR = 1.5
TRIM_COUNT_UNIT = 0.5
TRIM_FIRST_EDGE = 1
TRIM_WINDOWS = (512, 1536, 2048)
TRIM_BITS = 4
KVCO_WINDOW_S = 512 * REF_PERIOD
# Band tracking waits five time constants of the gate filter between steps. Once the holdoff
# ends, a step follows within a few cycles if the monitor's output has been held for 16 cycles
# behind its two-stage synchroniser.
FILTER_SETTLE_TIME_CONSTANTS = 5
TRACK_QUALIFY = 16
TRACK_LATENCY = TRACK_QUALIFY + 4

with open(CASES_FILE, "rb") as handle:
    _DATA = tomllib.load(handle)
LOOP = _DATA["loop"]
CASES = {case["name"]: case for case in _DATA["case"]}
_SELECTED = os.environ.get("LOGIC_CASES")
NAMES = [name for name in CASES if not _SELECTED or name in _SELECTED.split(",")]


def corner_model(corner):
    return oscillator.load(ROOT / "tests" / "cases" / f"logic_oscillator_{corner}.toml")


# Expected results from the model alone

def ideal_band(model, n, temperature=27.0):
    """Band that a search with exact counts ends on."""
    coarse = 0
    for bit in (16, 8, 4, 2, 1):
        trial = coarse | bit
        frequency = model.frequency_mhz(trial * 4 + 2, model.vcm, temperature=temperature,
                                        compensated=False) * 1e6 / n
        if frequency < REF_HZ:
            coarse = trial
    return coarse * 4 + 2


def acceptable_bands(model, n, temperature=27.0):
    """Bands a search can end on when each count may be one off."""
    bands = set()
    for share in (1 - 1 / 128, 1.0, 1 + 1 / 128):
        bands.add(ideal_band(model.with_changes(scale=model.scale * share), n, temperature))
    return bands


def kvco_expectation(model, n, band, count_offset, constant, temperature=27.0):
    """Range of cp_code and whether cal_fail is due, for counts good to one each."""
    def count(vctrl):
        return model.frequency_mhz(band, vctrl, temperature=temperature,
                                   compensated=False) * 1e6 / n * KVCO_WINDOW_S
    low = count(model.vcm - 0.3)
    high = count(model.vcm + 0.3) + count_offset
    delta = high - low
    codes = []
    for spread in (delta + 2, delta - 2):
        code = constant / spread if spread > 0 else math.inf
        codes.append(code)
    smallest = min(max(math.floor(codes[0] + 0.5), 1), 63) if math.isfinite(codes[0]) else 63
    largest = min(max(math.floor(codes[1] + 0.5), 1), 63) if math.isfinite(codes[1]) else 63
    must_fail = (codes[0] > 63.5) or (low > 513 or high < 511)
    may_fail = must_fail or codes[1] > 63.5 or low > 511 or high < 513
    return {"delta": delta, "low": smallest, "high": largest, "code": constant / delta,
            "must_fail": must_fail, "may_fail": may_fail}


def trim_expectation(model, trim_range):
    """Codes within one of the model's best code, and the saturation flags they allow."""
    null = model.null_code(trim_range)
    best = min(range(16), key=lambda code: abs(model.residual(code, trim_range)))
    codes = {code for code in range(16) if abs(code - best) <= 1}
    saturated = {False}
    if null > 15 or null < 0:
        saturated = {True}
    elif null > 14 or null < 1:
        saturated.add(True)
    return {"null": null, "best": best, "codes": codes, "saturated": saturated}


def range_expectation(model):
    """Trim ranges that hold the null with the spare, or the nearer one when none does."""
    suited = set()
    distance = {}
    for trim_range in RANGE_NAMES:
        bottom = model.gain(0, trim_range) * RANGE_SPARE
        top = model.gain(15, trim_range) / RANGE_SPARE
        if bottom <= model.null_gain <= top:
            suited.add(trim_range)
        distance[trim_range] = max(bottom / model.null_gain, model.null_gain / top)
    return suited or {min(distance, key=distance.get)}


# Bench pieces

class Monitor:
    """Records each step change of the sequencer and checks every trim count."""

    def __init__(self, dut, core, worst_phase=None):
        self.dut = dut
        self.core = core
        self.worst_phase = worst_phase
        self.searched_band = None
        self.cp_value = None
        self.trim_result = None
        self.range_result = None
        self.trim_trial = None
        self.trim_counts = []
        self.lock_times = []
        self.unlock_times = []
        self.band_steps = []
        self.step = None

    async def watch_steps(self):
        dut = self.dut
        last = read(dut.step)
        while True:
            await dut.step.value_change
            await ReadOnly()
            step = read(dut.step)
            now = now_seconds()
            if last == STEP["BAND_COUNT"] and step == STEP["KVCO_SETTLE"]:
                self.searched_band = read(dut.band)
            if last == STEP["KVCO_DIVIDE"]:
                self.cp_value = read(dut.cp_value)
            if step == STEP["TRIM_SETTLE"] and self.worst_phase is not None:
                # Put the divided edges, the windows' first among them, just after a rising edge of ref_clk
                self.core.align_phase(now + (97 + self.worst_phase) * REF_PERIOD)
            if step == STEP["TRIM_COUNT"]:
                self.trim_trial = read(dut.trim)
            if last == STEP["TRIM_COUNT"]:
                self.record_trim_count()
            if step == STEP["ACQUIRE"]:
                self.trim_result = read(dut.trim)
                self.range_result = read(dut.trim_range)
            self.step = step
            last = step

    def record_trim_count(self):
        dut = self.dut
        measured = dut.trim_difference.value.to_signed() * TRIM_COUNT_UNIT
        start = read(dut.div_start)
        edges = self.core.edges
        total = len(edges)
        first = total - ((total - start) % 4096) + TRIM_FIRST_EDGE
        counts = [first] + [first + window for window in TRIM_WINDOWS]
        if first < 1 or counts[-1] > total:
            self.trim_counts.append((self.trim_trial, measured, None))
            return
        times = [edges[count - 1] for count in counts]
        exact = ((times[2] - times[1]) - (times[1] - times[0]) - (times[3] - times[2])) / REF_PERIOD
        self.trim_counts.append((self.trim_trial, measured, exact))

    async def watch_lock(self):
        dut = self.dut
        while True:
            await dut.locked.value_change
            await ReadOnly()
            if read(dut.locked):
                self.lock_times.append(now_seconds())
            else:
                self.unlock_times.append(now_seconds())

    async def watch_band(self):
        dut = self.dut
        while True:
            await dut.band.value_change
            await ReadOnly()
            if read(dut.locked):
                self.band_steps.append((now_seconds(), read(dut.band)))

    def steps_since(self, start):
        return [time for time, _ in self.band_steps if time > start]


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.model = corner_model(case["corner"])
        self.reasons = []
        self.notes = []
        self.core = None
        self.monitor = None
        self.released = None

    def check(self, condition, reason):
        if not condition:
            self.reasons.append(reason)
        return condition

    async def start(self, temperature=27.0, worst_phase=None):
        dut = self.dut
        await start_reference(dut)
        ref_start = now_seconds()
        self.core = Core(dut, self.model, LOOP, ref_start, temperature)
        self.monitor = Monitor(dut, self.core, worst_phase)
        cocotb.start_soon(self.core.run())
        cocotb.start_soon(self.monitor.watch_steps())
        cocotb.start_soon(self.monitor.watch_lock())
        cocotb.start_soon(self.monitor.watch_band())
        await Timer(105, "ns")
        await self.release()

    async def release(self):
        self.core.clear_edges()
        self.dut.rst_n.value = 1
        self.released = now_seconds()
        for _ in range(4):
            await FallingEdge(self.dut.ref_clk)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.cfg_addr.value = address
        dut.cfg_wdata.value = data
        dut.cfg_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.cfg_we.value = 0

    async def read_register(self, address):
        dut = self.dut
        await FallingEdge(self.dut.ref_clk)
        dut.cfg_addr.value = address
        await Timer(1, "ns")
        return read(dut.cfg_rdata)

    def since_release_us(self):
        return (now_seconds() - self.released) * 1e6

    def divided_mean_hz(self, span_us):
        edges = self.core.edges
        start = now_seconds() - span_us * 1e-6
        inside = [edge for edge in edges if edge >= start]
        if len(inside) < 2:
            return 0.0
        return (len(inside) - 1) / (inside[-1] - inside[0])

    def check_trim_counts(self):
        trials = len(self.monitor.trim_counts)
        self.check(trials == TRIM_BITS, f"the trim counted {trials} windows, not {TRIM_BITS}")
        worst = 0.0
        for trial, measured, exact in self.monitor.trim_counts:
            if exact is None:
                self.reasons.append(f"trim count at code {trial} has no matching divided edges")
                continue
            error = measured - exact
            worst = max(worst, abs(error))
            self.check(abs(error) <= TRIM_COUNT_ERROR,
                       f"trim count at code {trial} is {measured}, exact {exact:.2f}")
        if self.monitor.trim_counts:
            self.notes.append(f"largest trim count error {worst:.2f}")
        return worst

    def check_trim(self, model):
        trim_range = self.monitor.range_result
        if not self.check(trim_range in RANGE_NAMES, f"trim_range {trim_range} when the trim ended"):
            return
        expected = trim_expectation(model, trim_range)
        trim = self.monitor.trim_result
        saturated = bool(read(self.dut.trim_saturated))
        residual = math.nan
        code_step = math.nan
        if trim is not None:
            residual = model.residual(trim, trim_range)
            neighbour = trim + 1 if trim < 15 else trim - 1
            code_step = abs(residual - model.residual(neighbour, trim_range))
        self.notes.append(f"trim {trim} against null {expected['null']:.2f}, residual {residual:+.3f} %/%, "
                          f"{code_step:.3f} %/% a code")
        self.check(trim in expected["codes"],
                   f"trim ended at {trim}, the model's best code is {expected['best']} "
                   f"(null at {expected['null']:.2f})")
        self.check(saturated in expected["saturated"],
                   f"trim_saturated {int(saturated)} with the null at {expected['null']:.2f}")
        self.check_trim_counts()

    def check_range(self, model, wanted=None):
        """Check the range the trim used, against the case's own or against the model's null."""
        trim_range = self.monitor.range_result
        if wanted is None:
            allowed = range_expectation(model)
            reason = f"null gain {model.null_gain:.2f}"
        else:
            allowed = {wanted}
            reason = "the case's band"
        names = "/".join(RANGE_NAMES[value] for value in sorted(allowed))
        self.check(trim_range in allowed,
                   f"trim_range {RANGE_NAMES.get(trim_range, trim_range)}, {names} for {reason}")

    def check_band(self, model, n, temperature=27.0, exact=False):
        band = self.monitor.searched_band
        if exact:
            bands = {ideal_band(model, n, temperature)}
        else:
            bands = acceptable_bands(model, n, temperature)
        self.notes.append(f"band {band}")
        self.check(band in bands, f"band search ended at {band}, model gives {sorted(bands)}")

    def check_kvco(self, model, n, count_offset=0, temperature=27.0):
        band = self.monitor.searched_band
        expected = kvco_expectation(model, n, band, count_offset, LOOP["kvco_constant"], temperature)
        code = self.monitor.cp_value
        failed = bool(read(self.dut.cal_fail))
        self.notes.append(f"cp_code {code} (C/delta {expected['code']:.2f})")
        if expected["must_fail"]:
            self.check(failed, f"Kvco count gives C / delta = {expected['code']:.1f} without cal_fail")
        elif not expected["may_fail"]:
            self.check(not failed, "cal_fail set with the Kvco count in range")
        if expected["code"] > 63.5 + 1:
            self.check(code == 63, f"cp_code {code} where the nearest code is 63")
        else:
            self.check(expected["low"] <= code <= expected["high"],
                       f"cp_code {code} outside {expected['low']} to {expected['high']}")

    def check_pacing(self):
        """Check the holdoff against the gate filter, and that no tracking step comes within the
        holdoff of the step or lock before it. Returns each step's distance from that event in
        reference cycles, or None when the holdoff cannot be read."""
        holdoff = read_holdoff(self.dut)
        if not self.check(holdoff is not None, "TRACK_HOLDOFF cannot be read from the logic"):
            return None
        needed = math.ceil(FILTER_SETTLE_TIME_CONSTANTS * LOOP["bank_filter_tau"] * REF_HZ - 1e-6)
        self.check(holdoff >= needed, f"TRACK_HOLDOFF is {holdoff} cycles, under the {needed} that "
                                      f"{FILTER_SETTLE_TIME_CONSTANTS} time constants of the gate filter need")
        events = sorted([(time, "lock") for time in self.monitor.lock_times]
                        + [(time, "step") for time, _ in self.monitor.band_steps])
        gaps = []
        for (before, cause), (time, kind) in zip(events, events[1:]):
            if kind != "step":
                continue
            gap = (time - before) / REF_PERIOD
            gaps.append(gap)
            self.check(gap >= holdoff - 0.01, f"tracking step at {time * 1e6:.2f} us comes {gap:.1f} cycles "
                                              f"after the last {cause}, within the holdoff of {holdoff}")
        return gaps

    def check_controls(self):
        self.check(not self.core.illegal, "step_up and step_down asserted together")

    def check_frequency(self, n, span_us=10.0):
        mean = self.divided_mean_hz(span_us)
        error = mean / REF_HZ - 1
        self.notes.append(f"f_out {mean * n / 1e6:.3f} MHz")
        self.check(abs(error) < 2e-4, f"divided clock at {mean / 1e6:.4f} MHz in lock")

    async def setup_divider(self, n):
        if n != RESET_N:
            await self.write(ADDR_DIVIDE, n)

    async def wait_lock(self, limit_us):
        remaining = limit_us - self.since_release_us()
        return await wait_for(self.dut.locked, 1, max(remaining, 0.01))


def read_holdoff(dut):
    """TRACK_HOLDOFF as the logic was built, or None when the simulator does not expose it."""
    try:
        value = dut.TRACK_HOLDOFF.value
    except AttributeError:
        return None
    try:
        return int(value)
    except (TypeError, ValueError):
        return None


# Scenarios

async def scenario_lock(bench, case):
    changes = {name: case[name] for name in ("scale", "null_gain") if name in case}
    model = bench.model.with_changes(**changes)
    bench.model = model
    n = case["n"]
    temperature = case.get("temperature", 27.0)
    await bench.start(temperature=temperature)
    await bench.setup_divider(n)
    if not bench.check(await bench.wait_lock(LOCK_TIME_US + 50), "no lock within 300 us"):
        return
    lock_us = bench.since_release_us()
    bench.notes.append(f"locked at {lock_us:.1f} us")
    bench.check(lock_us <= LOCK_TIME_US, f"lock at {lock_us:.1f} us, after {LOCK_TIME_US:.0f} us")
    await Timer(20, "us")
    bench.check(read(bench.dut.locked) == 1, "lock lost within 20 us")
    bench.check_frequency(n)
    bench.check_band(model, n, temperature)
    bench.check_kvco(model, n, temperature=temperature)
    bench.check_range(model, RANGES.get(case.get("trim_range")))
    bench.check_trim(model)
    bench.check(read(bench.dut.trim_range) == bench.monitor.range_result, "trim_range changed in lock")
    bench.check(not read(bench.dut.track_limit), "track_limit set")
    bench.check_controls()


def trim_model(model, ratio, residual, band, n=RESET_N, trim_range=oscillator.LOW):
    null_gain = model.gain(8, trim_range) / (1 - residual / model.sensitivity)
    model = model.with_changes(null_gain=null_gain)
    scale = ratio * REF_HZ * n / 1e6 / model.frequency_mhz(band, model.vcm, compensated=False)
    return model.with_changes(scale=scale)


async def run_trim_only(bench, model, worst_phase=None):
    bench.model = model
    band = model.band_anchor_code
    await bench.start(worst_phase=worst_phase)
    await bench.write(ADDR_BAND, band)
    await bench.write(ADDR_PUMP, 28)
    await bench.write(ADDR_CONTROL, CONTROL_ENABLE | CONTROL_TRACK | CONTROL_BAND_OVERRIDE | CONTROL_CP_OVERRIDE)
    reached = await wait_for(bench.dut.step, STEP["ACQUIRE"], 260)
    await Timer(100, "ns")
    return bench.check(reached, "trim did not finish within 260 us")


async def scenario_trim(bench, case):
    model = trim_model(bench.model, case["ratio"], case["residual"], bench.model.band_anchor_code)
    worst_phase = case.get("worst_phase")
    if not await run_trim_only(bench, model, worst_phase):
        return
    bench.check_range(model, oscillator.LOW)
    bench.check_trim(model)
    bench.check_controls()


async def scenario_trim_end(bench, case):
    model = bench.model
    trim_range = RANGES[case.get("trim_range", "low")]
    if case["null_factor"] > 1:
        null_gain = model.gain(15, trim_range) * case["null_factor"]
    else:
        null_gain = model.gain(0, trim_range) * case["null_factor"]
    model = model.with_changes(null_gain=null_gain)
    model = trim_model(model, 1.0, model.residual(8, trim_range), model.band_anchor_code, trim_range=trim_range)
    if not await run_trim_only(bench, model):
        return
    bench.check_range(model, trim_range)
    bench.check_trim(model)


async def scenario_trim_bottom(bench, case):
    model = bench.model
    trim_range = RANGES[case["trim_range"]]
    low, middle, _ = model.trim_gain(trim_range)
    model = model.with_changes(null_gain=low + (middle - low) * case["null_code"] / 8)
    model = trim_model(model, 1.0, model.residual(8, trim_range), model.band_anchor_code, trim_range=trim_range)
    if not await run_trim_only(bench, model):
        return
    bench.check_range(model, trim_range)
    bench.check_trim(model)
    trim = bench.monitor.trim_result
    bench.check(trim == case["trim"], f"trim ended at {trim}, not {case['trim']}")
    if "saturated" in case:
        saturated = bool(read(bench.dut.trim_saturated))
        bench.check(saturated == case["saturated"], f"trim_saturated {int(saturated)}")


async def scenario_slip(bench, case):
    n = case["n"]
    await bench.start()
    await bench.setup_divider(n)
    if not bench.check(await bench.wait_lock(LOCK_TIME_US + 50), "no lock within 300 us"):
        return
    await Timer(5, "us")
    bench.core.forced_div_hz = REF_HZ * (1 + case["frequency_error"])
    start = now_seconds()
    dropped = await wait_for(bench.dut.locked, 0, 20)
    if bench.check(dropped, "locked still high 20 us after the loop stopped following"):
        bench.notes.append(f"lock dropped {(now_seconds() - start) * 1e6:.1f} us after the error began")


async def scenario_ramp(bench, case):
    n = case["n"]
    bench.model = bench.model.with_changes(drift_cold_pct=case["drift_cold_pct"],
                                           drift_hot_pct=case["drift_hot_pct"])
    await bench.start(temperature=case["cold"])
    await bench.setup_divider(n)
    if not bench.check(await bench.wait_lock(LOCK_TIME_US + 50), "no lock within 300 us at the cold end"):
        return
    start_band = read(bench.dut.band)
    start_range = read(bench.dut.trim_range)
    bench.core.vctrl_range = [2.0, 0.0]
    ramp_start = now_seconds()
    rate = (case["hot"] - case["cold"]) / case["ramp_us"]
    legs = [(case["cold"], case["hot"])]
    if case.get("back"):
        legs.append((case["hot"], case["cold"]))
    for begin, end in legs:
        print(f"  {bench.case['name']}: ramp of {rate:.4f} C/us from {begin:.0f} to {end:.0f} C", flush=True)
        bench.core.ramp = (now_seconds(), case["ramp_us"] * 1e-6, begin, end)
        for tenth in range(10):
            await Timer(case["ramp_us"] / 10, "us")
            print(f"  {bench.case['name']}: {bench.core.temperature_now(now_seconds()):.0f} C, "
                  f"band {read(bench.dut.band)}, vctrl {bench.core.vctrl:.3f} V", flush=True)
    await Timer(20, "us")
    end_band = read(bench.dut.band)
    steps = [(time - ramp_start) * 1e6 for time, _ in bench.monitor.band_steps]
    spacing = [later - earlier for earlier, later in zip(steps, steps[1:])]
    bench.notes.append(f"{rate:.4f} C/us, band {start_band} to {end_band}, vctrl {bench.core.vctrl_range[0]:.3f} "
                       f"to {bench.core.vctrl_range[1]:.3f} V")
    bench.notes.append("steps at " + " ".join(f"{time:.1f}" for time in steps) + " us into the ramp"
                       + (f", closest {min(spacing):.1f} us apart" if spacing else ""))
    bench.check(not bench.monitor.unlock_times, "lock lost during the ramp")
    bench.check(bench.monitor.band_steps, "band tracking never stepped")
    bench.check_pacing()
    bench.check(not read(bench.dut.track_limit), "track_limit set during the ramp")
    bench.check(read(bench.dut.trim_range) == start_range, "band tracking changed trim_range")
    bench.check(VCTRL_LOW - 0.1 <= bench.core.vctrl_range[0] and bench.core.vctrl_range[1] <= VCTRL_HIGH + 0.1,
                "vctrl left the control window")
    bench.check_frequency(n)


async def scenario_c_avg(bench, case):
    n = case["n"]
    model = bench.model
    target = REF_HZ * n / 1e6 * (1 + case["boundary_offset"])
    scale = target / model.frequency_mhz(66, model.vcm, compensated=False)
    bench.model = model.with_changes(scale=scale)
    await bench.start()
    await bench.setup_divider(n)
    reached = await wait_for(bench.dut.step, STEP["KVCO_SETTLE"], 40)
    await Timer(100, "ns")
    if bench.check(reached, "band search did not finish within 40 us"):
        bench.check_band(bench.model, n, exact=True)


async def scenario_no_band(bench, case):
    n = case["n"]
    bench.model = bench.model.with_changes(scale=case["scale"])
    await bench.start()
    await bench.setup_divider(n)
    reached = await wait_for(bench.dut.step, STEP["TRIM_SETTLE"], 80)
    if not bench.check(reached, "Kvco count did not finish within 80 us"):
        return
    await Timer(100, "ns")
    bench.check(read(bench.dut.cal_fail) == 1, "cal_fail not set with no band in range")
    bench.check(bench.monitor.searched_band == 126, f"band {bench.monitor.searched_band}, not the last code 126")
    await Timer(20, "us")
    bench.check(read(bench.dut.cal_fail) == 1, "cal_fail cleared while the codes stand")


async def scenario_track_end(bench, case):
    n = case["n"]
    model = bench.model
    target = REF_HZ * n / 1e6
    if case["end"] == "top":
        scale = target * (1 - 0.003) / model.frequency_mhz(126, model.vcm, compensated=False)
    else:
        scale = target * (1 + 0.003) / model.frequency_mhz(2, model.vcm, compensated=False)
    bench.model = model.with_changes(scale=scale)
    await bench.start()
    await bench.setup_divider(n)
    await bench.write(ADDR_CONTROL, CONTROL_ENABLE | CONTROL_TRACK | CONTROL_TRIM_OVERRIDE)
    if not bench.check(await bench.wait_lock(150), "no lock within 150 us"):
        return
    bench.notes.append(f"locked on band {read(bench.dut.band)}")
    bench.core.set_drift_rate(now_seconds(), case["drift_pct_per_us"])
    reached = await wait_for(bench.dut.track_limit, 1, case["limit_us"])
    end = 127 if case["end"] == "top" else 0
    if bench.check(reached, f"track_limit not set within {case['limit_us']:.0f} us of drift"):
        bench.check(read(bench.dut.band) == end, f"band {read(bench.dut.band)} at track_limit, not {end}")
    bench.check_pacing()


async def scenario_kvco(bench, case):
    n = case["n"]
    model = bench.model
    if "kvco" in case:
        model = model.with_changes(kvco_mhz_per_v=case["kvco"])
    bench.model = model
    offset = case.get("count_offset", 0)
    await bench.start()
    bench.core.count_offset = offset
    await bench.setup_divider(n)
    await bench.write(ADDR_CONTROL, CONTROL_ENABLE | CONTROL_TRACK | CONTROL_TRIM_OVERRIDE)
    reached = await wait_for(bench.dut.step, STEP["ACQUIRE"], 80)
    await Timer(100, "ns")
    if not bench.check(reached, "Kvco count did not finish within 80 us"):
        return
    bench.check_band(model, n)
    bench.check_kvco(model, n, offset)
    expected = kvco_expectation(model, n, bench.monitor.searched_band, offset, LOOP["kvco_constant"])
    if not expected["may_fail"]:
        locked = await wait_for(bench.dut.locked, 1, 30)
        if bench.check(locked, "no lock within 30 us of acquire"):
            await Timer(10, "us")
            bench.check_frequency(n, 8.0)


async def scenario_range_override(bench, case):
    dut = bench.dut
    n = case["n"]
    wanted = RANGES[case["trim_range"]]
    setting = case["trim"] | (TRIM_RANGE_BIT if wanted == oscillator.HIGH else 0)
    await bench.start()
    await bench.setup_divider(n)
    await bench.write(ADDR_TRIM, setting)
    await bench.write(ADDR_CONTROL, CONTROL_ENABLE | CONTROL_TRACK | CONTROL_TRIM_OVERRIDE)
    got = await bench.read_register(ADDR_TRIM)
    bench.check(got == setting, f"trim register reads {got} after writing {setting}")
    if not bench.check(await bench.wait_lock(LOCK_TIME_US), "no lock within 250 us"):
        return
    await Timer(10, "us")
    bench.notes.append(f"band {bench.monitor.searched_band}, model's range "
                       f"{'/'.join(RANGE_NAMES[value] for value in sorted(range_expectation(bench.model)))}")
    bench.check(bench.monitor.range_result == wanted and read(dut.trim_range) == wanted,
                f"trim_range {bench.monitor.range_result} then {read(dut.trim_range)}, written {wanted}")
    bench.check(bench.monitor.trim_result == case["trim"] and read(dut.trim) == case["trim"],
                f"trim {bench.monitor.trim_result} then {read(dut.trim)}, written {case['trim']}")
    bench.check_frequency(n)


async def scenario_relock(bench, case):
    if "drift_pct_per_us" in case:
        await scenario_relock_tracking(bench, case)
        return
    n = case["n"]
    new_n = case["new_n"]
    await bench.start()
    await bench.setup_divider(n)
    if not bench.check(await bench.wait_lock(LOCK_TIME_US + 50), f"no lock at N = {n}"):
        return
    await Timer(10, "us")
    first_band = read(bench.dut.band)
    bench.check_frequency(n)
    await bench.write(ADDR_DIVIDE, new_n)
    written = now_seconds()
    await Timer(100, "ns")
    bench.check(read(bench.dut.locked) == 0, "locked still high after N was written")
    bench.check(read(bench.dut.hold) == 1 and read(bench.dut.cp_code) == 0,
                "pump not off and vctrl not held after N was written")
    if not bench.check(await wait_for(bench.dut.locked, 1, LOCK_TIME_US), f"no relock at N = {new_n}"):
        return
    bench.notes.append(f"relocked {(now_seconds() - written) * 1e6:.1f} us after the write, "
                       f"band {first_band} to {read(bench.dut.band)}")
    await Timer(10, "us")
    bench.check(read(bench.dut.div_n) == new_n, f"div_n {read(bench.dut.div_n)}")
    bench.check_frequency(new_n)
    bench.check_band(bench.model, new_n)


async def scenario_relock_tracking(bench, case):
    """Drift faster than tracking can follow, before and after a relock, so that the holdoff alone
    spaces the steps. After each lock a fast push takes vctrl past the window's edge well inside the
    holdoff, and the drift then goes on at the case's rate."""
    dut = bench.dut
    holdoff = read_holdoff(dut)
    if not bench.check(holdoff is not None, "TRACK_HOLDOFF cannot be read from the logic"):
        return
    await bench.start()
    await bench.setup_divider(case["n"])
    for n in (case["n"], case["new_n"]):
        if n != case["n"]:
            await bench.write(ADDR_DIVIDE, n)
            await Timer(100, "ns")
        if not bench.check(await wait_for(dut.locked, 1, LOCK_TIME_US + 50), f"no lock at N = {n}"):
            return
        locked_at = now_seconds()

        # Push vctrl past the edge, then drift at the case's rate
        edge = dut.vctrl_high if case["drift_pct_per_us"] < 0 else dut.vctrl_low
        bench.core.set_drift_rate(locked_at, case["push_pct_per_us"])
        pushed = await wait_for(edge, 1, holdoff * REF_PERIOD * 1e6)
        bench.core.set_drift_rate(now_seconds(), case["drift_pct_per_us"])
        reached_cycles = (now_seconds() - locked_at) / REF_PERIOD
        bench.notes.append(f"N = {n}: vctrl past the edge {reached_cycles:.0f} cycles after lock")
        if not bench.check(pushed and reached_cycles < holdoff - TRACK_LATENCY,
                           f"vctrl not past the edge within the holdoff after lock at N = {n}"):
            return

        # Take the case's number of steps
        deadline = locked_at + (case["steps"] + 1) * (holdoff + TRACK_LATENCY) * REF_PERIOD
        while len(bench.monitor.steps_since(locked_at)) < case["steps"] and now_seconds() < deadline:
            await Timer(1, "us")
        taken = len(bench.monitor.steps_since(locked_at))
        if not bench.check(taken >= case["steps"], f"{taken} tracking steps at N = {n}, not {case['steps']}"):
            return

    # Every step follows the last step or lock by the holdoff and the qualifying run, no more
    gaps = bench.check_pacing()
    if gaps is None:
        return
    bench.notes.append(f"steps {min(gaps):.0f} to {max(gaps):.0f} cycles after the step or lock before")
    bench.check(len(gaps) >= 2 * case["steps"], f"{len(gaps)} tracking steps in all")
    for gap in gaps:
        bench.check(gap <= holdoff + TRACK_LATENCY,
                    f"tracking step {gap:.0f} cycles after the step or lock before, past the holdoff of "
                    f"{holdoff} and {TRACK_LATENCY} cycles of qualifying")
    bench.check(len(bench.monitor.unlock_times) == 1, f"lock dropped {len(bench.monitor.unlock_times)} times, "
                                                       "not once for the write of N")
    bench.check(read(dut.locked) == 1, "not locked at the end")
    bench.check(not read(dut.track_limit), "track_limit set")


async def scenario_registers(bench, case):
    dut = bench.dut
    await bench.start()
    defaults = {
        ADDR_CONTROL: CONTROL_ENABLE | CONTROL_TRACK, ADDR_DIVIDE: RESET_N, ADDR_BAND: RESET_BAND,
        ADDR_TRIM: RESET_TRIM, ADDR_PUMP: RESET_CP, ADDR_KVCO: RESET_KVCO, ADDR_BAND_READ: RESET_BAND,
    }
    for address, value in defaults.items():
        got = await bench.read_register(address)
        bench.check(got == value, f"register {address} reads {got} after reset, not {value}")
    status = await bench.read_register(ADDR_STATUS)
    bench.check(status is not None and status & 0x0F == 0, f"status reads {status} after reset")
    bench.check(status is not None and status >> 4 == STEP["BIAS"], f"status step {status} after reset")

    # Write and read back
    patterns = [
        (ADDR_BAND, 0x55, 0x55), (ADDR_BAND, 0xFF, 0x7F), (ADDR_TRIM, 0xA5, 0x05),
        (ADDR_TRIM, 0x0F, 0x0F), (ADDR_TRIM, 0xFF, 0x1F), (ADDR_TRIM, 0x13, 0x13), (ADDR_PUMP, 0xFF, 0x3F), (ADDR_PUMP, 0x2A, 0x2A),
        (ADDR_KVCO, 0xA5, 0xA5), (ADDR_KVCO, 0x5A, 0x5A),
        (ADDR_DIVIDE, 14, 14), (ADDR_DIVIDE, 3, 12), (ADDR_DIVIDE, 31, 16), (ADDR_DIVIDE, 13, 13),
    ]
    for address, written, expected in patterns:
        await bench.write(address, written)
        got = await bench.read_register(address)
        bench.check(got == expected, f"register {address} reads {got} after writing {written}, not {expected}")
    bench.check(read(dut.div_n) == 13, f"div_n {read(dut.div_n)} after writing 13")

    # Read-only registers ignore writes
    await bench.write(ADDR_STATUS, 0xFF)
    status = await bench.read_register(ADDR_STATUS)
    bench.check(status is not None and status & 0x0F == 0, f"status reads {status} after a write")
    band = read(dut.band)
    await bench.write(ADDR_BAND_READ, 0x00)
    got = await bench.read_register(ADDR_BAND_READ)
    bench.check(got == band, f"band readback {got} against band {band}")

    # Disable and enable
    await bench.write(ADDR_CONTROL, 0x1E)
    got = await bench.read_register(ADDR_CONTROL)
    bench.check(got == 0x1E, f"control reads {got} after writing 0x1E")
    await Timer(100, "ns")
    bench.check(read(dut.enable) == 0 and read(dut.step) == STEP["IDLE"] and read(dut.cp_code) == 0,
                "disable left the core running")
    await bench.write(ADDR_CONTROL, CONTROL_ENABLE | CONTROL_TRACK)
    await Timer(100, "ns")
    bench.check(read(dut.enable) == 1 and read(dut.step) == STEP["BIAS"], "enable did not restart the sequence")


RESET_OUTPUTS = {
    "enable": 0, "hold": 1, "hold_sel": 0, "step_up": 0, "step_down": 0, "sense_short": 1,
    "sense_hold": 0, "cp_code": 0, "locked": 0, "cal_fail": 0, "band": RESET_BAND,
    "trim": RESET_TRIM, "trim_range": 0, "div_n": RESET_N,
}


async def scenario_reset_steps(bench, case):
    dut = bench.dut
    n = case["n"]
    await bench.start()
    await bench.setup_divider(n)
    started = now_seconds()
    order = ["BIAS", "BAND_SETTLE", "BAND_COUNT", "KVCO_SETTLE", "KVCO_COUNT", "KVCO_DIVIDE",
             "TRIM_SETTLE", "TRIM_COUNT", "ACQUIRE", "LOCK_DETECT", "LOCKED"]
    for name in order:
        reached = await wait_for(dut.step, STEP[name], 300)
        if not bench.check(reached, f"step {name} not reached within 300 us of reset"):
            return
        await Timer(7, "ns")
        dut.rst_n.value = 0
        await Timer(1, "ns")
        wrong = [signal for signal, value in RESET_OUTPUTS.items() if read(getattr(dut, signal)) != value]
        bench.check(not wrong, f"reset in {name} leaves {', '.join(wrong)} off their reset values")
        bench.check(read(dut.step) == STEP["IDLE"], f"reset in {name} leaves step {read(dut.step)}")
        await Timer(200, "ns")
        await bench.release()
        print(f"  {bench.case['name']}: reset in {name}, {(now_seconds() - started) * 1e6:.1f} us", flush=True)
    bench.check(await bench.wait_lock(LOCK_TIME_US + 50), "no lock after the last reset")


SCENARIOS = {
    "lock": scenario_lock,
    "trim": scenario_trim,
    "trim_end": scenario_trim_end,
    "trim_bottom": scenario_trim_bottom,
    "slip": scenario_slip,
    "ramp": scenario_ramp,
    "c_avg": scenario_c_avg,
    "no_band": scenario_no_band,
    "track_end": scenario_track_end,
    "kvco": scenario_kvco,
    "range": scenario_lock,
    "range_override": scenario_range_override,
    "relock": scenario_relock,
    "registers": scenario_registers,
    "reset_steps": scenario_reset_steps,
}


def record(result):
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(result) + "\n")


@cocotb.test()
@cocotb.parametrize(name=NAMES)
async def logic_case(dut, name):
    case = CASES[name]
    wall = time.monotonic()
    print(f"case {name}: start", flush=True)
    bench = Bench(dut, case)
    started = now_seconds()
    try:
        await SCENARIOS[case["kind"]](bench, case)
    except Exception as error:  # a crash is a result of its own, not a failed check
        record({"name": name, "status": "error", "reasons": [f"{type(error).__name__}: {error}"]})
        raise
    simulated = (now_seconds() - started) * 1e6
    passed = not bench.reasons
    trim_range = RANGE_NAMES.get(read(dut.trim_range), "unknown")
    record({"name": name, "status": "pass" if passed else "fail", "reasons": bench.reasons,
            "notes": bench.notes, "trim_range": trim_range, "simulated_us": round(simulated, 1),
            "wall_s": round(time.monotonic() - wall, 1)})
    verdict = "pass" if passed else "FAIL: " + "; ".join(bench.reasons)
    print(f"case {name}: {verdict} ({simulated:.0f} us simulated, {time.monotonic() - wall:.1f} s; "
          f"trim_range {trim_range}; {', '.join(bench.notes)})", flush=True)
    assert passed, "; ".join(bench.reasons)
