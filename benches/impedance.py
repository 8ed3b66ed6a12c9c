"""Impedance at vctrl"""
import argparse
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

PUMP_BITS = 6
FEED_HENRY = 1e6
SWEEP = "dec 20 1k 1g"
TRIM_CODE = 8
TARGET_N = 16
UPPER = ["vco_ring", "vco", "divider", "pll_core"]
CORE = "pll_core_impedance"
METHODS = ["", "rshunt=1e9", "rshunt=1e9 gminsteps=0 srcsteps=20"]
PROBES = ["v(xcore.vctrl)", "v(xcore.vcm)", "v(xcore.up)", "v(xcore.dn)", "v(xcore.vddr)", "v(xcore.xvco.vpd)",
          "v(xcore.xvco.xbank.bank_sum)", "v(xcore.xbias.gm_source)", "v(xcore.xvco.xtune.vtoi_source)",
          "v(xcore.xmonitor.vctrl_sample)"]

# Lock points of the loop bench at N = 16, schematic, sign-off run of commit 1cb622b
LOCK_POINTS = {"tt": (34, 32, 1.0177), "ss": (66, 58, 1.0316), "ff": (18, 23, 1.1210)}


class ImpedanceError(RuntimeError):
    """A run or a table that gives no usable impedance."""


def log(text):
    print(text, flush=True)


def reduced_core(folder):
    """pll_core without its divider, so that div_clk becomes a port that the deck holds low."""
    text = (ROOT / "spice" / "pll_core.spice").read_text()
    text, dropped = re.subn(r"(?m)^xdiv .*\n", "", text)
    text, named = re.subn(r"(?m)^(\.subckt|\.ends) pll_core\b", rf"\1 {CORE}", text)
    if (dropped, named) != (1, 2):
        raise ImpedanceError("spice/pll_core.spice has no single xdiv line or no .subckt pll_core")
    path = Path(folder) / f"{CORE}.spice"
    path.write_text(text)
    return path


def controls(band, code):
    """Static levels on the core's inputs in lock between detector pulses."""
    levels = {"ref_clk": 0, "div_clk": 0, "enable": 1, "hold": 0, "hold_sel1": 0, "hold_sel0": 0, "step_up": 0,
              "step_down": 0, "sense_short": 1, "sense_hold": 0, "trim_range": 0}
    levels |= {f"band{bit}": (band >> bit) & 1 for bit in range(7)}
    levels |= {f"trim{bit}": (TRIM_CODE >> bit) & 1 for bit in range(4)}
    levels |= {f"cp{bit}": (code >> bit) & 1 for bit in range(PUMP_BITS)}
    levels |= {f"n{bit}": (TARGET_N >> bit) & 1 for bit in range(5)}
    return [f"vc_{net} {net} 0 {'{vdd}' if level else 0}" for net, level in levels.items()]


def deck(includes, core, band, code, vctrl, vdd, presets=(), method="", title="core impedance at vctrl"):
    """The .ac deck of the core at its lock point with a 1 A probe current into vctrl.

    vctrl takes its DC level from a source through 1 MH, which the reader removes again. The pump is
    enabled with up and dn low, as between detector pulses, and the filter's hold is low.
    """
    if not 0 <= code < 2 ** PUMP_BITS or not 0 <= band < 128:
        raise ImpedanceError(f"band {band} or pump code {code} is out of range")
    ports = ("ref_clk enable hold hold_sel1 hold_sel0 step_up step_down sense_short sense_hold "
             "band6 band5 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 trim_range "
             "cp5 cp4 cp3 cp2 cp1 cp0 n4 n3 n2 n1 n0 "
             "clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_clk vctrl_high vctrl_low vdd 0")
    lines = [title, *includes, f'.include "{core}"', "", "vdd vdd 0 {vdd}", *controls(band, code),
             f"xcore {ports} {CORE}",
             *[f"xload{phase} clk{phase} 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 mult=1" for phase in range(8)]]

    # DC level through the feed inductor, probe current on top
    lines += [f"vfeed feed 0 {vctrl:.5f}", f"lfeed feed xcore.vctrl {FEED_HENRY:.3e}", "iprobe 0 xcore.vctrl dc 0 ac 1"]

    # Steer the operating point to the working state and the idle detector
    lines += [".nodeset v(xcore.xpfd.state_up)=0 v(xcore.xpfd.state_dn)=0 v(xcore.up)=0 v(xcore.dn)=0",
              f".nodeset v(xcore.vddr)={vdd - 0.05:.3f} v(xcore.xvco.xtune.vtoi_source)={max(vctrl - 0.6, 0.1):.3f}",
              f".nodeset v(xcore.xfilter.zero)={vctrl:.5f} v(xcore.xmonitor.vctrl_sample)={vctrl:.5f}",
              *presets]
    # A 1 GOhm shunt on every node adds 30 nS at vctrl through the pump's inner nodes, so it is only a fallback
    lines += ["", f".options {method}", ".control", "set wr_singlescale", "set wr_vecnames", "op",
              *[f"print {probe}" for probe in PROBES], f"ac {SWEEP}",
              "let zr = real(v(xcore.vctrl))", "let zi = imag(v(xcore.vctrl))", "wrdata impedance.txt zr zi",
              ".endc", ".end", ""]
    return "\n".join(lines)


