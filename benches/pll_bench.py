"""PLL loop bench"""
import argparse
import copy
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pll import measure, model  # noqa: E402

REFERENCE_HZ = 50e6
TARGET_N = 16
PHASE_ERROR_S = 2e-9
PHASE_STEP_S = 1e-9
SETTLE_S = 2.5e-6
FITTED_SETTLE_S = 2.5e-6
TRANSISTOR_RUN_S = 0.425e-6
FREQSTEP_RUN_S = 0.4e-6
FREQUENCY_STEP = 0.005
PROBE_S = 100e-9
LOOP_PROBE_S = 30e-9
TUNE_STEP_V = 0.04
NOMINAL_KVCO = 190e6
LAGS = np.arange(0, 10e-9, 0.05e-9)
FREE_S = 60e-9
TRANSISTORS_FREE_S = 300e-9
TRANSISTORS_SHORT_S = 200e-9
FOLLOW_VCTRL = ("xcore.xfilter.", "xcore.xmonitor.", "xcore.xvco.xtune.")
CORE_OUTPUTS = {f"clk{phase}" for phase in range(8)} | {"div_clk", "vctrl_high", "vctrl_low"}
NOT_IN_FITTED = ("xcore.xdiv.", "xcore.xvco.xring.", "xcore.xvco.xbuffer", "xcore.xvco.xdummy", "xcore.xvco.p",
                 "xcore.xvco.vpd", "xcore.clk_div")
PRESET_TRIMS = 2
PRESET_TOLERANCE = 0.0005
SEARCH_S = 25e-9
SEARCH_FROM_S = 12e-9
LOAD_FARAD = "W=6.9 L=6.9"
PUMP_BITS = 6
NOMINAL_CODE = 32
MODEL_N = range(12, 17)
OPPOSITE_N = (12, 16)
TEMPERATURE_RANGE = (-40.0, 125.0)
COUNT_ERRORS = (-2, 0, 2)
REFERENCE_FLOOR_DBC = -150.0
NOISE_BAND = np.logspace(3, 8, 51)
ACQUIRE_PHASES = (0.0, 0.25, 0.5, 0.75)

# Upper levels, lowest first, and the stand-in that replaces each block
UPPER = ["vco_ring", "vco", "divider", "pll_core"]
RING_ONLY = ("div", "pfd", "cp", "monitor")
STANDINS = {"vco": ["vco_ring", "vco"], "divider": ["divider"], "pfd": [], "charge_pump": [], "loop_filter": [],
            "bias": [], "supply_sense": [], "sense_amp": [], "vctrl_monitor": []}


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable result."""


def log(text):
    print(text, flush=True)


class Setting:
    """Where the bench runs: under signoff, or standalone from build/."""

    def __init__(self, corner, standins, out):
        self.standins = standins
        if os.environ.get("SIGNOFF_DIR"):
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
        else:
            import run_deck
            table = run_deck.corners()[corner]
            self.folder = Path(out).resolve() if out else ROOT / "build" / "runs" / f"loop-{corner}"
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(run_deck.header(table))
            self.netlist = ROOT / "build" / "leaf_cells.spice"
            if not self.netlist.exists():
                raise BenchError("build/leaf_cells.spice is missing: run make netlist first")
            self.corner = corner
            self.vdd = float(table["vdd"])
            self.temperature = float(table["temp"])
            (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        self.cpu_s = 0.0
        self.bias_nodes = None
        self.op_options = ""
        self.op_chosen = {}
        self.running_vn = {}

    def includes(self):
        """The .include lines of every deck: models, leaf cells, upper levels and stand-ins."""
        lines = [f'.include "{self.header}"']
        replaced = set(self.standins)
        if replaced:
            text = self.netlist.read_text()
            for name in replaced:
                text = re.sub(rf"(?ims)^\.subckt {name}\s.*?^\.ends\b[^\n]*\n?", "", text)
            local = self.folder / "cells_standin.spice"
            local.write_text(text)
            lines.append(f'.include "{local}"')
        else:
            lines.append(f'.include "{self.netlist}"')
        skipped = {level for name in replaced for level in STANDINS[name]}
        lines += [f'.include "{ROOT / "spice" / (level + ".spice")}"' for level in UPPER if level not in skipped]
        lines += [f'.include "{ROOT / "benches" / "standins" / (name + ".spice")}"' for name in sorted(replaced)]
        return lines

    def run_text(self, name):
        """Run the deck NAME.sp already written in the bench folder and return its output."""
        began = os.times()
        environment = os.environ.copy()
        if not os.environ.get("SIGNOFF_DIR"):
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True,
                              env=environment)
        ended = os.times()
        used = (ended.children_user - began.children_user) + (ended.children_system - began.children_system)
        self.cpu_s += used
        output = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(output)
        bad = [line for line in output.split("\n")
               if re.match(r"\s*(error|fatal)\b", line, re.I) or "timestep too small" in line.lower()
               or "simulation(s) aborted" in line.lower()]
        if done.returncode or bad:
            raise BenchError(f"ngspice failed on {name}: {(bad or [output[-400:]])[0].strip()}")
        return output, used

    def simulate(self, name, deck):
        """Run one deck in the bench folder and return its waveform file."""
        (self.folder / f"{name}.sp").write_text(deck)
        _, used = self.run_text(name)
        waves = self.folder / f"{name}.txt"
        if not waves.exists():
            raise BenchError(f"ngspice wrote no waveforms for {name}")
        return waves, used


def reference(edges, vdd, source="vref ref_source"):
    """A PWL clock with 100 ps edges rising at the given times, each high for half a reference period."""
    if len(edges) == 0:
        return f"{source} 0 0"
    points = ["0 0"]
    for edge in edges:
        fall = edge + 0.5 / REFERENCE_HZ
        points += [f"{edge:.6e} 0", f"{edge + 100e-12:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + 100e-12:.6e} 0"]
    return f"{source} 0 pwl(" + " ".join(points) + ")"


def pump_code_nets():
    """The pump's code inputs, most significant first."""
    return " ".join(f"cp{bit}" for bit in reversed(range(PUMP_BITS)))


def pump_code_sources(code, vdd=None):
    """Static levels on the pump's code inputs."""
    if not 0 <= code < 2 ** PUMP_BITS:
        raise BenchError(f"pump code {code} is outside the pump's {PUMP_BITS} bits")
    high = "{vdd}" if vdd is None else f"{vdd}"
    return [f"vc_cp{bit} cp{bit} 0 {high if (code >> bit) & 1 else 0}" for bit in range(PUMP_BITS)]


