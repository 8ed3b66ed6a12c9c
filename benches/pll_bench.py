"""PLL loop bench"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pll import measure  # noqa: E402

REFERENCE_HZ = 50e6
TARGET_N = 16
PHASE_ERROR_S = 2e-9
SETTLE_S = 2.5e-6
PROBE_S = 160e-9
SEARCH_S = 40e-9
SEARCH_FROM_S = 15e-9
LOAD_FARAD = "W=6.9 L=6.9"

# Upper levels, lowest first, and the stand-in that replaces each block
UPPER = ["vco_ring", "vco", "divider", "pll_core"]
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
            (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        self.cpu_s = 0.0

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

    def simulate(self, name, deck):
        """Run one deck in the bench folder and return its waveform file."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        began = os.times()
        environment = os.environ.copy()
        if not os.environ.get("SIGNOFF_DIR"):
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True,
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
        waves = self.folder / f"{name}.txt"
        if not waves.exists():
            raise BenchError(f"ngspice wrote no waveforms for {name}")
        return waves, used


def deck(setting, title, band, vctrl, code_after, enable_at, ref_delay, stop, n=TARGET_N, saves=None):
    """One run of the whole core: codes, presets, reference and loads."""
    lines = [f"{title} at {setting.corner}", *setting.includes(), ""]

    # supply and reference through a source resistance
    lines += ["vdd vdd 0 {vdd}",
              f"vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} 100p 100p {0.5 / REFERENCE_HZ - 100e-12:.6e} "
              f"{1 / REFERENCE_HZ:.6e})",
              "rref ref_source ref_clk 200"]

    # static controls
    levels = {"enable": 1, "hold": 0, "trim_step": 0, "sense_short": 0, "sense_hold": 0}
    levels |= {f"band{bit}": (band >> bit) & 1 for bit in range(7)}
    levels |= {f"trim{bit}": (8 >> bit) & 1 for bit in range(4)}
    levels |= {f"n{bit}": (n >> bit) & 1 for bit in range(5)}
    for net, level in levels.items():
        lines.append(f"vc_{net} {net} 0 {'{vdd}' if level else '0'}")

    # pump code switched on at enable_at, off before
    for bit in range(5):
        if (code_after >> bit) & 1 and enable_at is not None:
            lines.append(f"vc_cp{bit} cp{bit} 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 100e-12:.6e} {{vdd}})")
        else:
            lines.append(f"vc_cp{bit} cp{bit} 0 0")

    # core with every phase buffer loaded by 100 fF
    ports = ("ref_clk enable hold trim_step sense_short sense_hold band6 band5 band4 band3 band2 band1 band0 "
             "trim3 trim2 trim1 trim0 cp4 cp3 cp2 cp1 cp0 n4 n3 n2 n1 n0 "
             "clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_clk vctrl_high vctrl_low vdd 0")
    lines.append(f"xcore {ports} pll_core")
    for phase in range(8):
        lines.append(f"xload{phase} clk{phase} 0 sky130_fd_pr__cap_mim_m3_1 {LOAD_FARAD} mult=1")

    # presets
    lines.append(f".ic v(xcore.vctrl)={vctrl:.4f} v(xcore.xfilter.zero)={vctrl:.4f}")
    lines += kicks(setting)

    saves = saves or ["v(ref_clk)", "v(div_clk)", "v(clk0)", "v(xcore.vctrl)", "i(vdd)"]
    step = 1 / (50 * 800e6)
    lines += ["", ".options method=trap", f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {title}.txt {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def kicks(setting):
    """Initial conditions that start the ring away from its balanced point."""
    if "vco" in setting.standins:
        return [".ic v(xcore.xvco.phase)=0"]
    return [f".ic v(xcore.xvco.xring.p0)=0 v(xcore.xvco.xring.p4)={setting.vdd}"]


def frequency(setting, name, band, vctrl):
    """Oscillator frequency at one band and a held control voltage."""
    waves, used = setting.simulate(name, deck(setting, name, band, vctrl, 0, None, 0.0, SEARCH_S))
    data = measure.read_wrdata(waves, ["time", "v(clk0)"])
    edges = measure.edge_times(data["time"], data["v(clk0)"], setting.vdd / 2)
    edges = edges[edges > SEARCH_FROM_S]
    if len(edges) < 4:
        raise BenchError(f"the ring gave {len(edges)} edges in {name}")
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


def probe(setting, band, vctrl):
    """Free-running divider edges with the pump off, to place the reference."""
    waves, used = setting.simulate("probe", deck(setting, "probe", band, vctrl, 0, None, 0.0, PROBE_S))
    data = measure.read_wrdata(waves, ["time", "v(div_clk)"])
    edges = measure.edge_times(data["time"], data["v(div_clk)"], setting.vdd / 2)
    late = edges[edges > PROBE_S / 2]
    if len(late) < 2:
        raise BenchError(f"the divider gave {len(edges)} edges in {PROBE_S * 1e9:.0f} ns")
    log(f"probe: divider edges at {', '.join(f'{edge * 1e9:.2f}' for edge in edges)} ns ({used:.0f} s)")
    return late[0], late[1], used


def loop(args):
    setting = Setting(args.corner, args.standin, args.out)
    log(f"loop bench at {setting.corner}, stand-ins: {', '.join(setting.standins) or 'none'}")
    began = time.time()

    # preset codes and vctrl
    if args.band is not None:
        band, vctrl = args.band, args.vctrl
    else:
        band, vctrl, _ = search(setting)

    # place the first reference edge 2 ns ahead of a feedback edge
    first, second, probe_cpu = probe(setting, band, vctrl)
    enable_at = first + 1e-9
    ref_delay = (second - PHASE_ERROR_S) % (1 / REFERENCE_HZ)
    stop = enable_at + SETTLE_S
    log(f"pump on at {enable_at * 1e9:.2f} ns, reference edges at {ref_delay * 1e9:.2f} ns + k x 20 ns, "
        f"run to {stop * 1e6:.3f} us")

    # whole loop from the presets
    saves = ["v(ref_clk)", "v(div_clk)", "v(clk0)", "v(xcore.vctrl)", "i(vdd)"]
    waves, loop_cpu = setting.simulate("loop", deck(setting, "loop", band, vctrl, TARGET_N, enable_at, ref_delay,
                                                    stop, saves=saves))
    data = measure.read_wrdata(waves, ["time", *saves])
    level = setting.vdd / 2
    ref = measure.edge_times(data["time"], data["v(ref_clk)"], level)
    feedback = measure.edge_times(data["time"], data["v(div_clk)"], level)
    oscillator = measure.edge_times(data["time"], data["v(clk0)"], level)
    lock_error = measure.lock_error_ps(ref, feedback)
    count_error = measure.count_error(oscillator, ref, feedback, TARGET_N)
    window_end = ref[-1]
    window_start = window_end - 20 / REFERENCE_HZ
    power = measure.power_mw(data["time"], data["i(vdd)"], setting.vdd, window_start, window_end)

    # figures
    simulated_us = stop * 1e6
    log(f"preset_band = {band}")
    log(f"preset_vctrl = {vctrl:.4f}")
    log(f"lock_error_ps = {lock_error:.2f}")
    log(f"count_error = {count_error:d}")
    log(f"power_mw = {power:.3f}")
    log(f"loop_cpu_s = {loop_cpu:.1f}")
    log(f"cpu_s_per_us = {loop_cpu / simulated_us:.1f}")
    log(f"probe_cpu_s = {probe_cpu:.1f}")
    log(f"bench_cpu_s = {setting.cpu_s:.1f}")
    log(f"bench_wall_s = {time.time() - began:.1f}")
    if args.plot:
        plot_lock(data, ref, feedback, enable_at, Path(args.plot), setting)


def plot_lock(data, ref, feedback, enable_at, path, setting):
    """Control voltage and phase error against time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    offsets = []
    for edge in ref[ref > enable_at]:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        offsets.append((edge, (nearest - edge) * 1e12))
    offsets = np.array(offsets)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    upper.plot(data["time"] * 1e6, data["v(xcore.vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    source = f"stand-ins: {', '.join(setting.standins)}" if setting.standins else "all transistors"
    upper.set_title(f"Lock transient, N = {TARGET_N}, {setting.corner}, {source}", fontsize=9)
    lower.plot(offsets[:, 0] * 1e6, offsets[:, 1], ".-", markersize=3, linewidth=0.8)
    lower.axhline(100, color="grey", linewidth=0.5, linestyle="--")
    lower.axhline(-100, color="grey", linewidth=0.5, linestyle="--")
    lower.set_ylabel("feedback - reference (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    log(f"plot written to {path}")


def main():
    parser = argparse.ArgumentParser(description="Closed-loop PLL bench on transistors")
    parser.add_argument("mode", choices=["loop"])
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
        loop(args)
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
