#!/usr/bin/env python3
"""Logic bench of pll_ctrl"""

import argparse
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pll_ctrl.sv"
BENCH = ROOT / "benches" / "logic"
CASES_FILE = ROOT / "tests" / "cases" / "logic_cases.toml"
# Six workers leave the longest case, a temperature ramp of 6.3 ms, alone on one: the bench starts last in a sign-off
# pass, where it took 4.8 minutes on two workers while the cores stood idle (clean run of commit ff706e1),
# against 2.4 minutes on six workers alone, with the same verdicts and one relock time 0.1 us later
WORKERS = 6
SEED = 20261222

# Simulated time of each kind of case in microseconds, to share the cases between workers
WEIGHT_US = {
    "lock": 260, "trim": 180, "trim_end": 180, "trim_bottom": 180, "slip": 250, "ramp": 3300, "c_avg": 21,
    "no_band": 77, "track_end": 820, "kvco": 60, "relock": 700, "registers": 2,
    "reset_steps": 1150, "range": 260, "range_override": 80,
}


class BenchError(Exception):
    pass


def check_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tool: {', '.join(missing)}")
    for module in ("cocotb", "cocotb_tools"):
        if importlib.util.find_spec(module) is None:
            raise BenchError(f"missing Python package: {module}")


def run_reset_test(build):
    """Run the reset test in Icarus and return the count of unknown output bits."""
    image = build / "reset_test.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(BENCH / "reset_test.sv"), str(RTL)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{compile_run.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    if simulation.returncode != 0:
        raise BenchError(f"reset test failed to run:\n{simulation.stdout}{simulation.stderr}")
    counts = re.findall(r"^unknown_outputs = (\d+)$", simulation.stdout, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"reset test printed no count:\n{simulation.stdout}")
    return int(counts[0])


def share_cases(cases, workers=WORKERS):
    """Split the cases between the workers, longest first."""
    loads = [0] * workers
    groups = [[] for _ in range(workers)]
    for case in sorted(cases, key=lambda case: -WEIGHT_US[case["kind"]]):
        worker = loads.index(min(loads))
        groups[worker].append(case["name"])
        loads[worker] += WEIGHT_US[case["kind"]]
    return [group for group in groups if group]


def run_worker(index, names, build, failures):
    from cocotb_tools.runner import get_runner

    directory = build / f"worker{index}"
    directory.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=[RTL], hdl_toplevel="pll_ctrl", build_dir=directory / "sim_build",
            timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=directory / "build.log")
        runner.test(
            test_module="test_pll_ctrl", hdl_toplevel="pll_ctrl", build_dir=directory / "sim_build",
            test_dir=directory, results_xml=str(directory / "results.xml"), seed=SEED,
            timescale=("1ns", "1ps"), log_file=directory / "simulation.log",
            extra_env={"LOGIC_CASES": ",".join(names),
                       "LOGIC_RESULTS": str(directory / "results.jsonl")})
    except Exception as error:  # reported by the main thread
        failures.append(f"worker {index}: {error}")


def read_results(path):
    results = []
    if not path.exists():
        return results
    for line in path.read_text().splitlines():
        if line.strip():
            try:
                results.append(json.loads(line))
            except json.JSONDecodeError as error:
                raise BenchError(f"unreadable result line in {path}: {line!r}") from error
    return results