def deck(setting, title, band, vctrl, code_after, enable_at, ref_edges, stop, n=TARGET_N, saves=None,
         state=None, short_until=1e-9, end_state=None, fitted=None, without=(), presets=(), hold=None):
    """One run of the whole core: codes, presets, reference and loads.

    Without a state, the core starts from its operating point with the ring kicked and the bias preset.
    With a state (the .ic lines of a free-running core), it starts from that state, with vctrl set anew.
    sense_short is closed until short_until (never, if None). end_state names a file for the last state.
    With fitted (the parameters of the fitted oscillator and divider), the settling core stands in.
    hold names the level of the bias string that the filter's hold gate keeps vctrl at, if any.
    without names blocks of the core that an open-loop run leaves out (see core_without).
    """
    if fitted is not None:
        includes = fitted_includes(setting, fitted)
    elif without:
        includes = [*setting.includes(), f'.include "{core_without(setting, without)}"']
    else:
        includes = setting.includes()
    lines = [f"{title} at {setting.corner}", *includes, ""]

    # supply and reference through a source resistance
    lines += ["vdd vdd 0 {vdd}", reference(ref_edges, setting.vdd), "rref ref_source ref_clk 200"]

    # static controls
    selected = {None: 0b00, "middle": 0b00, "low": 0b01, "high": 0b10}[hold]
    levels = {"enable": 1, "hold": int(hold is not None), "hold_sel1": selected >> 1, "hold_sel0": selected & 1,
              "step_up": 0, "step_down": 0, "sense_hold": 0}
    levels |= {f"band{bit}": (band >> bit) & 1 for bit in range(7)}
    levels |= {f"trim{bit}": (8 >> bit) & 1 for bit in range(4)} | {"trim_range": 0}
    levels |= {f"n{bit}": (n >> bit) & 1 for bit in range(5)}
    for net, level in levels.items():
        lines.append(f"vc_{net} {net} 0 {'{vdd}' if level else '0'}")

    # sense_short closed as through reset and band search, so that C_avg holds the average of vn
    if short_until is None:
        lines.append("vc_sense_short sense_short 0 0")
    else:
        lines.append(f"vc_sense_short sense_short 0 pwl(0 {{vdd}} {short_until:.6e} {{vdd}} "
                     f"{short_until + 100e-12:.6e} 0)")

    # pump code switched on at enable_at, off before
    for bit in range(PUMP_BITS):
        if (code_after >> bit) & 1 and enable_at is not None:
            lines.append(f"vc_cp{bit} cp{bit} 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 100e-12:.6e} {{vdd}})")
        else:
            lines.append(f"vc_cp{bit} cp{bit} 0 0")

    # core with every phase buffer loaded by 100 fF
    ports = ("ref_clk enable hold hold_sel1 hold_sel0 step_up step_down sense_short sense_hold band6 band5 band4 band3 band2 band1 band0 "
             f"trim3 trim2 trim1 trim0 trim_range {pump_code_nets()} n4 n3 n2 n1 n0 "
             "clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_clk vctrl_high vctrl_low vdd 0")
    core = "pll_core_fitted" if fitted is not None else "_".join(["pll_core", *without])
    lines.append(f"xcore {ports} {core}")
    for phase in range(8):
        lines.append(f"xload{phase} clk{phase} 0 sky130_fd_pr__cap_mim_m3_1 {LOAD_FARAD} mult=1")

    # presets
    lines.append(f".ic v(xcore.vctrl)={vctrl:.4f} v(xcore.xfilter.zero)={vctrl:.4f}")
    lines += presets
    if fitted is not None:
        lines.append(f".ic v(xcore.xvco.phase)={fitted['phase']:.9f} v(xcore.xvco.tuned)={vctrl:.4f}")
    if state is None:
        lines += kicks(setting)
        lines += bias_state(setting)
        if fitted is None:
            lines.append(tune_nodeset(vctrl))
    else:
        lines += [line for line in state if not line.startswith(tuple(f".ic v(xcore.x{name}." for name in without))]

    saves = saves or ["v(ref_clk)", "v(div_clk)", "v(clk0)", "v(xcore.vctrl)", "i(vdd)"]
    # 50 steps an oscillator cycle. The fitted oscillator leaves only 50 MHz edges, so its runs take
    # steps of up to 500 ps with trtol=1: at the default trtol, 100 ps steps drifted 40 ps from 25 ps ones.
    step = 1 / (50 * 800e6) if fitted is None else 500e-12
    options = "" if fitted is None else "trtol=1"
    # A 1 GOhm shunt on every node lets the operating point of the whole core converge; without it
    # gmin stepping stops in a state with the constant-gm bias off. It leaks 1 nA from vctrl, under
    # 1 ps of static phase offset against the 20 uA pump. Device bypass stays off: with it, the band
    # bank's filtered gate, where no DC current flows, drifts by millivolts and steers the ring.
    lines += ["", f".options method=trap bypass=0 rshunt=1e9 klu {options} {setting.op_options}", f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {title}.txt {' '.join(saves)}",
              *([f"wrnodev {end_state}"] if end_state else []), ".endc", ".end", ""]
    return "\n".join(lines)


def tune_nodeset(vctrl):
    """Steer the V-to-I's source near its working level. The operating point otherwise can leave it at
    about 24 kV behind its poly resistor with the V-to-I off (tt, 125 C, band 34: 690 instead of 770 MHz)."""
    return f".nodeset v(xcore.xvco.xtune.vtoi_source)={max(vctrl - 0.6, 0.1):.3f}"


def core_state(path):
    """The .ic lines of the core's own nodes from a wrnodev file, for a restart at a new vctrl.

    The bench's sources and their nets are left out, since each deck drives them itself. So are the
    nodes that follow vctrl: the filter's, the monitor's (its sampling capacitor, held at the old
    vctrl, would pull vctrl by 20 mV in 50 ns) and the tune block's; the operating point solves them
    at the new vctrl with the rest of the core held at its running state.
    """
    if not path.exists():
        raise BenchError(f"ngspice wrote no end state {path.name}")
    found = re.findall(r"(?m)^\.ic v\(([^)]+)\) = (\S+)$", path.read_text())
    kept = [(node, float(value)) for node, value in found
            if (node.startswith("xcore.") or node in CORE_OUTPUTS)
            and node != "xcore.vctrl" and not node.startswith(FOLLOW_VCTRL)]
    if len(kept) < 200:
        raise BenchError(f"the end state {path.name} holds {len(kept)} core nodes")
    return [f".ic v({node})={value:.6g}" for node, value in kept]


def core_without(setting, without):
    """pll_core less the named blocks, for the band search.

    With the pump off and the reference held low, the divider, detector, pump and window monitor only
    load the simulator in a search run. Runs whose end state starts another run keep every block,
    because the pump's reference current comes from the same bias core as the band bank's, and a
    state made without the pump's load springs back over about 100 ns once the pump is there.
    """
    name = "_".join(["pll_core", *without])
    text = (ROOT / "spice" / "pll_core.spice").read_text()
    for block in without:
        text, count = re.subn(rf"(?m)^x{block} .*\n", "", text)
        if count != 1:
            raise BenchError(f"spice/pll_core.spice has no single x{block} line")
    text, named = re.subn(r"(?m)^(\.subckt|\.ends) pll_core\b", rf"\1 {name}", text)
    if named != 2:
        raise BenchError("spice/pll_core.spice has no .subckt pll_core")
    path = setting.folder / f"{name}.spice"
    path.write_text(text)
    return path


