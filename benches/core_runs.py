"""Core runs shared by the PLL benches"""
import argparse
import copy
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pll import measure, model  # noqa: E402

REFERENCE_HZ = 50e6
TARGET_N = 16
PHASE_ERROR_S = 2e-9
PROBE_S = 100e-9
LOOP_PROBE_S = 30e-9
TUNE_STEP_V = 0.04
NOMINAL_KVCO = 190e6
FREE_S = 60e-9
FOLLOW_VCTRL = ("xcore.xfilter.", "xcore.xmonitor.", "xcore.xvco.xtune.")
CORE_OUTPUTS = {f"clk{phase}" for phase in range(8)} | {"div_clk", "vctrl_high", "vctrl_low"}
NOT_IN_FITTED = ("xcore.xdiv.", "xcore.xvco.xring.", "xcore.xvco.xbuffer", "xcore.xvco.xdummy", "xcore.xvco.p",
                 "xcore.xvco.vpd", "xcore.clk_div")
SEARCH_S = 25e-9
SEARCH_FROM_S = 12e-9
LOAD_FARAD = "W=6.9 L=6.9"
PUMP_BITS = 6
NOMINAL_CODE = 32
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
# Files that a deck writes, and the files that it reads
DECK_OUTPUT = re.compile(r"(?m)^\s*(?:wrdata|wrnodev|write)\s+(\S+)")
DECK_INCLUDE = re.compile(r'(?mi)^\.include\s+"?([^"\s]+)"?')
OWN_NAME = "<run>"
# A whole line of comment, which ngspice skips: signoff heads each bench's copy of the cells with its name
COMMENT_LINE = re.compile(r"(?m)^\*.*\n?")
TRANSIENT_OP = "Transient op started"
# Operating-point methods: the .options they add, whether the detector starts cleared, whether the
# ring starts from one instant of its running state, and the node shunt where it is not the deck's own
OP_METHODS = {"defaults": ("", True, True, None), "source stepping": ("gminsteps=0 srcsteps=20", True, True, None),
              "detector left free": ("", False, True, None), "ring and detector left free": ("", False, False, None),
              "ring and detector left free, 1 TOhm shunt": ("", False, False, "1e12")}

