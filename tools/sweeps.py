#!/usr/bin/env python3
"""Start-up model over input and temperature at each corner (make sweeps)."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from piekick import model, model_bench  # noqa: E402
from piekick.post import run_sim  # noqa: E402
from piekick.measure import MeasureError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPERATURES = (0, 27, 70)
INPUTS_MV = tuple(range(50, 201, 10))


def block_runs(corner, temperature, out):
    """The model bench at one corner and temperature, at the corner's 100 mV input."""
    folder = out / f"{corner}_{temperature}"
    _, text = run_sim("model", corner, folder, at=f"temp={temperature}")
    runs = sorted(folder.glob("spec/model/*/parameters.json"))
    if len(runs) != 1:
        raise MeasureError(f"{corner} at {temperature} C: the model bench left {len(runs)} parameter files\n"
                           + text[-4000:])
    return runs[0].parent


def at_input(run, vin):
    """Front end at another input, with the corner's header and netlist, and the model there."""
    where = run / f"vin_{round(vin * 1e3)}mv"
    where.mkdir(exist_ok=True)
    header = model_bench.header_at((run / "header.spice").read_text(), vin)
    (where / "header.spice").write_text(header)
    front = model_bench.frontend(where, str(where / "header.spice"), str(run / "cells.spice"))
    p = model.at_input(model.Parameters.load(run / "parameters.json"), vin, front)
    return p, model.start_up(p)


def point(corner, temperature, vin_mv, run):
    """One row of the table: the model's start from a step of vin_mv at one corner and temperature."""
    row = {"corner": corner, "temp_c": temperature, "vin_mv": vin_mv, "t_startup_ms": None, "t_release_ms": None,
           "release_v": None, "vpump_running_v": None, "note": ""}
    try:
        p, result = at_input(run, vin_mv / 1e3)
    except (MeasureError, model.ModelError) as error:
        row["note"] = f"no figure: {error}".replace("\n", " ")[:200]
        return row
    running = model.running_vpump(p)
    row.update(t_startup_ms=round(result.t_startup * 1e3, 4) if result.started else None,
               t_release_ms=round(result.t_release * 1e3, 4) if result.t_release < float("inf") else None,
               release_v=model.release(p) if model.release(p) < float("inf") else None,
               vpump_running_v=None if running is None else round(running, 3),
               note="" if result.started else f"no start: {result.reason}")
    return row


def read_rows(path):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return [{"corner": row["corner"], "temp_c": int(row["temp_c"]), "vin_mv": int(row["vin_mv"]),
             "t_startup_ms": float(row["t_startup_ms"]) if row["t_startup_ms"] else None} for row in rows]


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for temperature, colour in zip(TEMPERATURES, ("tab:blue", "tab:green", "tab:red")):
            mine = [row for row in rows if row["corner"] == corner and row["temp_c"] == temperature]
            started = [row for row in mine if row["t_startup_ms"] is not None]
            still = [row for row in mine if row["t_startup_ms"] is None]
            axis.plot([row["vin_mv"] for row in started], [row["t_startup_ms"] for row in started], "o-", color=colour,
                      markersize=3, linewidth=1, label=f"{temperature} C")
            if still:
                axis.plot([row["vin_mv"] for row in still], [5.0] * len(still), "x", color=colour)
        axis.axhline(5.0, color="grey", linewidth=0.8, linestyle="--")
        axis.set_yscale("log")
        axis.set_title(corner)
        axis.set_xlabel("input (mV)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("model start-up (ms)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Start-up model from a step of each input to the trip (x: no start, drawn at the 5 ms limit)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="results/sweeps")
    parser.add_argument("--work", default="build/sweeps")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--temperatures", default=",".join(str(t) for t in TEMPERATURES), help="in C")
    parser.add_argument("--inputs", default=",".join(str(v) for v in INPUTS_MV), help="in mV")
    parser.add_argument("--replot", action="store_true", help="redraw the plot from the table in --out")
    arguments = parser.parse_args()
    out, work = ROOT / arguments.out, ROOT / arguments.work
    if arguments.replot:
        plot(read_rows(out / "startup_sweep.csv"), out / "startup_sweep.png")
        return 0
    corners = arguments.corners.split(",")
    temperatures = [int(value) for value in arguments.temperatures.split(",")]
    inputs = [int(value) for value in arguments.inputs.split(",")]
    if not set(corners) <= set(CORNERS):
        raise SystemExit(f"unknown corner in {arguments.corners}")
    out.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)

    pairs = [(corner, temperature) for corner in corners for temperature in temperatures]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        runs = dict(zip(pairs, pool.map(lambda pair: block_runs(*pair, work), pairs)))
    jobs = [(pair, vin_mv) for pair in pairs for vin_mv in inputs]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(lambda job: point(*job[0], job[1], runs[job[0]]), jobs))

    with open(out / "startup_sweep.csv", "w", newline="") as handle:
        handle.write("# generated by tools/sweeps.py (make sweeps): start-up model from the model bench's block runs\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("" if value is None else value) for key, value in row.items()})
    plot(rows, out / "startup_sweep.png")

    lines, misses = [], []
    for corner, temperature in pairs:
        mine = [row for row in rows if row["corner"] == corner and row["temp_c"] == temperature]
        worst = model.slowest(mine)
        still = [row["vin_mv"] for row in mine if row["t_startup_ms"] is None]
        slow = "no start" if worst["t_startup_ms"] is None else f"{worst['t_startup_ms']:.3g} ms at {worst['vin_mv']} mV"
        lines.append(f"| {corner} | {temperature} | {slow} | {', '.join(str(v) for v in still) or 'none'} |")
        misses += [f"| {corner} | {temperature} | {row['note']} |" for row in mine
                   if row["vin_mv"] == 60 and row["t_startup_ms"] is None]
    command = "make sweeps" if (corners, temperatures, inputs) == (list(CORNERS), list(TEMPERATURES), list(INPUTS_MV)) \
        else f"tools/sweeps.py --corners {','.join(corners)} --temperatures {arguments.temperatures} --inputs {arguments.inputs}"
    summary = (f"Generated by tools/sweeps.py ({command}). The start-up model, from a step of each input to the rising "
               "trip, with its parameters from the model bench's block runs at each corner and temperature (signoff sim, "
               "esro and dickson extracted, the other cells schematic). The front end is rerun at every input. The "
               "starter's packets, ring frequency and current come from its runs at 60 and 100 mV, carried to other "
               "inputs as piekick/model.py states. startup_sweep.csv holds every point.\n\n"
               "| corner | temp (C) | slowest start | inputs (mV) with no start |\n|---|---|---|---|\n" + "\n".join(lines) + "\n")
    if 60 in inputs:
        summary += ("\nNo start from 60 mV:\n\n| corner | temp (C) | reason |\n|---|---|---|\n" + "\n".join(misses) + "\n"
                    if misses else "\nThe model starts from 60 mV at every corner and temperature run.\n")
    (out / "README").write_text(summary)
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