def fitted_includes(setting, fitted):
    """Includes of the settling core: pll_core with the fitted oscillator and divider in place of the
    ring, its buffers and the transistor divider."""
    text = (ROOT / "spice" / "pll_core.spice").read_text()
    parameters = " ".join(f"{name}={fitted[name]:.9g}" for name in ("f_preset", "v_preset", "kvco",
                                                                      "lag", "n_divide"))
    changed, count = re.subn(r"(?m)^(xvco .*\n\+ .*) clk_div vddr vdd vss vco$",
                             rf"\1 div_clk vddr vdd vss vco_fitted {parameters}", text)
    changed, dropped = re.subn(r"(?m)^xdiv clk_div .* divider\n", "", changed)
    changed, named = re.subn(r"(?m)^(\.subckt|\.ends) pll_core\b", r"\1 pll_core_fitted", changed)
    if (count, dropped, named) != (1, 1, 2):
        raise BenchError("spice/pll_core.spice no longer has the xvco and xdiv lines that the settling core replaces")
    core = setting.folder / "pll_core_fitted.spice"
    core.write_text(changed)
    return [f'.include "{setting.header}"', f'.include "{setting.netlist}"',
            f'.include "{ROOT / "benches" / "standins" / "vco_fitted.spice"}"', f'.include "{core}"']


def fitted_state(state):
    """The free-running state without the ring, buffers and divider, which the settling core lacks."""
    kept = []
    for line in state:
        node = re.match(r"\.ic v\(([^)]+)\)", line)[1]
        if node.startswith(NOT_IN_FITTED) or node in CORE_OUTPUTS:
            continue
        kept.append(line)
    return kept


def bias_state(setting):
    """Inner node voltages of the bias cell and the band reference alone, to preset the core's operating point.

    In the whole core, gmin stepping can stop in a state where the constant-gm core runs at a few
    percent of its current while its start-up reads it as running, or where the band bank's unit
    mirror is off. The bias cell with the band bank alone converges to the working state, whose
    inner nodes then guide the operating point of each core deck. They are node sets, not initial
    conditions: held by .ic, the bias core's slow nodes sprang back after time zero and moved the
    ring by 1 % over 200 ns at ff.
    """
    if "bias" in setting.standins:
        return []
    if setting.bias_nodes is None:
        lines = [f"bias operating point at {setting.corner}", *setting.includes(), "",
                 "vdd vdd 0 {vdd}", "venable enable 0 {vdd}",
                 "xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias",
                 *[f"xload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"
                   for net in ("icp", "isense", "iamp_d", "iamp_f")],
                 "xbank 0 0 0 0 0 0 0 ivr_band igm_band enable 0 vpd vdd 0 band_bank",
                 "vpd vpd 0 0.6",
                 ".op", ".control", "run", "print all", ".endc", ".end", ""]
        (setting.folder / "bias_op.sp").write_text("\n".join(lines))
        output, _ = setting.run_text("bias_op")
        nodes = [(f"xbias.{name}", value) for name, value in re.findall(r"(?m)^xbias\.(\w+)\s*=\s*(\S+)", output)]
        nodes += [(f"xvco.xbank.{name}", value) for name, value
                  in re.findall(r"(?m)^xbank\.(unit_gate|subtract_gate)\s*=\s*(\S+)", output)]
        if len(nodes) < 7:
            raise BenchError("the bias operating point printed too few inner nodes")
        setting.bias_nodes = [(name, float(value)) for name, value in nodes]
        log(f"bias preset from its own operating point: {len(nodes)} inner nodes")
    return [".nodeset " + " ".join(f"v(xcore.{name})={value:.5f}" for name, value in setting.bias_nodes)]


def kicks(setting):
    """Initial conditions that start the ring away from its balanced point.

    Left alone, the operating point puts every ring inverter at mid-rail, whose crowbar current pulls
    vddr to about 0.1 V, and the band bank's filtered current then takes hundreds of ns to recover.
    The ring nodes are set to one instant of a running ring, and vddr to just under vdd.
    """
    if "vco" in setting.standins:
        return [".ic v(xcore.xvco.phase)=0"]
    high = setting.vdd - 0.03
    levels = [high, 0, 0, 0, 0, high, high, high]
    nodes = " ".join(f"v(xcore.xvco.p{phase})={level:.3f}" for phase, level in enumerate(levels))
    return [f".ic v(xcore.vddr)={high:.3f} {nodes}"]


OP_PROBES = ["v(xcore.vcm)", "v(xcore.vn)", "v(xcore.vn_avg)", "v(xcore.xvco.xbank.bank_sum)",
             "v(xcore.xbias.gm_source)", "v(xcore.xvco.xtune.vtoi_source)"]


def working_state(values, vdd, sensing=True):
    """True when an operating point is the working state of the core: vcm at vdd/2, vn_avg on vn (unless
    vn_avg is preset), the band bank conducting, the constant-gm core running and the V-to-I's source inside
    the rails. The bank's degenerated
    LVT diode sits near 0.37 V at band 2 at ff and 125 C, and near 0 V when the bank does not conduct."""
    return (abs(values["v(xcore.vcm)"] - vdd / 2) < 0.02
            and (not sensing or abs(values["v(xcore.vn)"] - values["v(xcore.vn_avg)"]) < 0.005)
            and values["v(xcore.xvco.xbank.bank_sum)"] > 0.2
            and values["v(xcore.xbias.gm_source)"] > 0.03
            and 0 < values["v(xcore.xvco.xtune.vtoi_source)"] < vdd)


def checked_run(setting, name, band, saves, build, sensing=True):
    """Run build(method)'s deck, whose own first sample is its operating point. Where that is not the
    working state of the core, the run is repeated with the other operating-point method, and the
    method that worked is kept for the band."""
    methods = ["", "gminsteps=0 srcsteps=20"]
    if band in setting.op_chosen:
        methods.sort(key=lambda method: method != setting.op_chosen[band])
    elif setting.op_chosen:
        last = list(setting.op_chosen.values())[-1]
        methods.sort(key=lambda method: method != last)
    saves = [*saves, *[probe for probe in OP_PROBES if probe not in saves]]
    for method in methods:
        setting.op_options = method
        try:
            waves, used = setting.simulate(name, build(saves))
        except BenchError as error:
            log(f"  {name}: operating point with '{method or 'defaults'}' failed: {error}")
            continue
        data = measure.read_wrdata(waves, ["time", *saves])
        if working_state({probe: data[probe][0] for probe in OP_PROBES}, setting.vdd, sensing):
            setting.op_chosen[band] = method
            return data, used
        log(f"  {name}: operating point with '{method or 'defaults'}' is not the working state")
    raise BenchError(f"no operating-point method reached the working state of the core in {name}")


def frequency(setting, name, band, vctrl, without=(), hold=None):
    """Oscillator frequency at one band and a held control voltage: preset, or held by the filter's gate
    at a level of the bias string."""
    data, used = checked_run(setting, name, band, ["v(clk0)"],
                             lambda saves: deck(setting, name, band, vctrl, 0, None, [], SEARCH_S, saves=saves,
                                                without=without, hold=hold))
    edges = measure.edge_times(data["time"], data["v(clk0)"], setting.vdd / 2)
    edges = edges[edges > SEARCH_FROM_S]
    if len(edges) < 4:
        raise BenchError(f"the ring gave {len(edges)} edges in {name}")
    setting.running_vn[band] = float(np.mean(data["v(xcore.vn)"][data["time"] > SEARCH_FROM_S]))
    hertz = (len(edges) - 1) / (edges[-1] - edges[0])
    log(f"  band {band:3d} vctrl {vctrl:.3f} V: {hertz / 1e6:.1f} MHz ({used:.0f} s)")
    return hertz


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


