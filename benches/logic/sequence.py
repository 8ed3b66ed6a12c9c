#!/usr/bin/env python3
"""Sequence run of pll_ctrl"""

import argparse
import dataclasses
import json
import math
import os
import sys
import time
import tomllib
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, Timer

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (str(HERE), str(ROOT)):
    if folder not in sys.path:
        sys.path.insert(0, folder)

from core import Core, now_seconds, read, start_reference, wait_for  # noqa: E402
from pll import oscillator  # noqa: E402

RTL = ROOT / "rtl" / "pll_ctrl.sv"
CASES_FILE = ROOT / "tests" / "cases" / "logic_cases.toml"
SETUP_VARIABLE = "SEQUENCE_SETUP"
RESULT_NAME = "sequence.json"
RESET_N = 16
ADDR_DIVIDE = 1
STEP_NAMES = ("idle", "bias", "band settle", "band count", "Kvco settle", "Kvco count", "Kvco divide",
              "trim settle", "trim count", "acquire", "lock detect", "locked")
LOCK_LIMIT_US = 400.0
SEED = 20261223


class SequenceError(Exception):
    pass


def bench_loop():
    """Filter, detector and hold gate of the logic bench."""
    with open(CASES_FILE, "rb") as handle:
        return dict(tomllib.load(handle)["loop"])


def run_sequence(model, n, folder, loop=None, temperature=oscillator.ROOM, limit_us=LOCK_LIMIT_US):
    """Run pll_ctrl from reset to locked around an oscillator model in Icarus.

    model is a pll.oscillator.Oscillator and n the divide ratio. loop overrides entries of the logic
    bench's loop table (resistance, c1, gate_share, phase_offset, bank_filter_tau). The run builds and simulates in
    folder. Returns the time from the release of reset to locked in microseconds with the codes in
    force then, and the time each step began. Raises SequenceError when the run cannot finish or does
    not lock within limit_us.
    """
    from cocotb_tools.runner import get_runner

    if not isinstance(model, oscillator.Oscillator):
        raise SequenceError(f"the oscillator must be a pll.oscillator.Oscillator, not {type(model).__name__}")
    if not 12 <= n <= 16:
        raise SequenceError(f"N = {n} is outside 12 to 16")
    settings = bench_loop()
    unknown = set(loop or {}) - set(settings)
    if unknown:
        raise SequenceError(f"unknown loop entries {sorted(unknown)}")
    settings.update(loop or {})
    tau = settings["bank_filter_tau"]
    if not (isinstance(tau, (int, float)) and math.isfinite(tau) and tau > 0):
        raise SequenceError(f"bank_filter_tau must be a positive time in seconds, got {tau!r}")

    # Hand the run its oscillator and loop through a file
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setup = folder / "setup.json"
    result_path = folder / RESULT_NAME
    result_path.unlink(missing_ok=True)
    setup.write_text(json.dumps({
        "oscillator": dataclasses.asdict(model), "n": n, "loop": settings,
        "temperature": temperature, "limit_us": limit_us, "result": str(result_path)}, indent=1))

    # Build and run in Icarus. The runner exits when the run's own test fails, so that exit is
    # caught here and the run's record gives the reason.
    runner = get_runner("icarus")
    failure = None
    try:
        runner.build(sources=[RTL], hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=folder / "build.log")
        runner.test(test_module="sequence", hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(folder / "results.xml"), seed=SEED,
                    timescale=("1ns", "1ps"), log_file=folder / "simulation.log",
                    extra_env={SETUP_VARIABLE: str(setup)})
    except (Exception, SystemExit) as error:
        failure = error

    # Read the run's own record
    if not result_path.exists():
        raise SequenceError(f"the run wrote no result ({failure!r}, see {folder})")
    try:
        result = json.loads(result_path.read_text())
    except json.JSONDecodeError as error:
        raise SequenceError(f"unreadable result {result_path}: {error}") from error
    if result.get("error"):
        raise SequenceError(result["error"])
    if failure is not None:
        raise SequenceError(f"Icarus run failed: {failure!r} (see {folder})")
    return result


def oscillator_from(values):
    values = dict(values)
    for name in ("trim_gain_low", "trim_gain_high"):
        values[name] = tuple(values[name])
    return oscillator.Oscillator(**values)


@cocotb.test()
async def sequence_run(dut):
    setup = json.loads(Path(os.environ[SETUP_VARIABLE]).read_text())
    result_path = Path(setup["result"])
    try:
        result = await run_in_simulator(dut, setup)
    except Exception as error:
        result_path.write_text(json.dumps({"error": f"{type(error).__name__}: {error}"}))
        raise
    result_path.write_text(json.dumps(result, indent=1))
    assert not result.get("error"), result.get("error")