def printed(output, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise ImpedanceError(f"the run printed {len(found)} values of {name}")
    return float(found[0])


def working(values, vctrl, vdd):
    """Reasons why an operating point is not the loop's own state between pulses, if any."""
    reasons = []
    if abs(values["v(xcore.vctrl)"] - vctrl) > 1e-3:
        reasons.append(f"vctrl at {values['v(xcore.vctrl)']:.4f} V")
    if abs(values["v(xcore.vcm)"] - vdd / 2) > 0.02:
        reasons.append(f"vcm at {values['v(xcore.vcm)']:.3f} V")
    if max(values["v(xcore.up)"], values["v(xcore.dn)"]) > 0.1 * vdd:
        reasons.append("the detector is not idle")
    if values["v(xcore.xvco.xbank.bank_sum)"] < 0.2 or values["v(xcore.xbias.gm_source)"] < 0.03:
        reasons.append("the band bank or the constant-gm core is off")
    if not 0 < values["v(xcore.xvco.xtune.vtoi_source)"] < vctrl:
        reasons.append("the V-to-I is off")
    if abs(values["v(xcore.xmonitor.vctrl_sample)"] - vctrl) > 0.01:
        reasons.append("the monitor's sample node is away from vctrl")
    return reasons


def read_table(path, low_hz=1e3, high_hz=1e9):
    """Frequencies and complex impedance from a table of frequency, zr and zi, with # comment lines."""
    path = Path(path)
    if not path.exists():
        raise ImpedanceError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != ["frequency", "zr", "zi"]:
        raise ImpedanceError(f"{path} does not hold frequency, zr and zi")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise ImpedanceError(f"{path} is garbled: {error}") from None
    if table.ndim != 2 or table.shape[0] < 20 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ImpedanceError(f"{path} holds no usable table")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] > low_hz * 1.001 or frequency[-1] < high_hz * 0.999:
        raise ImpedanceError(f"{path} does not sweep {low_hz:.0e} to {high_hz:.0e} Hz upward")
    impedance = table[:, 1] + 1j * table[:, 2]
    if np.any(impedance.imag >= 0) or np.any(impedance.real < 0):
        raise ImpedanceError(f"{path} holds an impedance that is not capacitive and passive")
    return frequency, impedance


def write_table(path, frequency, impedance, title):
    """Write a table that read_table takes back, its first line naming where it came from."""
    rows = [f"# {title}", "frequency zr zi"]
    rows += [f"{hertz:.6e} {value.real:.6e} {value.imag:.6e}" for hertz, value in zip(frequency, impedance)]
    Path(path).write_text("\n".join(rows) + "\n")


def run(folder, name, text):
    """Run one deck in its folder and return its output."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | ({} if os.environ.get("SIGNOFF_DIR") else {"SPICE_USERINIT_DIR": str(folder)}))
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line for line in output.split("\n")
           if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation(s) aborted" in line.lower()]
    if done.returncode or bad:
        raise ImpedanceError(f"ngspice failed on {name}: {(bad or [output[-400:]])[0].strip()}")
    return output


def core_impedance(includes, folder, vdd, band, code, vctrl, presets=()):
    """Frequencies and complex impedance at vctrl of the core less its divider, at a lock point.

    includes are the .include lines of the models, the leaf cells and the upper levels; presets are more
    .nodeset lines for the operating point. The feed inductor is removed from the result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    core = reduced_core(folder)
    (folder / "impedance.txt").unlink(missing_ok=True)
    for method in METHODS:
        output = run(folder, "impedance", deck(includes, core, band, code, vctrl, vdd, presets, method))
        values = {probe: printed(output, probe) for probe in PROBES}
        reasons = working(values, vctrl, vdd)
        if not reasons:
            break
        log(f"  impedance: operating point with '{method or 'defaults'}' is off: {', '.join(reasons)}")
    else:
        raise ImpedanceError("no operating-point method reached the loop's state between pulses")
    log("operating point: " + ", ".join(f"{probe} {value:.4f}" for probe, value in values.items()))

    # Remove the feed inductor
    path = folder / "impedance.txt"
    if not path.exists():
        raise ImpedanceError("ngspice wrote no impedance table")
    frequency, measured = read_table(path)
    omega = 2 * np.pi * frequency
    impedance = 1 / (1 / measured - 1 / (1j * omega * FEED_HENRY))
    return frequency, impedance