def search_band(setting):
    """Binary search of band[6:2] at vcm. Returns the band and its frequency at vcm."""
    target = TARGET_N * REFERENCE_HZ
    middle = setting.vdd / 2
    band, found = 0b10, None
    log(f"searching band for {target / 1e6:.0f} MHz at vctrl {middle:.3f} V")
    for bit in range(6, 1, -1):
        trial = band | (1 << bit)
        hertz = frequency(setting, f"search_b{bit}", trial, middle, RING_ONLY, "middle")
        if hertz <= target:
            band, found = trial, hertz
    if found is None:
        found = frequency(setting, "search_floor", band, middle, RING_ONLY, "middle")
    return band, found


def settle(setting, band, vctrl, length=FREE_S, short_until=FREE_S, without=()):
    """Free-running core from its operating point, with sense_short closed as in band search.

    Started from the operating point, the band bank's filtered gate and the sensing block take a few
    hundred ns to reach their running values, so the probes and the loop start from the state at the
    end of this run. Returns that state, the oscillator frequency over its second half and the last
    divider edge.
    """
    # Start C_avg at the running vn of the band's search run, since it charges over tens of us.
    presets = [f".ic v(xcore.vn_avg)={setting.running_vn[band]:.5f}"] if band in setting.running_vn else []
    saves = ["v(clk0)", "v(div_clk)", "v(xcore.vn)", "v(xcore.vn_avg)"]
    data, used = checked_run(setting, "free", band, saves,
                             lambda saves: deck(setting, "free", band, vctrl, 0, None, [], length, saves=saves,
                                                short_until=short_until, end_state="free.ic", without=without,
                                                presets=presets), sensing=not presets)
    edges = measure.edge_times(data["time"], data["v(clk0)"], setting.vdd / 2)
    divided = measure.edge_times(data["time"], data["v(div_clk)"], setting.vdd / 2)
    late = edges[edges > length / 2]
    early = edges[(edges > 5e-9) & (edges < length / 2)]
    if len(late) < 4 or len(early) < 4 or len(divided) < 2:
        raise BenchError(f"the ring gave {len(late)} edges in the second half of the free run, the divider "
                         f"{len(divided)} in all")
    hertz = (len(late) - 1) / (late[-1] - late[0])
    before = (len(early) - 1) / (early[-1] - early[0])
    tail = data["time"] > length / 2
    offset = data["v(xcore.vn_avg)"][-1] - np.mean(data["v(xcore.vn)"][tail])
    log(f"free run: {hertz / 1e6:.3f} MHz over its second half, {before / 1e6:.3f} MHz over its first; "
        f"vn_avg - vn {offset * 1e3:.2f} mV ({used:.0f} s)")
    return core_state(setting.folder / "free.ic"), hertz, float(divided[-1]), used


def probe(setting, band, vctrl, state, name="probe", length=PROBE_S, without=()):
    """Divider edges and oscillator frequency with the pump off, from the free-running state."""
    saves = ["v(div_clk)", "v(clk0)"]
    waves, used = setting.simulate(name, deck(setting, name, band, vctrl, 0, None, [], length, saves=saves,
                                              state=state, short_until=None, without=without))
    data = measure.read_wrdata(waves, ["time", *saves])
    edges = measure.edge_times(data["time"], data["v(div_clk)"], setting.vdd / 2)
    ring = measure.edge_times(data["time"], data["v(clk0)"], setting.vdd / 2)
    ring = ring[ring > 5e-9]
    if len(ring) < 4:
        raise BenchError(f"the ring gave {len(ring)} edges in {length * 1e9:.0f} ns")
    hertz = (len(ring) - 1) / (ring[-1] - ring[0])
    log(f"probe at vctrl {vctrl:.4f} V: {hertz / 1e6:.3f} MHz; divider edges at "
        f"{', '.join(f'{edge * 1e9:.2f}' for edge in edges)} ns ({used:.0f} s)")
    return edges, hertz, used


def pump_currents(setting, vctrl, code=NOMINAL_CODE):
    """Up and down pump currents at a code and control voltage, with the bias block feeding the pump."""
    lines = [f"pump currents at {setting.corner}", *setting.includes(), "",
             "vdd vdd 0 {vdd}", "vc_enable enable 0 {vdd}",
             "xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias",
             "rivr ivr_band 0 20k", "rigm igm_band 0 20k", "risense isense 0 20k",
             "riampd iamp_d 0 20k", "riampf iamp_f 0 20k",
             "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             *pump_code_sources(code, setting.vdd),
             f"xcp up upb dn dnb {pump_code_nets()} enable icp out vdd 0 charge_pump",
             f"vout out 0 {vctrl:.4f}", "",
             ".control", "op", "let up_a = i(vout)", "print up_a",
             "alter vup 0", f"alter vupb {setting.vdd}",
             f"alter vdn {setting.vdd}", "alter vdnb 0", "op", "let down_a = -i(vout)", "print down_a",
             ".endc", ".end", ""]
    name = f"pump_c{code}"
    (setting.folder / f"{name}.sp").write_text("\n".join(lines))
    output, _ = setting.run_text(name)
    up = re.search(r"(?m)^up_a\s*=\s*(\S+)", output)
    down = re.search(r"(?m)^down_a\s*=\s*(\S+)", output)
    if not (up and down):
        raise BenchError("the pump run printed no currents")
    up, down = float(up[1]), float(down[1])
    if not (up > 0 and down > 0):
        raise BenchError(f"the pump currents have the wrong sign: up {up:.3e} A, down {down:.3e} A")
    log(f"pump code {code} at {vctrl:.3f} V: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA")
    return up, down


