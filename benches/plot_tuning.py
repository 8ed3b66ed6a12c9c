"""Oscillator tuning curves"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POINT = re.compile(r"^band(\d+) vctrl=([\d.]+) freq_mhz = ([\d.eE+-]+)\s*$")


def read_points(log):
    """Frequency of each coarse band and vctrl from a bands run log."""
    points = {}
    for line in log.read_text().splitlines():
        match = POINT.match(line.strip())
        if match:
            band, vctrl, freq = int(match[1]), float(match[2]), float(match[3])
            points.setdefault(band, {})[vctrl] = freq
    if not points:
        raise SystemExit(f"no band points in {log}")
    incomplete = [band for band, curve in points.items() if len(curve) < 2]
    if incomplete:
        raise SystemExit(f"bands {incomplete} have fewer than two points in {log}")
    return points


def main():
    parser = argparse.ArgumentParser(description="Plot the oscillator tuning curves of one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    log = ROOT / "build" / "runs" / f"vco_bands-{args.corner}" / "run.log"
    if not log.exists():
        raise SystemExit(f"{log} is missing: run the bands bench at {args.corner} first")
    points = read_points(log)

    # Print the middle of each coarse band
    for band in sorted(points):
        curve = points[band]
        middle = curve.get(0.9)
        if middle is not None:
            print(f"band{band}_mhz = {middle:.1f}")

    # Overlap of adjacent coarse bands that reach into 600 to 800 MHz
    overlaps = []
    for band in sorted(points)[:-1]:
        lower, upper = points[band], points.get(band + 1)
        if upper is None or 0.5 not in upper or 1.3 not in lower:
            continue
        if lower[1.3] >= 600 and upper[0.5] <= 800:
            overlaps.append((lower[1.3] - upper[0.5]) / upper[0.5] * 100)
    if not overlaps:
        raise SystemExit("no adjacent bands reach into 600 to 800 MHz")
    print(f"overlap_min_600_800_pct = {min(overlaps):.2f}")

    # Draw one curve per coarse band
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in sorted(points):
        curve = sorted(points[band].items())
        axes.plot([v for v, _ in curve], [f for _, f in curve], color="tab:blue", linewidth=0.8)
    axes.axhspan(600, 800, color="tab:green", alpha=0.12)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Coarse bands, band[1:0] = 10, {args.corner}")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    out = Path(args.out) if args.out else ROOT / "doc" / "plots" / f"tuning_{args.corner}.png"
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