# Upper levels, lowest first, and the stand-in that replaces each block
UPPER = ["vco_ring", "vco", "divider", "pll_core"]
RING_ONLY = ("div", "pfd", "cp", "monitor")
STANDINS = {"vco": ["vco_ring", "vco"], "divider": ["divider"], "pfd": [], "charge_pump": [], "loop_filter": [],
            "bias": [], "supply_sense": [], "sense_amp": [], "vctrl_monitor": []}


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable result."""


LOG_LABEL = threading.local()
CPU_LOCK = threading.Lock()


def log(text):
    print(f"{getattr(LOG_LABEL, 'text', '')}{text}", flush=True)


def labelled(label, part):
    """part, with its label on the log lines of the thread that runs it."""
    def run():
        LOG_LABEL.text = f"[{label}] "
        return part()
    return run


def once_each():
    """get(key, compute): compute()'s result for key, computed once however many threads ask for the key
    at once; the others wait for it."""
    found, locks, guard = {}, {}, threading.Lock()

    def get(key, compute):
        with guard:
            lock = locks.setdefault(key, threading.Lock())
        with lock:
            if key not in found:
                found[key] = compute()
        return found[key]
    return get


def side_by_side(parts):
    """Run independent parts at once, each with its label on its log lines, and return their results in
    order once all have ended. Parts that share a Setting must name their runs apart."""
    with ThreadPoolExecutor(len(parts)) as pool:
        futures = [pool.submit(labelled(label, part)) for label, part in parts]
        return [future.result() for future in futures]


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
            (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.cpu_s = 0.0
        self.shared = shared_runs(self.folder)
        self.forget()

    def forget(self):
        """Drop what earlier runs found: the bias presets and the operating-point methods and vn by band."""
        self.bias_nodes = None
        self._bias_lock = threading.Lock()
        self._names_guard = threading.Lock()
        self._name_locks = {}
        self._op_local = threading.local()
        self.op_method = "defaults"
        self.op_chosen = {}
        self.running_vn = {}

    # The operating-point method that the next deck takes. A bench may run several decks of one Setting
    # at once, each from its own thread, so each thread keeps the method that it set; a thread that set
    # none takes the one set last.
    def name_lock(self, name):
        """The lock that a thread holds while it writes and runs the deck NAME in this Setting's folder."""
        with self._names_guard:
            return self._name_locks.setdefault(name, threading.Lock())

    @property
    def op_method(self):
        return getattr(self._op_local, "method", self._op_last)

    @op_method.setter
    def op_method(self, method):
        self._op_local.method = method
        self._op_last = method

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
        """Run the deck NAME.sp already written in the bench folder and return its output.

        Under signoff, a deck that another bench of the same pass has run with the same text and the same
        included files is not run again: its output and the files that it wrote are taken, at no CPU time,
        or, where that run failed, its failure is raised again. The first bench to reach such a deck holds
        it locked while it runs, and the others wait. The kept files are links to the first bench's, which
        no later run rewrites in place (see run_fresh)."""
        text = (self.folder / f"{name}.sp").read_text()
        key = deck_key(self.folder, text, name) if self.shared else None
        if key is None:
            return self.run_fresh(name)
        self.shared.mkdir(parents=True, exist_ok=True)
        kept = self.shared / key
        with open(self.shared / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if (kept / "origin").exists():
                for path in kept.iterdir():
                    if path.name != "origin":
                        place(path, self.folder / path.name.replace(OWN_NAME, name, 1))
                log(f"{name}: the same deck with the same inputs ran in {(kept / 'origin').read_text()} in this "
                    f"pass; its output is taken")
                return (self.folder / f"{name}.log").read_text(), 0.0
            failed = self.shared / f"{key}.failed"
            origin = str(self.folder.relative_to(self.shared.parent))
            if failed.exists():
                where, _, message = failed.read_text().partition("\n")
                log(f"{name}: the same deck with the same inputs failed in {where} in this pass")
                raise BenchError(message)
            try:
                output, used = self.run_fresh(name)
            except BenchError as error:
                failed.write_text(f"{origin}\n{error}")
                raise
            part = self.shared / f"{key}.part"
            shutil.rmtree(part, ignore_errors=True)
            part.mkdir()
            for written in {*DECK_OUTPUT.findall(text), f"{name}.log"}:
                if (self.folder / written).exists():
                    place(self.folder / written, part / own_name(written, name))
            (part / "origin").write_text(origin)
            part.rename(kept)
            return output, used

    def run_fresh(self, name):
        """Run the deck NAME.sp in the bench folder and return its output and CPU time. The files that the
        deck writes, and its log, are removed first, so that ngspice and the log make new files rather than
        rewrite ones that a kept run may link to."""
        for written in {*DECK_OUTPUT.findall((self.folder / f"{name}.sp").read_text()), f"{name}.log"}:
            if "/" not in written:
                (self.folder / written).unlink(missing_ok=True)
        environment = os.environ.copy()
        if not os.environ.get("SIGNOFF_DIR"):
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        # Where gmin and source stepping both fail, ngspice falls back on a transient operating point of
        # 10 us. With the ring in the deck that runs at picosecond steps: at ff, 1.89 V and -40 C the free
        # run's sat in it for over 50 minutes. The run is stopped there, and the operating point has failed.
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, env=environment)
        notes, fallback = [], []

        def watch():
            for line in process.stderr:
                notes.append(line)
                if TRANSIENT_OP in line and not fallback:
                    fallback.append(line)
                    process.kill()

        watcher = threading.Thread(target=watch)
        watcher.start()
        printed = process.stdout.read()

        # Take the CPU time of this child alone, since a bench may run several at once
        _, status, usage = os.wait4(process.pid, 0)
        returncode = process.returncode = os.waitstatus_to_exitcode(status)
        watcher.join()
        used = usage.ru_utime + usage.ru_stime
        with CPU_LOCK:
            self.cpu_s += used
        log(f"{name}: ngspice took {used:.1f} CPU s")
        output = printed + "".join(notes)
        (self.folder / f"{name}.log").write_text(output)
        if fallback:
            raise BenchError(f"the operating point of {name} failed gmin and source stepping, and ngspice's "
                             f"transient operating point was stopped")
        bad = [line for line in output.split("\n")
               if re.match(r"\s*(error|fatal)\b", line, re.I) or "timestep too small" in line.lower()
               or "simulation(s) aborted" in line.lower()]
        if returncode or bad:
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