def filter_values(setting):
    """R, C1 and C2 of the loop filter, fitted to its impedance from an .ac run at the corner."""
    from scipy import optimize

    lines = [f"filter impedance at {setting.corner}", *setting.includes(), "",
             "vdd vdd 0 {vdd}", "vhold hold 0 0", "vvcm vcm 0 {vdd/2}",
             "xfilter hold 0 0 vcm vcm vcm vctrl vdd 0 loop_filter",
             "iprobe 0 vctrl dc 0 ac 1", "",
             ".ac dec 20 1k 1g",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
             "wrdata filter.txt zr zi", ".endc", ".end", ""]
    (setting.folder / "filter.sp").write_text("\n".join(lines))
    setting.run_text("filter")
    path = setting.folder / "filter.txt"
    if path.read_text().split()[:3] != ["frequency", "zr", "zi"]:
        raise BenchError(f"{path} does not hold frequency, zr and zi")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 100 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds {table.shape[0]} usable rows")
    omega = 2 * np.pi * table[:, 0]
    measured = table[:, 1] + 1j * table[:, 2]

    def impedance(values):
        r, c1, c2 = np.exp(values)
        s = 1j * omega
        return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))

    def residual(values):
        ratio = impedance(values) / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    fit = optimize.least_squares(residual, np.log([40e3, 30e-12, 1.5e-12]))
    worst = np.max(np.abs(residual(fit.x)))
    r, c1, c2 = np.exp(fit.x)
    if worst > 0.05:
        raise BenchError(f"the filter does not fit R + C1 || C2 (worst residual {worst:.3f})")
    log(f"filter: R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    return r, c1, c2


def transistors(args):
    """The whole loop on transistors from the presets, settled over 2.5 us."""
    setting = Setting(args.corner, args.standin, args.out)
    log(f"loop bench at {setting.corner}, stand-ins: {', '.join(setting.standins) or 'none'}")
    began = time.time()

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
    loop_model = model.Loop(kvco_hz_per_v=kvco, icp_up_a=up, icp_down_a=down, r_ohm=r, c1_f=c1, c2_f=c2,
                            n=TARGET_N, f_ref_hz=REFERENCE_HZ, reset_s=reset)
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
    log(f"bench_cpu_s = {setting.cpu_s:.1f}")
    log(f"bench_wall_s = {time.time() - began:.1f}")
    if args.plot:
        plot_lock(data, after, offsets, predicted, Path(args.plot), setting)


def preset(setting, band, f_vcm):
    """Free run, then a probe at a second control voltage from the free-running state.

    The free run holds sense_short closed, as band search does, so that C_avg starts each later run
    at the average of vn. Its last divider edge and frequency place the first divider edge of a
    restart from its state. Returns the state, the tuning line through the two points and the preset.
    """
    target = TARGET_N * REFERENCE_HZ
    start = setting.vdd / 2 + (target - f_vcm) / NOMINAL_KVCO
    start = min(max(start, 0.5), setting.vdd - 0.5)
    state, free_hz, last_divided, cpu = settle(setting, band, start)

    # Step vctrl toward the target for the slope
    step = TUNE_STEP_V if free_hz < target else -TUNE_STEP_V
    _, hertz, used = probe(setting, band, start + step, state, "probe_slope", LOOP_PROBE_S)
    cpu += used
    kvco = (hertz - free_hz) / step
    if not kvco > 0:
        raise BenchError(f"the oscillator does not tune: {kvco / 1e6:.1f} MHz/V")
    vctrl = start + (target - free_hz) / kvco
    if not 0.5 <= vctrl <= setting.vdd - 0.5:
        raise BenchError(f"band {band} needs vctrl {vctrl:.3f} V for {target / 1e6:.0f} MHz, outside the window")

    # Place the restart's divider edges from the free run's last one
    period = TARGET_N / free_hz
    first = last_divided - FREE_S
    while first < 5e-9:
        first += period
    return state, vctrl, kvco, first, cpu


def run_loop(setting, name, text, saves, enable_at):
    """Run a closed-loop deck and pair each reference edge after the pump starts with its nearest
    feedback edge."""
    waves, used = setting.simulate(name, text)
    data = measure.read_wrdata(waves, ["time", *saves])
    level = setting.vdd / 2
    ref = measure.edge_times(data["time"], data["v(ref_clk)"], level)
    feedback = measure.edge_times(data["time"], data["v(div_clk)"], level)
    after = ref[(ref > enable_at + 0.1e-9) & (ref < feedback[-1])]
    if len(after) < 2:
        raise BenchError(f"the {name} run has {len(after)} reference edges after the pump starts")
    offsets = np.array([feedback[np.argmin(np.abs(feedback - edge))] - edge for edge in after])
    log(f"{name} run: {len(after)} reference cycles, phase error {offsets[0] * 1e12:.0f} ps at the first "
        f"and {offsets[-1] * 1e12:.1f} ps at the last ({used:.0f} s)")
    return data, ref, feedback, after, offsets, used


def settling_run(setting, band, vctrl, code, preset_hz, kvco, lag, state):
    """The settling run: transistor bias, detector, pump, filter and monitor around the fitted oscillator
    and divider, from the presets with a 2 ns phase error."""
    first_feedback = 10e-9
    divided_hz = preset_hz / TARGET_N
    fitted = {"f_preset": preset_hz, "v_preset": vctrl, "kvco": kvco, "lag": max(lag, 1e-12),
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


def transistor_run(setting, band, vctrl, code, first, state, references, name="transistor"):
    """The transistor run: every block on transistors, started in lock from the free-running state, with
    the given reference edges after the expected first divider edge, first, and to the last of them."""
    clear_at = first + 0.5e-9
    enable_at = first + 1e-9
    stop = references[-1] + 0.5 / REFERENCE_HZ
    regular = references
    saves = ["v(ref_clk)", "v(div_clk)", "v(clk0)", "v(xcore.vctrl)", "v(xcore.up)", "v(xcore.xvco.vpd)", "i(vdd)"]
    text = deck(setting, name, band, vctrl, code, enable_at, [clear_at, *regular], stop, saves=saves,
                state=state, short_until=None)
    data, ref, feedback, after, offsets, used = run_loop(setting, name, text, saves, enable_at)
    oscillator = measure.edge_times(data["time"], data["v(clk0)"], setting.vdd / 2)
    return data, ref, feedback, oscillator, after, offsets, enable_at, used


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


def starting_frequency(oscillator, enable_at, first_reference):
    """The oscillator's frequency in the transistor run before the first reference edge acts."""
    edges = oscillator[(oscillator > enable_at) & (oscillator < first_reference)]
    if len(edges) < 8:
        raise BenchError(f"only {len(edges)} oscillator edges before the first reference edge")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def log_presets(band, code, vctrl, kvco, up, down, reset):
    """The presets and block figures that a transistor run starts from."""
    log(f"preset_band = {band}")
    log(f"cp_code = {code}")
    log(f"preset_vctrl = {vctrl:.4f}")
    log(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    log(f"icp_up_ua = {up * 1e6:.3f}")
    log(f"icp_down_ua = {down * 1e6:.3f}")
    log(f"reset_ps = {reset * 1e12:.1f}")


def loop_presets(setting):
    """Band search, Kvco count and presets on transistors, and the pump and filter figures at the preset."""
    band, f_vcm = search_band(setting)
    code = counted_code(setting, band, TARGET_N)[0]
    state, vctrl, kvco, first, probe_cpu = preset(setting, band, f_vcm)
    log(f"preset band {band}, cp_code {code}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V; first divider "
        f"edge of a restart expected at {first * 1e9:.2f} ns")
    up, down = pump_currents(setting, vctrl, code)
    r, c1, c2 = filter_values(setting)
    return band, code, state, vctrl, kvco, first, probe_cpu, up, down, r, c1, c2


def freqstep(args):
    """The transistor run started in lock, with the reference 0.5 % faster from its third edge, against
    the model."""
    setting = Setting(args.corner, [], args.out)
    log(f"frequency step bench at {setting.corner}")
    began = time.time()
    target = TARGET_N * REFERENCE_HZ
    band, code, state, vctrl, kvco, first, probe_cpu, up, down, r, c1, c2 = loop_presets(setting)
    reset = detector_reset(setting, vctrl, code)

    # reference in step with the expected feedback edges for two cycles, then 0.5 % faster
    period = 1 / REFERENCE_HZ
    before = first + period * np.arange(1, 3)
    after_step = before[-1] + np.arange(1, int(FREQSTEP_RUN_S / period) + 1) * period / (1 + FREQUENCY_STEP)
    references = np.concatenate([before, after_step])
    data, ref, feedback, oscillator, after, offsets, enable_at, transistor_cpu = \
        transistor_run(setting, band, vctrl, code, first, state, references, "freqstep")
    start_hz = starting_frequency(oscillator, enable_at, after[0])

    # model from the same first edge and starting frequency, with the same reference edges
    loop_model = model.Loop(kvco_hz_per_v=kvco, icp_up_a=up, icp_down_a=down, r_ohm=r, c1_f=c1, c2_f=c2,
                            n=TARGET_N, f_ref_hz=REFERENCE_HZ, reset_s=reset)
    model_references, model_feedbacks = model.edges(loop_model, offsets[0], start_hz - target,
                                                    after[-1] - after[0] + period / 2, after - after[0])
    predicted = model.nearest_offsets(model_references, model_feedbacks)
    agreement = model.agreement_pct(predicted, offsets)

    log("presets (transistor search and probes)")
    log_presets(band, code, vctrl, kvco, up, down, reset)
    log("frequency step run (every block on transistors, started in lock, reference 0.5 % faster)")
    log(f"start_mhz = {start_hz / 1e6:.3f}")
    log(f"peak_error_ps = {np.max(np.abs(offsets)) * 1e12:.1f}")
    log(f"final_error_ps = {offsets[-1] * 1e12:.1f}")
    log(f"frequency_step_error_pct = {agreement:.2f}")
    log(f"freqstep_cpu_s = {transistor_cpu:.1f}")
    log(f"probe_cpu_s = {probe_cpu:.1f}")
    log(f"bench_cpu_s = {setting.cpu_s:.1f}")
    log(f"bench_wall_s = {time.time() - began:.1f}")
    if args.plot:
        plot_step(after, offsets, predicted, Path(args.plot), setting)


def plot_step(after, offsets, predicted, path, setting):
    """Phase error of the frequency step run against the model."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot((after - after[0]) * 1e9, offsets * 1e12, ".-", markersize=3, linewidth=0.8, label="ngspice")
    axis.plot((after - after[0]) * 1e9, predicted * 1e12, "--", linewidth=0.8, label="model")
    axis.set_title(f"Reference 0.5 % faster, N = {TARGET_N}, {setting.corner}, every block on transistors",
                   fontsize=9)
    axis.set_xlabel("time from the first reference edge (ns)")
    axis.set_ylabel("feedback - reference (ps)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    log(f"plot written to {path}")


def loop(args):
    """Band search and presets on transistors, the settling run with the fitted oscillator, then the
    transistor run started in lock, each compared with the model."""
    setting = Setting(args.corner, [], args.out)
    log(f"loop bench at {setting.corner}")
    began = time.time()
    target = TARGET_N * REFERENCE_HZ

    band, code, state, vctrl, kvco, first, probe_cpu, up, down, r, c1, c2 = loop_presets(setting)
    preset_hz = target

    # transistor run, started in lock with a 1 ns step
    references = np.arange(first + 1 / REFERENCE_HZ - PHASE_STEP_S, first + 1e-9 + TRANSISTOR_RUN_S,
                           1 / REFERENCE_HZ)
    data, ref, feedback, oscillator, after, offsets, enable_at, transistor_cpu = \
        transistor_run(setting, band, vctrl, code, first, state, references)
    count_error = measure.count_error(oscillator, ref, feedback, TARGET_N)
    window_end = ref[-1]
    window_start = window_end - 20 / REFERENCE_HZ
    level = setting.vdd / 2
    power = measure.power_mw(data["time"], data["i(vdd)"], setting.vdd, window_start, window_end)
    sign = correction_sign(data, after, offsets, kvco)
    start_hz = starting_frequency(oscillator, enable_at, after[0])

    # tune path lag, vctrl to the starving line, from the transistor run
    lag, vpd_gain = measure.follower_lag(data["time"], data["v(xcore.vctrl)"], data["v(xcore.xvco.vpd)"], LAGS,
                                         start=enable_at)
    log(f"tune path: vpd follows vctrl with a lag of {lag * 1e9:.2f} ns and a gain of {vpd_gain:.3f}")

    # settling run, fitted oscillator and divider
    settling_data, settling_ref, settling_fb, settling_after, settling_offsets, _, settling_cpu = \
        settling_run(setting, band, vctrl, code, preset_hz, kvco, lag, state)
    lock_error = measure.lock_error_ps(settling_ref, settling_fb)
    settling_reset = reset_width(settling_data, level, settling_ref[-1] - 20 / REFERENCE_HZ)

    # model against both runs, with the detector's reset measured in lock in the settling run
    def response(first, error_hz, cycles):
        loop_model = model.Loop(kvco_hz_per_v=kvco, icp_up_a=up, icp_down_a=down, r_ohm=r, c1_f=c1, c2_f=c2,
                                n=TARGET_N, f_ref_hz=REFERENCE_HZ, reset_s=settling_reset)
        return loop_model, model.phase_step(loop_model, first, error_hz, cycles)

    loop_model, predicted = response(offsets[0], start_hz - target, len(offsets))
    agreement = model.agreement_pct(predicted, offsets)
    _, settling_predicted = response(settling_offsets[0], preset_hz - target, len(settling_offsets))
    settling_agreement = model.agreement_pct(settling_predicted, settling_offsets)
    bandwidth, peaking = model.bandwidth_and_peaking(loop_model)

    # figures, each with its run
    log("presets (transistor search and probes)")
    log(f"preset_band = {band}")
    log(f"cp_code = {code}")
    log(f"preset_vctrl = {vctrl:.4f}")
    log(f"preset_mhz = {preset_hz / 1e6:.3f}")
    log(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    log(f"icp_up_ua = {up * 1e6:.3f}")
    log(f"icp_down_ua = {down * 1e6:.3f}")
    log(f"loop_bandwidth_mhz = {bandwidth / 1e6:.3f}")
    log(f"loop_peaking_db = {peaking:.3f}")
    log("settling run (fitted oscillator and divider, transistor bias, detector, pump, filter and monitor)")
    log(f"lock_error_ps = {lock_error:.2f}")
    log(f"reset_ps = {settling_reset * 1e12:.1f}")
    log(f"settling_model_error_pct = {settling_agreement:.2f}")
    log(f"tune_lag_ns = {lag * 1e9:.2f}")
    log(f"settling_cpu_s = {settling_cpu:.1f}")
    log("transistor run (every block on transistors, started in lock, 1 ns phase step)")
    log(f"count_error = {count_error:d}")
    log(f"correction_sign = {sign:d}")
    log(f"power_mw = {power:.3f}")
    log(f"start_mhz = {start_hz / 1e6:.3f}")
    log(f"phase_step_error_pct = {agreement:.2f}")
    log(f"transistor_cpu_s = {transistor_cpu:.1f}")
    log(f"cpu_s_per_us = {transistor_cpu / (TRANSISTOR_RUN_S * 1e6 + enable_at * 1e6):.1f}")
    log(f"probe_cpu_s = {probe_cpu:.1f}")
    log(f"bench_cpu_s = {setting.cpu_s:.1f}")
    log(f"bench_wall_s = {time.time() - began:.1f}")
    if args.plot:
        plot_runs(settling_data, settling_after, settling_offsets, settling_predicted, after, offsets, predicted,
                  Path(args.plot), setting)


def held_levels(setting):
    """vcm and the two levels that the filter's hold gate takes for the Kvco count, from the bias string."""
    middle = setting.vdd / 2
    return middle - setting.vdd / 6, middle, middle + setting.vdd / 6


def counted_code(setting, band, n):
    """The pump code that the logic's Kvco count gives at a band, from the oscillator with vctrl held low
    and high."""
    held = held_levels(setting)
    low = frequency(setting, f"held_low_n{n}", band, held[0], RING_ONLY, "low")
    high = frequency(setting, f"held_high_n{n}", band, held[2], RING_ONLY, "high")
    counts = model.kvco_counts(low, high, n)
    code, failed = model.pump_code(*counts)
    log(f"Kvco count at band {band}: {counts[0]} and {counts[1]} divided cycles, cp_code {code}"
        f"{', which sets cal_fail' if failed else ''}")
    return code, failed, low, high, counts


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
    (other.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    other.temperature = temperature
    other.cpu_s = 0.0
    other.bias_nodes = None
    other.op_options = ""
    other.op_chosen = {}
    other.running_vn = {}
    return other


def opposite_codes(setting):
    """cp_code counted after band search at the other end of the temperature range, for the lowest and
    highest N."""
    other = at_opposite_temperature(setting)
    middle = held_levels(other)[1]
    at_vcm = {}

    def oscillator_at_vcm(band):
        if band not in at_vcm:
            at_vcm[band] = frequency(other, f"vcm_b{band}", band, middle, RING_ONLY, "middle")
        return at_vcm[band]

    codes = {}
    for n in OPPOSITE_N:
        log(f"N = {n}: band search and Kvco count at {other.temperature:g} C")
        band, _ = model.band_search(oscillator_at_vcm, n * REFERENCE_HZ)
        code, failed, _, _, _ = counted_code(other, band, n)
        codes[n] = (code, failed)
    setting.cpu_s += other.cpu_s
    return other.temperature, codes


def lock_point(held, frequencies, target):
    """Control voltage for the target on the parabola through the held points, and the slope there."""
    curve = np.polyfit(held, frequencies, 2)
    roots = np.roots(np.polysub(curve, [0, 0, target]))
    real = [root.real for root in roots if abs(root.imag) < 1e-9 and held[0] - 0.3 <= root.real <= held[-1] + 0.3]
    if not real:
        raise BenchError(f"no control voltage near the held range reaches {target / 1e6:.0f} MHz")
    vctrl = min(real, key=lambda root: abs(root - held[1]))
    return float(vctrl), float(np.polyval(np.polyder(curve), vctrl))


def detector_reset(setting, vctrl, code):
    """Width of the detector's up pulses with coincident reference and feedback edges, loaded by the pump."""
    period = 1 / REFERENCE_HZ
    edges = np.arange(5e-9, 200e-9, period)
    lines = [f"detector reset at {setting.corner}", *setting.includes(), "",
             "vdd vdd 0 {vdd}", "vc_enable enable 0 {vdd}", "vc_hold hold 0 0", "vc_vcm vcm 0 {vdd/2}",
             "xbias enable vcm_bias vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias",
             "rivr ivr_band 0 20k", "rigm igm_band 0 20k", "risense isense 0 20k",
             "riampd iamp_d 0 20k", "riampf iamp_f 0 20k",
             reference(edges, setting.vdd), reference(edges, setting.vdd, "vfb fb_source"),
             "rref ref_source ref 300", "rfb fb_source fb 300",
             "xpfd ref fb up upb dn dnb vdd 0 pfd",
             *pump_code_sources(code),
             f"xcp up upb dn dnb {pump_code_nets()} enable icp vctrl vdd 0 charge_pump",
             "xfilter hold 0 0 vcm vcm vcm vctrl vdd 0 loop_filter",
             f".ic v(vctrl)={vctrl:.4f} v(xfilter.zero)={vctrl:.4f} v(xpfd.state_up)=0 v(xpfd.state_dn)=0",
             ".options method=trap bypass=0", ".tran 5p 200n 0 20p",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata reset.txt v(up) v(dn)", ".endc", ".end", ""]
    waves, _ = setting.simulate("reset", "\n".join(lines))
    data = measure.read_wrdata(waves, ["time", "v(up)", "v(dn)"])
    width = reset_width({"time": data["time"], "v(xcore.up)": data["v(up)"]}, setting.vdd / 2, 60e-9)
    log(f"detector reset {width * 1e12:.1f} ps with coincident edges")
    return width


def model_bench(args):
    """Every block measured at the corner, then the model: bandwidth and peaking over every N with the
    pump code that the Kvco count gives, random jitter from the measured noise, and lock time."""
    setting = Setting(args.corner, [], args.out)
    log(f"model bench at {setting.corner}")
    began = time.time()
    held = held_levels(setting)
    at_vcm = {}

    def oscillator_at_vcm(band):
        if band not in at_vcm:
            at_vcm[band] = frequency(setting, f"vcm_b{band}", band, held[1], RING_ONLY, "middle")
        return at_vcm[band]

    # filter and detector
    r, c1, c2 = filter_values(setting)

    # band search, Kvco count and pump code at every N
    points = {}
    for n in MODEL_N:
        target = n * REFERENCE_HZ
        log(f"N = {n}: band search for {target / 1e6:.0f} MHz")
        band, trials = model.band_search(oscillator_at_vcm, target)
        middle = oscillator_at_vcm(band)
        code, failed, low, high, counts = counted_code(setting, band, n)
        vctrl, kvco = lock_point(held, [low, middle, high], target)
        up, down = pump_currents(setting, vctrl, code)
        points[n] = dict(band=band, trials=[hertz for _, hertz in trials], middle=middle, counts=counts, code=code,
                         failed=failed, vctrl=vctrl, kvco=kvco, up=up, down=down)
        log(f"N = {n}: band {band}, {middle / 1e6:.1f} MHz at vcm, counts {counts[0]} and {counts[1]}, "
            f"cp_code {code}{' (cal_fail)' if failed else ''}, lock at {vctrl:.3f} V with Kvco {kvco / 1e6:.1f} MHz/V")
    reset = detector_reset(setting, points[TARGET_N]["vctrl"], points[TARGET_N]["code"])
    opposite, opposite_codes_by_n = opposite_codes(setting)

    # bandwidth and peaking, with the count off by two either way and with the code counted at the
    # other end of the temperature range
    loops, bandwidths, peakings = {}, [], []
    for n, point in points.items():
        cases = [(f"count error {error:+d}", model.pump_code(point["counts"][0], point["counts"][1] + error)[0])
                 for error in COUNT_ERRORS]
        if n in opposite_codes_by_n:
            cases.append((f"code counted at {opposite:g} C", opposite_codes_by_n[n][0]))
        for case, code in cases:
            up, down = (point["up"], point["down"]) if code == point["code"] else \
                pump_currents(setting, point["vctrl"], code)
            loop_model = model.Loop(kvco_hz_per_v=point["kvco"], icp_up_a=up, icp_down_a=down, r_ohm=r,
                                    c1_f=c1, c2_f=c2, n=n,
                                    f_ref_hz=REFERENCE_HZ, reset_s=reset)
            bandwidth, peaking = model.bandwidth_and_peaking(loop_model)
            bandwidths.append(bandwidth)
            peakings.append(peaking)
            if case == "count error +0":
                loops[n] = loop_model
                point.update(bandwidth=bandwidth, peaking=peaking)
            log(f"N = {n}, {case}: cp_code {code}, bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.2f} dB")

    # lock time from reset, over every N and a few phases at the loop's closing
    for n, point in points.items():
        times = [model.lock_time_s(loops[n], point["trials"], point["middle"], share / REFERENCE_HZ)
                 for share in ACQUIRE_PHASES]
        point["lock_time"] = max(times)

    # noise at N = 16, from the free-running state at the lock point
    point = points[TARGET_N]
    state, free_hz, _, _ = settle(setting, point["band"], point["vctrl"])
    import noise
    measured, noise_figures = noise.measure(setting, point["band"], point["vctrl"], state, free_hz, point["code"])
    sources = []
    for item in measured:
        source = model.Source(item["name"], item["kind"], item["frequency_hz"], item["psd"])
        if item["name"] == "pump":
            source = model.gated(source, reset * REFERENCE_HZ)
        sources.append(source)
    loop16 = loops[TARGET_N]
    sources.append(model.resistor_source(loop16, setting.temperature, NOISE_BAND))
    sources.append(model.reference_source(REFERENCE_FLOOR_DBC, NOISE_BAND))
    jitter, shares = model.jitter_rms_s(loop16, sources)

    # figures, each with its source
    log("blocks (schematic, this corner)")
    log(f"filter_r_kohm = {r / 1e3:.3f}")
    log(f"filter_c1_pf = {c1 * 1e12:.3f}")
    log(f"filter_c2_pf = {c2 * 1e12:.4f}")
    log(f"reset_ps = {reset * 1e12:.1f}")
    for n, point in points.items():
        log(f"band_n{n} = {point['band']}")
        log(f"cp_code_n{n} = {point['code']}")
        log(f"kvco_n{n}_mhz_per_v = {point['kvco'] / 1e6:.2f}")
        log(f"icp_n{n}_ua = {(point['up'] + point['down']) / 2 * 1e6:.3f}")
    for name, value in noise_figures.items():
        log(f"noise_{name} = {value:.6g}")
    log("model (phase-domain, with the figures above)")
    for n, point in points.items():
        log(f"bandwidth_n{n}_mhz = {point['bandwidth'] / 1e6:.3f}")
        log(f"peaking_n{n}_db = {point['peaking']:.3f}")
        log(f"lock_time_n{n}_us = {point['lock_time'] * 1e6:.2f}")
    end = "cold" if opposite < 0 else "hot"
    for n, (code, failed) in opposite_codes_by_n.items():
        log(f"cp_code_n{n}_counted_{end} = {code}")
    log(f"cal_fail_count = {sum(point['failed'] for point in points.values())}")
    log(f"cal_fail_counted_{end}_count = {sum(failed for _, failed in opposite_codes_by_n.values())}")
    log(f"bandwidth_min_mhz = {min(bandwidths) / 1e6:.3f}")
    log(f"bandwidth_max_mhz = {max(bandwidths) / 1e6:.3f}")
    log(f"peaking_max_db = {max(peakings):.3f}")
    log("random jitter at N = 16, 10 kHz to 25 MHz: an estimate from simulated sensitivities and device noise")
    for name, share in shares.items():
        log(f"jitter_{name}_ps = {math.sqrt(share) * 1e12:.3f}")
    log(f"jitter_rms_ps = {jitter * 1e12:.3f}")
    log(f"lock_time_us = {max(point['lock_time'] for point in points.values()) * 1e6:.2f}")
    log(f"bench_cpu_s = {setting.cpu_s:.1f}")
    log(f"bench_wall_s = {time.time() - began:.1f}")
    if args.plot:
        plot_phase_noise(loop16, sources, Path(args.plot), setting)


def plot_phase_noise(loop, sources, path, setting):
    """Output phase noise by source at N = 16."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    log(f"plot written to {path}")


def plot_runs(settling_data, settling_after, settling_offsets, settling_predicted, after, offsets, predicted, path,
              setting):
    """Control voltage and phase error of the settling run, and the transistor run's phase error, each
    against the model."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    log(f"plot written to {path}")


def blocks(args):
    """Pump currents and filter values at the corner, the block figures that the model takes."""
    setting = Setting(args.corner, args.standin, args.out)
    log(f"block figures at {setting.corner}")
    up, down = pump_currents(setting, setting.vdd / 2)
    r, c1, c2 = filter_values(setting)
    log(f"icp_up_ua = {up * 1e6:.3f}")
    log(f"icp_down_ua = {down * 1e6:.3f}")
    log(f"filter_r_kohm = {r / 1e3:.3f}")
    log(f"filter_c1_pf = {c1 * 1e12:.3f}")
    log(f"filter_c2_pf = {c2 * 1e12:.4f}")
    log(f"bench_cpu_s = {setting.cpu_s:.1f}")


def reset_width(data, level, start):
    """Median width of the detector's up pulses in the window, which is its reset delay in lock."""
    rises = measure.edge_times(data["time"], data["v(xcore.up)"], level)
    falls = measure.edge_times(data["time"], data["v(xcore.up)"], level, rising=False)
    widths = [falls[falls > rise][0] - rise for rise in rises[rises > start] if np.any(falls > rise)]
    if len(widths) < 5:
        raise BenchError(f"only {len(widths)} up pulses in the last 20 reference cycles")
    return float(np.median(widths))


def plot_lock(data, references, offsets, predicted, path, setting):
    """Control voltage, and phase error against the model's."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    log(f"plot written to {path}")


def main():
    parser = argparse.ArgumentParser(description="Closed-loop PLL bench on transistors")
    parser.add_argument("mode", choices=["loop", "freqstep", "model", "transistors", "blocks"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by behavioural stand-ins")
    parser.add_argument("--band", type=int, default=None, help="skip the search and use this band code")
    parser.add_argument("--vctrl", type=float, default=0.9, help="preset vctrl with --band")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    args.standin = [name for name in args.standin.split(",") if name]
    unknown = [name for name in args.standin if name not in STANDINS]
    if unknown:
        parser.error(f"no stand-in for {', '.join(unknown)}")
    try:
        {"loop": loop, "freqstep": freqstep, "model": model_bench, "transistors": transistors,
         "blocks": blocks}[args.mode](args)
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
