"""Block bench runner"""
import argparse
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"


# Crossings that the specification's ranges allow, outside the sign-off corners
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40},
    {"name": "ff_hot", "process": "ff", "vdd": 1.71, "temp": 125},
    {"name": "ff_hot_high", "process": "ff", "vdd": 1.89, "temp": 125},
    {"name": "ss_passive_low", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_passive_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot_passive_low", "process": "ff", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"},
]


def corners():
    """Corners of the specification and the crossings, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"] + CROSSINGS}


def model_lines(corner):
    """Kit model cards of one corner, with the passive corner swapped in."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    text = (folder / "sky130.lib.spice").read_text()
    start = text.index(f"\n.lib {corner['process']}\n")
    body = text[start:text.index(".endl", start)].split("\n")[2:]
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    lines = []
    for line in body:
        if not line.startswith("."):
            continue
        if line.startswith(".include "):
            name = line.split()[1]
            if res != "typical":
                name = name.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
                name = name.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
            line = f".include {folder / name}"
        lines.append(line)
    return lines


def header(corner):
    """Models, temperature and supply of one corner."""
    lines = model_lines(corner)
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def prepare(folder, corner):
    """Write header.spice and cells.spice into a run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    cells = ROOT / "build" / "cells.spice"
    if not cells.exists():
        raise SystemExit("build/cells.spice is missing: run make netlist first")
    (folder / "cells.spice").write_text(cells.read_text())
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def main():
    parser = argparse.ArgumentParser(description="Run a block bench at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    corner = corners()[args.corner]
    deck = Path(args.deck).resolve()
    folder = Path(args.out) if args.out else ROOT / "build" / "runs" / f"{deck.stem}-{args.corner}"
    prepare(folder, corner)
    (folder / "deck.sp").write_text(deck.read_text())

    # Run in the bench's own folder so that relative includes resolve there
    began = time.time()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    print(done.stdout)
    usage = os.times()
    print(f"cpu_s = {usage.children_user + usage.children_system:.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode or bad:
        print("\n".join(bad[:5]) or done.stderr[-2000:], file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