async def run_in_simulator(dut, setup):
    model = oscillator_from(setup["oscillator"])
    n = setup["n"]
    wall = time.monotonic()

    # Start the reference and the core with reset low
    await start_reference(dut)
    core = Core(dut, model, setup["loop"], now_seconds(), setup["temperature"])
    cocotb.start_soon(core.run())
    await Timer(105, "ns")

    # Release reset and write N before the bias wait ends
    core.clear_edges()
    dut.rst_n.value = 1
    released = now_seconds()
    steps = {}
    cocotb.start_soon(watch_steps(dut, released, steps))
    for _ in range(4):
        await FallingEdge(dut.ref_clk)
    if n != RESET_N:
        dut.cfg_addr.value = ADDR_DIVIDE
        dut.cfg_wdata.value = n
        dut.cfg_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.cfg_we.value = 0
    await Timer(1, "ns")
    if read(dut.div_n) != n:
        return {"error": f"div_n reads {read(dut.div_n)} after writing {n}"}

    # Wait for lock and take the codes in force then
    if not await wait_for(dut.locked, 1, setup["limit_us"] - (now_seconds() - released) * 1e6):
        last = max(steps.items(), key=lambda item: item[1])[0] if steps else "none"
        return {"error": f"no lock within {setup['limit_us']:.0f} us of reset at N = {n} "
                         f"(last step {last}, band {read(dut.band)}, trim {read(dut.trim)})"}
    await ReadOnly()
    lock_time_us = (now_seconds() - released) * 1e6
    codes = {name: read(getattr(dut, name)) for name in
             ("band", "cp_code", "trim", "trim_range", "cal_fail", "trim_saturated")}
    if any(value is None for value in codes.values()):
        return {"error": f"unknown codes at lock: {codes}"}
    if core.illegal:
        return {"error": "step_up and step_down asserted together"}
    return {"n": n, "lock_time_us": round(lock_time_us, 4), **codes,
            "cal_fail": bool(codes["cal_fail"]), "trim_saturated": bool(codes["trim_saturated"]),
            "steps_us": steps, "wall_s": round(time.monotonic() - wall, 1)}


async def watch_steps(dut, released, steps):
    """Record when each step is first entered, in microseconds from the release of reset."""
    while True:
        await dut.step.value_change
        await ReadOnly()
        step = read(dut.step)
        if step is not None and step < len(STEP_NAMES):
            name = STEP_NAMES[step]
            steps.setdefault(name, round((now_seconds() - released) * 1e6, 4))


def main():
    parser = argparse.ArgumentParser(description="Run pll_ctrl from reset to lock around an oscillator model")
    parser.add_argument("oscillator", help="oscillator file, as tests/cases/logic_oscillator_tt.toml")
    parser.add_argument("--n", type=int, action="append", help="divide ratio, repeatable (default 12 and 16)")
    parser.add_argument("--scale", type=float, help="scale the band law's frequencies")
    parser.add_argument("--null-gain", type=float, help="replace the null gain")
    parser.add_argument("--temperature", type=float, default=oscillator.ROOM)
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "sequence"))
    arguments = parser.parse_args()

    model = oscillator.load(arguments.oscillator)
    changes = {}
    if arguments.scale is not None:
        changes["scale"] = arguments.scale
    if arguments.null_gain is not None:
        changes["null_gain"] = arguments.null_gain
    model = model.with_changes(**changes)
    status = 0
    for n in arguments.n or [12, 16]:
        print(f"sequence: {model.corner} at N = {n}", flush=True)
        started = time.monotonic()
        try:
            result = run_sequence(model, n, Path(arguments.out) / f"{model.corner}-n{n}",
                                  temperature=arguments.temperature)
        except SequenceError as error:
            print(f"sequence: N = {n} failed: {error}", flush=True)
            status = 1
            continue
        for name in ("lock_time_us", "band", "cp_code", "trim", "trim_range", "cal_fail", "trim_saturated"):
            print(f"{name}_n{n} = {int(result[name]) if isinstance(result[name], bool) else result[name]}")
        steps = ", ".join(f"{name} {time_us:.1f}" for name, time_us in result["steps_us"].items())
        print(f"sequence: steps began at (us) {steps}")
        print(f"sequence: N = {n} took {time.monotonic() - started:.1f} s", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
