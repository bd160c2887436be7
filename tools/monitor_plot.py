#!/usr/bin/env python3
"""Rising trip against hysteresis of the rail monitor over its mismatch samples, from one `signoff run`."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")
TRIP = (600, 760)
HYSTERESIS = (50, 150)


def samples(run):
    """{corner: [(trip_rise_mv, hysteresis_mv)]} from every monitor run folder."""
    found = {}
    folders = sorted((run / "spec" / "monitor").glob("*"))
    if not folders:
        raise SystemExit(f"{run}: no monitor runs")
    for folder in folders:
        corner = next((corner for corner in CORNERS if folder.name == corner or folder.name.startswith(corner + "_")), None)
        log = folder / "post.log"
        if corner is None or not log.is_file():
            continue
        values = dict(re.findall(r"(?m)^(trip_rise_mv|hysteresis_mv) = ([-+0-9.eE]+)$", log.read_text()))
        if len(values) != 2:
            raise SystemExit(f"{log}: no trip_rise_mv and hysteresis_mv")
        found.setdefault(corner, []).append((float(values["trip_rise_mv"]), float(values["hysteresis_mv"])))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/piekick")
    parser.add_argument("--out", default="doc/monitor_spread.png")
    arguments = parser.parse_args()
    found = samples(ROOT / arguments.run)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.6))
    axis.add_patch(plt.Rectangle((TRIP[0], HYSTERESIS[0]), TRIP[1] - TRIP[0], HYSTERESIS[1] - HYSTERESIS[0],
                                 fill=False, linestyle="--", color="grey", label="limits"))
    for corner, marker in zip(CORNERS, ("o", "v", "^")):
        points = found.get(corner, [])
        axis.plot([trip for trip, _ in points], [hysteresis for _, hysteresis in points], marker, markersize=4,
                  linestyle="none", label=f"{corner} ({len(points)} runs)")
    axis.set_xlabel("rising trip (mV)")
    axis.set_ylabel("hysteresis (mV)")
    axis.set_title("Rail monitor over mismatch samples, 0 and 70 C (monitor bench)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / arguments.out, dpi=80)
    for corner, points in found.items():
        trips = [trip for trip, _ in points]
        widths = [hysteresis for _, hysteresis in points]
        print(f"{corner}: {len(points)} runs, trip {min(trips):.4g} to {max(trips):.4g} mV, "
              f"hysteresis {min(widths):.4g} to {max(widths):.4g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