def place(source, target):
    """target as a new link to source, or a copy where the file system makes no link."""
    target.unlink(missing_ok=True)
    try:
        os.link(source, target)
    except OSError:
        shutil.copyfile(source, target)


def shared_runs(folder):
    """Where one sign-off pass keeps its runs for its other benches: beside the pass's spec folder, which
    signoff empties at the start of each pass. A bench's run folder lies at spec/BENCH/CORNER, or in a
    folder of its own below that. None outside a sign-off pass."""
    folder = Path(folder).resolve()
    if not os.environ.get("SIGNOFF_DIR"):
        return None
    for depth, parent in enumerate(folder.parents):
        if depth >= 1 and parent.name == "spec":
            return parent.parent / "shared_runs"
    return None


def setting_beside(setting, name, header_text=None):
    """A fresh Setting for the same corner in a folder of its own below the bench's, with copies of the
    header (or header_text in its place) and the netlist under their own names, as a new bench starts.
    Its decks read as another bench's would, so that in a sign-off pass one of the two takes the other's
    runs."""
    other = copy.copy(setting)
    other.folder = setting.folder / name
    other.folder.mkdir(exist_ok=True)
    other.header = other.folder / setting.header.name
    other.header.write_text(setting.header.read_text() if header_text is None else header_text)
    other.netlist = other.folder / setting.netlist.name
    shutil.copyfile(setting.netlist, other.netlist)
    init = setting.folder / ".spiceinit"
    if init.exists():
        shutil.copyfile(init, other.folder / ".spiceinit")
    other.cpu_s = 0.0
    other.shared = shared_runs(other.folder)
    other.forget()
    return other


def own_name(written, name):
    """A file that the run NAME writes, with NAME made neutral where the file is named after the run."""
    return OWN_NAME + written[len(name):] if written.startswith(f"{name}.") else written