def beyond_filter(frequency, impedance, r_ohm, c1_f, c2_f, at_hz=2e6):
    """Admittance at vctrl beyond the filter cell's R, C1 and C2 at one frequency, as a capacitance in
    farads and a conductance in siemens."""
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ImpedanceError(f"the table does not reach {at_hz:.3g} Hz")
    s = 2j * np.pi * frequency
    beyond = 1 / impedance - s * c2_f - s * c1_f / (1 + s * r_ohm * c1_f)
    scale = np.log(frequency)
    beyond = np.interp(np.log(at_hz), scale, beyond.real) + 1j * np.interp(np.log(at_hz), scale, beyond.imag)
    return float(beyond.imag / (2 * np.pi * at_hz)), float(beyond.real)


def includes_standalone(corner, folder):
    """The include lines of a standalone run at a corner, as the loop bench writes them."""
    import run_deck
    table = run_deck.corners()[corner]
    header = Path(folder) / "header.spice"
    header.write_text(run_deck.header(table))
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    netlist = ROOT / "build" / "leaf_cells.spice"
    if not netlist.exists():
        raise ImpedanceError("build/leaf_cells.spice is missing: run make netlist first")
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "spice" / (level + ".spice")}"' for level in UPPER]
    return lines, float(table["vdd"])


def main():
    parser = argparse.ArgumentParser(description="Impedance at vctrl of the core at a lock point")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--code", type=int, default=None)
    parser.add_argument("--vctrl", type=float, default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--table", default=None, help="also write the table here")
    args = parser.parse_args()
    band, code, vctrl = LOCK_POINTS.get(args.corner, (None, None, None))
    band = args.band if args.band is not None else band
    code = args.code if args.code is not None else code
    vctrl = args.vctrl if args.vctrl is not None else vctrl
    if None in (band, code, vctrl):
        parser.error(f"no lock point is known at {args.corner}: give --band, --code and --vctrl")
    folder = Path(args.out).resolve() if args.out else ROOT / "build" / "runs" / f"impedance-{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()
    try:
        includes, vdd = includes_standalone(args.corner, folder)
        frequency, impedance = core_impedance(includes, folder, vdd, band, code, vctrl)
    except ImpedanceError as error:
        print(f"impedance bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for hertz in (1e5, 1e6, 2e6, 1e7, 2e7):
        index = int(np.argmin(np.abs(np.log(frequency / hertz))))
        log(f"z_{frequency[index] / 1e6:.3g}mhz_ohm = {abs(impedance[index]):.1f} at "
            f"{np.degrees(np.angle(impedance[index])):.1f} deg")

    # Fit R, C1, C2 and one more branch
    from pll import model
    network = model.fit_network(frequency, impedance, extra=1)
    (branch_r, branch_c), = network["branches"]
    error = model.impedance_error_pct(model.Loop(1.0, 1.0, 1.0, n=1, **network), frequency, impedance)
    log(f"fit_r_kohm = {network['r_ohm'] / 1e3:.3f}")
    log(f"fit_c1_pf = {network['c1_f'] * 1e12:.3f}")
    log(f"fit_c2_pf = {network['c2_f'] * 1e12:.4f}")
    log(f"fit_branch_r_kohm = {branch_r / 1e3:.2f}")
    log(f"fit_branch_c_pf = {branch_c * 1e12:.4f}")
    log(f"fit_error_pct = {error:.3f} (100 kHz to 20 MHz)")
    if args.table:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        write_table(args.table, frequency, impedance,
                    f"benches/impedance.py --corner {args.corner} on commit {commit}, schematic, band {band}, "
                    f"cp_code {code}, vctrl {vctrl:.4f} V, pump enabled and idle, hold low, ref_clk low")
        log(f"table written to {args.table}")
    log(f"bench_wall_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    main()