def xml_failures(path):
    """Return the number of tests and of failed tests in a cocotb results file."""
    if not path.exists():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {path}: {error}") from error
    tests = tree.getroot().iter("testcase")
    total = 0
    failed = 0
    for test in tests:
        total += 1
        if test.find("failure") is not None or test.find("error") is not None:
            failed += 1
    return total, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", help="comma-separated case names (default: every case)")
    default_build = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    parser.add_argument("--build", default=str(default_build))
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help=f"Icarus runs side by side (default {WORKERS})")
    parser.add_argument("--require-pass", action="store_true",
                        help="exit with 1 when a case misses, for a fault that the chosen cases must catch")
    arguments = parser.parse_args()

    started = time.monotonic()
    build = Path(arguments.build).resolve()
    try:
        check_tools()
        with open(CASES_FILE, "rb") as handle:
            cases = tomllib.load(handle)["case"]
        if arguments.cases:
            wanted = arguments.cases.split(",")
            unknown = sorted(set(wanted) - {case["name"] for case in cases})
            if unknown:
                raise BenchError(f"no such case: {', '.join(unknown)}")
            cases = [case for case in cases if case["name"] in wanted]

        if build.exists():
            shutil.rmtree(build)
        build.mkdir(parents=True)

        # Run the reset test
        print("logic bench: reset test", flush=True)
        unknown_outputs = run_reset_test(build)
        print(f"logic bench: reset test leaves {unknown_outputs} output bits unknown", flush=True)

        # Run the cases on the workers and report each as it ends
        sys.path.insert(0, str(BENCH))
        if arguments.workers < 1:
            raise BenchError("--workers must be at least 1")
        groups = share_cases(cases, arguments.workers)
        print(f"logic bench: building {RTL.relative_to(ROOT)} for Icarus and running "
              f"{len(cases)} cases on {len(groups)} workers", flush=True)
        worker_errors = []
        threads = [threading.Thread(target=run_worker, args=(index, names, build, worker_errors))
                   for index, names in enumerate(groups)]
        for thread in threads:
            thread.start()
        printed = set()
        while True:
            alive = any(thread.is_alive() for thread in threads)
            results = []
            for index in range(len(groups)):
                results += read_results(build / f"worker{index}" / "results.jsonl")
            for result in results:
                if result["name"] in printed:
                    continue
                printed.add(result["name"])
                seen = len(printed)
                verdict = result["status"]
                if result.get("reasons"):
                    verdict += ": " + "; ".join(result["reasons"])
                timing = f"{result.get('simulated_us', 0):.0f} us in {result.get('wall_s', 0):.1f} s"
                details = ", ".join([f"trim_range {result.get('trim_range', 'unknown')}"] + result.get("notes", []))
                print(f"  [{seen}/{len(cases)}] {result['name']}: {verdict} ({timing}) {details}", flush=True)
            if not alive:
                break
            time.sleep(1.0)
        for thread in threads:
            thread.join()
        if worker_errors:
            raise BenchError("; ".join(worker_errors))

        # Match the records against the simulator's own results
        by_name = {result["name"]: result for result in results}
        missing = [case["name"] for case in cases if case["name"] not in by_name]
        crashed = [name for name, result in by_name.items() if result["status"] == "error"]
        if missing or crashed:
            for name in crashed:
                print(f"logic bench: {name} crashed: {'; '.join(by_name[name]['reasons'])}")
            raise BenchError(f"cases without a result: {', '.join(missing + crashed)} "
                             f"(see {build}/worker*/simulation.log)")
        total = 0
        failed_xml = 0
        for index in range(len(groups)):
            count, failed = xml_failures(build / f"worker{index}" / "results.xml")
            total += count
            failed_xml += failed
        order = {case["name"]: index for index, case in enumerate(cases)}
        misses = sorted((result for result in results if result["status"] != "pass"),
                        key=lambda result: order[result["name"]])
        if total != len(cases) or failed_xml != len(misses):
            raise BenchError(f"simulator reports {total} tests and {failed_xml} failures, "
                             f"the bench {len(cases)} cases and {len(misses)} misses")
    except (BenchError, OSError, subprocess.SubprocessError, tomllib.TOMLDecodeError) as error:
        print(f"logic bench: cannot run: {error}", flush=True)
        return 2

    print(f"logic bench: {len(cases) - len(misses)} of {len(cases)} cases pass "
          f"in {time.monotonic() - started:.0f} s", flush=True)
    for result in misses:
        print(f"  miss: {result['name']}: {'; '.join(result['reasons'])}", flush=True)
    print(f"failures = {len(misses)}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 1 if arguments.require_pass and misses else 0


if __name__ == "__main__":
    sys.exit(main())