def deck_key(folder, text, name):
    """A digest of the deck of the run NAME: its text without its title line, with its own folder's path
    and the run's name in the files that it writes made neutral, its folder's .spiceinit, and every
    project file that it includes, to any depth, without its whole-line comments; files of the kit count
    by path. None where the deck writes outside its folder."""
    written = DECK_OUTPUT.findall(text)
    if any("/" in file or file.startswith(OWN_NAME) for file in written):
        return None
    body = text.partition("\n")[2].replace(str(folder), "<bench folder>")
    body = DECK_OUTPUT.sub(lambda found: found[0].replace(found[1], own_name(found[1], name)), body)
    kit = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve())
    digest = hashlib.sha256(body.encode())
    init = Path(folder) / ".spiceinit"
    digest.update(init.read_bytes() if init.exists() else b"no .spiceinit")
    pending, seen = [(Path(folder), text)], set()
    while pending:
        base, source = pending.pop()
        for included in DECK_INCLUDE.findall(source):
            path = (base / included).resolve()
            digest.update(included.replace(str(folder), "<bench folder>").encode())
            if path in seen or str(path).startswith(kit):
                continue
            seen.add(path)
            content = path.read_text(errors="replace")
            digest.update(COMMENT_LINE.sub("", content).encode())
            pending.append((path.parent, content))
    return digest.hexdigest()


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

    # pump code switched on at enable_at, off before, or on throughout with enable_at at zero
    for bit in range(PUMP_BITS):
        if not (code_after >> bit) & 1 or enable_at is None:
            lines.append(f"vc_cp{bit} cp{bit} 0 0")
        elif enable_at <= 0:
            lines.append(f"vc_cp{bit} cp{bit} 0 {{vdd}}")
        else:
            lines.append(f"vc_cp{bit} cp{bit} 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 100e-12:.6e} {{vdd}})")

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
        if OP_METHODS[setting.op_method][2]:
            lines += kicks(setting)
        lines += bias_state(setting)
        if fitted is None:
            lines.append(tune_nodeset(vctrl))
            if "pfd" not in without and OP_METHODS[setting.op_method][1]:
                lines += cleared_detector(setting)
    else:
        lines += [line for line in state if not line.startswith(tuple(f".ic v(xcore.x{name}." for name in without))]

    saves = saves or ["v(ref_clk)", "v(div_clk)", "v(clk0)", "v(xcore.vctrl)", "i(vdd)"]
    # 50 steps an oscillator cycle. The fitted oscillator leaves only 50 MHz edges, so its runs take
    # steps of up to 500 ps with trtol=1: at the default trtol, 100 ps steps drifted 40 ps from 25 ps ones.
    step = 1 / (50 * 800e6) if fitted is None else 500e-12
    options = "" if fitted is None else "trtol=1"
    # A 1 GOhm shunt on every node lets the operating point of the whole core converge; without it
    # gmin stepping stops in a state with the constant-gm bias off. With the pump running, though,
    # its nanoamperes on the pump's inner nodes took 1.1 fC a cycle from the zero-error charge and
    # held the loop about 70 ps off, so runs with the pump on, which start from a solved state, take
    # 1 TOhm instead. Device bypass stays off: with it, the band bank's filtered gate, where no DC
    # current flows, drifts by millivolts and steers the ring. At ff, 1.89 V and -40 C the free run at
    # band 26 failed both stepping methods under 1 GOhm with every start, and source stepping completed
    # under 1 TOhm, so the last method takes that shunt.
    # Only the written vectors are saved: with every node kept, a 300 ns ring run held 45 % more memory and
    # took 8 % more CPU time, and a 5 us run about 2 GB. wrnodev writes the end state from the solution.
    shunt = OP_METHODS[setting.op_method][3] or ("1e12" if code_after and enable_at is not None else "1e9")
    lines += ["", f".options method=trap bypass=0 rshunt={shunt} klu {options} {OP_METHODS[setting.op_method][0]}",
              f".tran {step:.3e} {stop:.6e} 0 {step:.3e}", f".save {' '.join(saves)}",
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
    write_if_changed(path, text)
    return path


def write_if_changed(path, text):
    """Write text to path unless it holds it already, through a new file that takes its place, so that a
    run that another thread of the bench started meanwhile never reads it half written."""
    if path.exists() and path.read_text() == text:
        return
    part = path.with_name(f"{path.name}.{threading.get_ident()}.part")
    part.write_text(text)
    os.replace(part, path)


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
    write_if_changed(core, changed)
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
    """Inner node voltages of the bias cell, the band reference and the idle pump alone, to preset the
    core's operating point.

    In the whole core, gmin stepping can stop in a state where the constant-gm core runs at a few
    percent of its current while its start-up reads it as running, or where the band bank's unit
    mirror is off. The bias cell with the band bank alone converges to the working state, whose
    inner nodes then guide the operating point of each core deck. They are node sets, not initial
    conditions: held by .ic, the bias core's slow nodes sprang back after time zero and moved the
    ring by 1 % over 200 ns at ff. With the pump's early pull-up and charge dummy on its up gate line,
    the whole core's operating point at ss, 1.71 V and -40 C failed by every method until the pump's
    inner nodes were preset too.
    """
    if "bias" in setting.standins:
        return []
    pump = "charge_pump" not in setting.standins
    with setting._bias_lock:
        if setting.bias_nodes is None:
            bias_operating_point(setting, pump)
    nodes = [f"v(xcore.{name})={value:.5f}" for name, value in setting.bias_nodes]
    return [".nodeset " + " ".join(nodes[start:start + 20]) for start in range(0, len(nodes), 20)]


def bias_operating_point(setting, pump):
    """The bias cell's, band reference's and idle pump's inner nodes, from their own operating point."""
    lines = [f"bias operating point at {setting.corner}", *setting.includes(), "",
             "vdd vdd 0 {vdd}", "venable enable 0 {vdd}",
             "xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias",
             *[f"xload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"
               for net in ("isense", "iamp_d", "iamp_f")],
             "xbank 0 0 0 0 0 0 0 ivr_band igm_band enable 0 vpd vdd 0 band_bank",
             "vpd vpd 0 0.6"]
    if pump:
        lines += [f"xcp 0 vdd 0 vdd {pump_code_nets()} enable icp vctrl vdd 0 charge_pump",
                  *pump_code_sources(0), "vctrl vctrl 0 {vdd/2}"]
    else:
        lines.append("xload_icp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1")
    lines += [".op", ".control", "run", "print all", ".endc", ".end", ""]
    (setting.folder / "bias_op.sp").write_text("\n".join(lines))
    output, _ = setting.run_text("bias_op")
    nodes = [(f"xbias.{name}", value) for name, value in re.findall(r"(?m)^xbias\.(\w+)\s*=\s*(\S+)", output)]
    nodes += [(f"xvco.xbank.{name}", value) for name, value
              in re.findall(r"(?m)^xbank\.(unit_gate)\s*=\s*(\S+)", output)]
    inner = [(f"xcp.{name}", value) for name, value in re.findall(r"(?m)^xcp\.(\w+)\s*=\s*(\S+)", output)]
    if len(nodes) < 7 or (pump and len(inner) < 10):
        raise BenchError("the bias operating point printed too few inner nodes")
    nodes += inner
    setting.bias_nodes = [(name, float(value)) for name, value in nodes]
    log(f"bias preset from its own operating point: {len(nodes)} inner nodes")


def kicks(setting):
    """Initial conditions that start the ring away from its balanced point.

    Left alone, the operating point puts every ring inverter at mid-rail, whose crowbar current pulls
    vddr to about 0.1 V, and the band bank's filtered current then takes hundreds of ns to recover.
    The ring nodes are set to one instant of a running ring, and vddr to just under its running level.
    At vdd - 0.03 V the high nodes sat above the header's vddr at ff, 1.89 V and -40 C (1.853 V), and
    the free run's operating point failed every method there.
    """
    if "vco" in setting.standins:
        return [".ic v(xcore.xvco.phase)=0"]
    high = setting.vdd - 0.1
    levels = [high, 0, 0, 0, 0, high, high, high]
    nodes = " ".join(f"v(xcore.xvco.p{phase})={level:.3f}" for phase, level in enumerate(levels))
    return [f".ic v(xcore.vddr)={high:.3f} {nodes}"]


def cleared_detector(setting):
    """Node sets that start the detector's latches as its reset leaves them, with both outputs low.

    The detector's two slave latches, and the feedback master while div_clk is high, have no single DC
    solution. Left alone, the operating point starts them at mid-rail, where at ss, 1.71 V and -40 C
    gmin and source stepping both failed with the pump loading up and dn. The reference is low in every
    deck's operating point, so the reference master is set high. At ff, 1.89 V and -40 C the free run's
    divider came up with div_clk low, where the feedback master is transparent and high, and these node
    sets then failed both methods; the method 'detector left free' leaves the latches to the solver.
    """
    if "pfd" in setting.standins:
        return []
    high = setting.vdd
    levels = {"master_up": high, "master_b_up": 0, "state_up": 0, "state_b_up": high,
              "master_dn": 0, "master_b_dn": high, "state_dn": 0, "state_b_dn": high}
    return [".nodeset " + " ".join(f"v(xcore.xpfd.{node})={level:.3f}" for node, level in levels.items())]


# The working state's bound on vcm, as in the quad bench
VCM_TOLERANCE_V = 0.1

OP_PROBES = ["v(xcore.vcm)", "v(xcore.vn)", "v(xcore.vn_avg)", "v(xcore.xvco.xbank.bank_sum)",
             "v(xcore.xbias.gm_source)", "v(xcore.xvco.xtune.vtoi_source)"]


def working_state(values, vdd, sensing=True):
    """True when an operating point is the working state of the core: vcm at vdd/2, vn_avg on vn (unless
    vn_avg is preset), the band bank conducting, the constant-gm core running and the V-to-I's source inside
    the rails. The bank's degenerated wide LVT diode sits near 0.24 V at band 2 at ff, 1.89 V and 125 C,
    and near 0 V when the bank does not conduct.
    At ss, 1.71 V and -40 C both methods give vn 5.04 mV above vn_avg through the closed sense_short, with
    every other probe in its working range, so vn_avg may sit up to 10 mV off vn.
    Mismatch of the bias block's vcm string put vcm 20 to 42 mV off vdd/2 in six of the spur bench's ten
    samples at tt, in states that were otherwise working, while the false states found sit volts away,
    so vcm may sit up to VCM_TOLERANCE_V off vdd/2."""
    return (abs(values["v(xcore.vcm)"] - vdd / 2) < VCM_TOLERANCE_V
            and (not sensing or abs(values["v(xcore.vn)"] - values["v(xcore.vn_avg)"]) < 0.01)
            and values["v(xcore.xvco.xbank.bank_sum)"] > 0.1
            and values["v(xcore.xbias.gm_source)"] > 0.03
            and 0 < values["v(xcore.xvco.xtune.vtoi_source)"] < vdd)


def checked_run(setting, name, band, saves, build, sensing=True):
    """Run build(method)'s deck, whose own first sample is its operating point. Where that is not the
    working state of the core, the run is repeated with the other operating-point method, and the
    method that worked is kept for the band."""
    methods = list(OP_METHODS)
    if band in setting.op_chosen:
        methods.sort(key=lambda method: method != setting.op_chosen[band])
    elif setting.op_chosen:
        last = list(setting.op_chosen.values())[-1]
        methods.sort(key=lambda method: method != last)
    saves = [*saves, *[probe for probe in OP_PROBES if probe not in saves]]
    for method in methods:
        setting.op_method = method
        try:
            waves, used = setting.simulate(name, build(saves))
        except BenchError as error:
            log(f"  {name}: operating point with '{method}' failed: {error}")
            continue
        data = measure.read_wrdata(waves, ["time", *saves])
        if working_state({probe: data[probe][0] for probe in OP_PROBES}, setting.vdd, sensing):
            setting.op_chosen[band] = method
            return data, used
        log(f"  {name}: operating point with '{method}' is not the working state")
    raise BenchError(f"no operating-point method reached the working state of the core in {name}")


def frequency(setting, name, band, vctrl, without=(), hold=None, keep_vn=True):
    """Oscillator frequency at one band and a held control voltage: preset, or held by the filter's gate
    at a level of the bias string. The running vn is kept for the band, to preset C_avg in later free
    runs, unless keep_vn is false."""
    data, used = checked_run(setting, name, band, ["v(clk0)"],
                             lambda saves: deck(setting, name, band, vctrl, 0, None, [], SEARCH_S, saves=saves,
                                                without=without, hold=hold))
    edges = measure.edge_times(data["time"], data["v(clk0)"], setting.vdd / 2)
    edges = edges[edges > SEARCH_FROM_S]
    if len(edges) < 4:
        raise BenchError(f"the ring gave {len(edges)} edges in {name}")
    if keep_vn:
        setting.running_vn[band] = float(np.mean(data["v(xcore.vn)"][data["time"] > SEARCH_FROM_S]))
    hertz = (len(edges) - 1) / (edges[-1] - edges[0])
    log(f"  band {band:3d} vctrl {vctrl:.3f} V: {hertz / 1e6:.1f} MHz ({used:.0f} s)")
    return hertz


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
    with setting.name_lock(name):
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
    # The restart runs at the target, not at the free run's frequency, so the ring cycles left before
    # its first divider edge pass faster or slower. At ss, 784 against 800 MHz put that edge 255 ps early.
    first *= free_hz / target
    return state, vctrl, kvco, first, cpu


def held_levels(setting):
    """vcm and the two levels that the filter's hold gate takes for the Kvco count, from the bias string."""
    middle = setting.vdd / 2
    return middle - setting.vdd / 6, middle, middle + setting.vdd / 6


def counted_code(setting, band, n, together=False):
    """The pump code that the logic's Kvco count gives at a band, from the oscillator with vctrl held low
    and high, one run after the other or, with together, side by side. Either way the band keeps the
    running vn of the high run, the later one."""
    held = held_levels(setting)
    runs = [(level, lambda level=level, vctrl=vctrl: frequency(setting, f"held_{level}_n{n}", band, vctrl,
                                                                 RING_ONLY, level, keep_vn=level == "high"))
            for level, vctrl in (("low", held[0]), ("high", held[2]))]
    low, high = side_by_side([(f"n{n} held {level}", run) for level, run in runs]) if together else \
        [run() for _, run in runs]
    counts = model.kvco_counts(low, high, n)
    code, failed = model.pump_code(*counts)
    log(f"Kvco count at band {band}: {counts[0]} and {counts[1]} divided cycles, cp_code {code}"
        f"{', which sets cal_fail' if failed else ''}")
    return code, failed, low, high, counts


def loop_presets(setting):
    """Band search, Kvco count and presets on transistors, and the pump, filter and vctrl impedance figures
    at the preset. The impedance comes as the keyword arguments of model.Loop (impedance.loop_network)."""
    import impedance

    band, f_vcm = search_band(setting)
    code = counted_code(setting, band, TARGET_N)[0]
    state, vctrl, kvco, first, probe_cpu = preset(setting, band, f_vcm)
    log(f"preset band {band}, cp_code {code}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V; first divider "
        f"edge of a restart expected at {first * 1e9:.2f} ns")
    up, down = pump_currents(setting, vctrl, code)
    r, c1, c2 = filter_values(setting)
    network = impedance.loop_network(setting, band, code, vctrl, (r, c1, c2))
    return band, code, state, vctrl, kvco, first, probe_cpu, up, down, r, c1, c2, network


def log_presets(band, code, vctrl, kvco, up, down, reset):
    """The presets and block figures that a transistor run starts from."""
    log(f"preset_band = {band}")
    log(f"cp_code = {code}")
    log(f"preset_vctrl = {vctrl:.4f}")
    log(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    log(f"icp_up_ua = {up * 1e6:.3f}")
    log(f"icp_down_ua = {down * 1e6:.3f}")
    log(f"reset_ps = {reset * 1e12:.1f}")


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
             ".options method=trap bypass=0", ".tran 5p 200n 0 20p", ".save v(up) v(dn)",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata reset.txt v(up) v(dn)", ".endc", ".end", ""]
    waves, _ = setting.simulate("reset", "\n".join(lines))
    data = measure.read_wrdata(waves, ["time", "v(up)", "v(dn)"])
    width = reset_width({"time": data["time"], "v(xcore.up)": data["v(up)"]}, setting.vdd / 2, 60e-9)
    log(f"detector reset {width * 1e12:.1f} ps with coincident edges")
    return width


def reset_width(data, level, start):
    """Median width of the detector's up pulses in the window, which is its reset delay in lock."""
    rises = measure.edge_times(data["time"], data["v(xcore.up)"], level)
    falls = measure.edge_times(data["time"], data["v(xcore.up)"], level, rising=False)
    widths = [falls[falls > rise][0] - rise for rise in rises[rises > start] if np.any(falls > rise)]
    if len(widths) < 5:
        raise BenchError(f"only {len(widths)} up pulses in the last 20 reference cycles")
    return float(np.median(widths))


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


# Nodes that a transistor run solves anew at its own operating point: the free run leaves the detector
# with dn high and the pump at code 0
RESOLVED = tuple(f".ic v(xcore.{node}" for node in ("xcp.", "xpfd.", "up)", "upb)", "dn)", "dnb)"))

# In-lock reference cycles ahead of the compared ones. Started from its operating point at ss and code 58,
# the pump's first three pulses near zero phase error lost 21, 15 and 7 fC before its pulses settled.
WARM_CYCLES = 4
# lags tried between vctrl and the starving line
LAGS = np.arange(0, 10e-9, 0.05e-9)


def transistor_run(setting, band, vctrl, code, first, state, references, name="transistor"):
    """The transistor run: every block on transistors, started in lock from the free-running state.

    Reference edges come in step with the expected divider edges from the first one, first, for
    WARM_CYCLES cycles, then at the given times, which are the compared ones. The pump code is on from
    the start and the detector starts cleared, both solved at the preset vctrl: switched on in the run,
    the code pulled vctrl down by 6 mV at ss.
    """
    period = 1 / REFERENCE_HZ
    warm = first + period * np.arange(WARM_CYCLES)
    compare_from = warm[-1] + 1e-9
    # End 3 ns after the last reference edge, which leaves room for its feedback edge and the oscillator
    # edges behind it, instead of half a period of the costliest run
    stop = references[-1] + 3e-9
    restarted = [line for line in state if not line.startswith(RESOLVED)]
    saves = ["v(ref_clk)", "v(div_clk)", "v(clk0)", "v(xcore.vctrl)", "v(xcore.xfilter.zero)", "v(xcore.up)",
             "v(xcore.xvco.vpd)", "i(vdd)"]
    # Hold the cleared state at the operating point: as node sets, the latches that div_clk holds came up
    # with dn high and the pump ran vctrl down by 0.2 V before the first edge (ss)
    cleared = [line.replace(".nodeset", ".ic", 1) for line in cleared_detector(setting)]
    cleared.append(f".ic v(xcore.up)=0 v(xcore.dn)=0 v(xcore.upb)={setting.vdd:.3f} v(xcore.dnb)={setting.vdd:.3f}")
    text = deck(setting, name, band, vctrl, code, 0.0, [*warm, *references], stop, saves=saves,
                state=restarted, short_until=None, presets=cleared)
    data, ref, feedback, after, offsets, used = run_loop(setting, name, text, saves, compare_from)
    warm_offsets = [feedback[np.argmin(np.abs(feedback - edge))] - edge for edge in ref[:WARM_CYCLES]]
    listed = ", ".join(f"{offset * 1e12:.0f}" for offset in warm_offsets)
    log(f"{name} run: phase error of the in-lock cycles before the compared ones {listed} ps")
    oscillator = measure.edge_times(data["time"], data["v(clk0)"], setting.vdd / 2)
    return data, ref, feedback, oscillator, after, offsets, compare_from, used


def start_state(data, oscillator, after, offsets, preset_vctrl, kvco, network, lag):
    """The loop's state at the first compared reference edge, for the model: the oscillator's frequency at
    the preset vctrl, and the voltage of C2 and of each series capacitor from the preset vctrl.

    The frequency comes from the last in-lock cycle, less Kvco times the mean of vctrl, taken lag
    earlier, from its preset. C1 is read at the filter's zero node; a further branch of the impedance fit
    is taken at vctrl.
    """
    time = data["time"]
    edges = oscillator[(oscillator > after[0] - 1 / REFERENCE_HZ + 2e-9) & (oscillator < after[0])]
    if len(edges) < 8:
        raise BenchError(f"only {len(edges)} oscillator edges in the last in-lock cycle")
    window = (time > edges[0] - lag) & (time < edges[-1] - lag)
    measured = (len(edges) - 1) / (edges[-1] - edges[0])
    hertz = measured - kvco * (float(np.mean(data["v(xcore.vctrl)"][window])) - preset_vctrl)
    at = min(after[0], after[0] + offsets[0]) - 50e-12
    c2 = float(np.interp(at, time, data["v(xcore.vctrl)"])) - preset_vctrl
    c1 = float(np.interp(at, time, data["v(xcore.xfilter.zero)"])) - preset_vctrl
    capacitors = [c2, c1, *[c2] * len(network.get("branches", ()))]
    log(f"start of the compared cycles: {hertz / 1e6:.3f} MHz at the preset vctrl, C2 {c2 * 1e3:+.2f} mV and "
        f"C1 {c1 * 1e3:+.2f} mV from it")
    return hertz, capacitors


def pyplot():
    """matplotlib's pyplot, drawing to files only."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save_plot(figure, path):
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    log(f"plot written to {path}")


def command(description, bench, options=None):
    """Parse a bench's command line, run it and print its CPU time, its own and its simulators'.

    bench takes the parsed arguments and returns its Setting. A failed simulation or measurement ends the
    bench with status 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--out", default=None)
    if options:
        options(parser)
    args = parser.parse_args()
    began = time.time()
    status = 0
    try:
        setting = bench(args)
        log(f"bench_cpu_s = {setting.cpu_s:.1f}")
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        print(f"{parser.prog} failed: {error}", file=sys.stderr)
        status = 1
    used = os.times()
    log(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")
    log(f"bench_wall_s = {time.time() - began:.1f}")
    sys.exit(status)
