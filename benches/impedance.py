"""Impedance at vctrl"""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from core_runs import (  # noqa: E402
    LOAD_FARAD, PUMP_BITS, TARGET_N, BenchError, Setting, bias_state, log, pump_code_nets)
from pll import model  # noqa: E402

FEED_HENRY = 1e6
SWEEP = "dec 20 1k 1g"
TRIM_CODE = 8
CORE = "pll_core_impedance"
METHODS = ["", "rshunt=1e9", "rshunt=1e9 gminsteps=0 srcsteps=20"]
PROBES = ["v(xcore.vctrl)", "v(xcore.vcm)", "v(xcore.up)", "v(xcore.dn)", "v(xcore.vddr)", "v(xcore.xvco.vpd)",
          "v(xcore.xvco.xbank.bank_sum)", "v(xcore.xbias.gm_source)", "v(xcore.xvco.xtune.vtoi_source)",
          "v(xcore.xmonitor.follow_vctrl_low)", "v(xcore.xmonitor.follow_vctrl_high)"]
FIT_LIMIT_PCT = 5.0
FOLLOWER_VGS_V = 0.1


class ImpedanceError(BenchError):
    """A run or a table that gives no usable impedance."""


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
             f"{pump_code_nets()} n4 n3 n2 n1 n0 "
             "clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_clk vctrl_high vctrl_low vdd 0")
    lines = [title, *includes, f'.include "{core}"', "", "vdd vdd 0 {vdd}", *controls(band, code),
             f"xcore {ports} {CORE}",
             *[f"xload{phase} clk{phase} 0 sky130_fd_pr__cap_mim_m3_1 {LOAD_FARAD} mult=1" for phase in range(8)]]

    # DC level through the feed inductor, probe current on top
    lines += [f"vfeed feed 0 {vctrl:.5f}", f"lfeed feed xcore.vctrl {FEED_HENRY:.3e}", "iprobe 0 xcore.vctrl dc 0 ac 1"]

    # Steer the operating point to the working state and the idle detector
    lines += [".nodeset v(xcore.xpfd.state_up)=0 v(xcore.xpfd.state_dn)=0 v(xcore.up)=0 v(xcore.dn)=0",
              f".nodeset v(xcore.vddr)={vdd - 0.05:.3f} v(xcore.xvco.xtune.vtoi_source)={max(vctrl - 0.6, 0.1):.3f}",
              f".nodeset v(xcore.xfilter.zero)={vctrl:.5f}",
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
    # The window monitor's source followers sit a Vgs above and below vctrl while they conduct
    if not (values["v(xcore.xmonitor.follow_vctrl_low)"] - vctrl > FOLLOWER_VGS_V
            and vctrl - values["v(xcore.xmonitor.follow_vctrl_high)"] > FOLLOWER_VGS_V):
        reasons.append("the monitor's followers are off")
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


def core_impedance(setting, band, code, vctrl, presets=()):
    """Frequencies and complex impedance at vctrl of the core less its divider, at a lock point.

    The deck runs in the setting's folder with its includes. presets are more .nodeset lines for the
    operating point, after the bias cell's own. The feed inductor is removed from the result.
    """
    core = reduced_core(setting.folder)
    path = setting.folder / "impedance.txt"
    presets = [*bias_state(setting), *presets]
    for method in METHODS:
        path.unlink(missing_ok=True)
        (setting.folder / "impedance.sp").write_text(deck(setting.includes(), core, band, code, vctrl, setting.vdd,
                                                          presets, method))
        output, _ = setting.run_text("impedance")
        values = {probe: printed(output, probe) for probe in PROBES}
        reasons = working(values, vctrl, setting.vdd)
        if not reasons:
            break
        log(f"  impedance: operating point with '{method or 'defaults'}' is off: {', '.join(reasons)}")
    else:
        raise ImpedanceError("no operating-point method reached the loop's state between pulses")
    log("operating point: " + ", ".join(f"{probe} {value:.4f}" for probe, value in values.items()))

    # Remove the feed inductor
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


def fitted(frequency, impedance, low_hz=10e3, high_hz=200e6):
    """The filter's R, C1 and C2 and one more RC branch fitted to the impedance, or the three alone when the
    branch's corner falls outside the fitted band.

    Such a branch is either a plain capacitance, which C2 takes up, or a conductance too small to matter,
    and its time constant (up to 1e10 s) leaves the loop model's time-domain modes ill-conditioned.
    """
    network = model.fit_network(frequency, impedance, extra=1, low_hz=low_hz, high_hz=high_hz)
    for name, (r, c) in (("extra branch", network["branches"][0]), ("filter's R and C1", (network["r_ohm"],
                                                                                         network["c1_f"]))):
        corner = 1 / (2 * np.pi * r * c)
        if not low_hz <= corner <= high_hz:
            # At tt the fit once gave the filter's own R and C1 to the extra branch and 36 MOhm with 4.4 mF
            # to the filter, whose slow pole then read 1.6e5 s
            log(f"impedance fit: the {name} ({r:.3g} Ohm, {c:.3g} F) has its corner at {corner:.3g} Hz, outside "
                f"the fitted band, so the fit is repeated without the extra branch")
            return model.fit_network(frequency, impedance, extra=0, low_hz=low_hz, high_hz=high_hz)
    return network


def loop_network(setting, band, code, vctrl, filter_rc):
    """The impedance at vctrl at a lock point, fitted as the filter cell's R, C1 and C2 and one more RC
    branch, as keyword arguments of model.Loop. filter_rc holds R, C1 and C2 of the filter cell alone.
    Prints the capacitance beyond the filter cell at 2 MHz and the fit's worst misfit, which must stay
    under 5 % from 100 kHz to 20 MHz."""
    log(f"impedance at vctrl: band {band}, cp_code {code}, vctrl {vctrl:.4f} V")
    frequency, impedance = core_impedance(setting, band, code, vctrl)
    network = fitted(frequency, impedance)
    error = model.impedance_error_pct(model.Loop(1.0, 1.0, 1.0, n=1, **network), frequency, impedance)
    extra_f, extra_s = beyond_filter(frequency, impedance, *filter_rc)
    branches = ", ".join(f"{r / 1e3:.2f} kOhm and {c * 1e12:.4f} pF" for r, c in network["branches"]) or "none"
    log(f"impedance fit: R {network['r_ohm'] / 1e3:.3f} kOhm, C1 {network['c1_f'] * 1e12:.3f} pF, "
        f"C2 {network['c2_f'] * 1e12:.4f} pF, extra branch {branches}; "
        f"{extra_s * 1e6:.3f} uS beyond the filter cell at 2 MHz")
    log(f"impedance_c2_extra_ff = {extra_f * 1e15:.1f}")
    log(f"impedance_fit_error_pct = {error:.3f}")
    if not error < FIT_LIMIT_PCT:
        raise ImpedanceError(f"the fitted network misses the impedance at vctrl by {error:.2f} %, "
                             f"{FIT_LIMIT_PCT:g} % allowed")
    return network


def main():
    parser = argparse.ArgumentParser(description="Impedance at vctrl of the core at a lock point")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--out", default=None)
    parser.add_argument("--table", default=None, help="also write the table here")
    args = parser.parse_args()
    began = time.time()
    try:
        setting = Setting(args.corner, [], args.out or ROOT / "build" / "runs" / f"impedance-{args.corner}")
        frequency, impedance = core_impedance(setting, args.band, args.code, args.vctrl)
    except BenchError as error:
        print(f"impedance bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for hertz in (1e5, 1e6, 2e6, 1e7, 2e7):
        index = int(np.argmin(np.abs(np.log(frequency / hertz))))
        log(f"z_{frequency[index] / 1e6:.3g}mhz_ohm = {abs(impedance[index]):.1f} at "
            f"{np.degrees(np.angle(impedance[index])):.1f} deg")

    # Fit R, C1, C2 and one more branch
    network = fitted(frequency, impedance)
    error = model.impedance_error_pct(model.Loop(1.0, 1.0, 1.0, n=1, **network), frequency, impedance)
    log(f"fit_r_kohm = {network['r_ohm'] / 1e3:.3f}")
    log(f"fit_c1_pf = {network['c1_f'] * 1e12:.3f}")
    log(f"fit_c2_pf = {network['c2_f'] * 1e12:.4f}")
    for number, (branch_r, branch_c) in enumerate(network["branches"], start=1):
        log(f"fit_branch{number}_r_kohm = {branch_r / 1e3:.2f}")
        log(f"fit_branch{number}_c_pf = {branch_c * 1e12:.4f}")
    log(f"fit_error_pct = {error:.3f} (100 kHz to 20 MHz)")
    if args.table:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        write_table(args.table, frequency, impedance,
                    f"benches/impedance.py --corner {args.corner} on commit {commit}, schematic, band {args.band}, "
                    f"cp_code {args.code}, vctrl {args.vctrl:.4f} V, pump enabled and idle, hold low, ref_clk low")
        log(f"table written to {args.table}")
    log(f"bench_cpu_s = {setting.cpu_s:.1f}")
    log(f"bench_wall_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    main()
