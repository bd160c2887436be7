#!/usr/bin/env python3
"""Full transistor start-up at typical against the start-up model at the same corner (make startup)."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402

from piekick import measure, model  # noqa: E402
from piekick.post import run_sim, sim_figures  # noqa: E402

AGREEMENT_PCT = 25.0
TRACES = {"v(vin)": "vin (V)", "v(xchip.vpump)": "vpump (V)", "v(rail)": "rail (V)", "v(xchip.gate)": "gate (V)"}


def signoff_sim(bench, corner, vdd, out, horizon=None):
    config = "signoff/piekick.toml"
    if horizon and bench == "coldstart":
        # a long start outlasts the bench's own time-out, so it runs on make start60's configuration
        sys.path.insert(0, str(ROOT / "tools"))
        from start60 import configuration

        config = str(configuration(out.parent / "start60.toml", [corner], float(horizon)).relative_to(ROOT))
    code, text = run_sim(bench, corner, out, at=f"vdd={vdd}", config=config)
    # --at moves every row of the bench to this input, so only the run's own line is kept
    line = "".join(row + "\n" for row in text.splitlines() if row.startswith(f"{bench} "))
    return code, line, text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="results/startup")
    parser.add_argument("--work", default="build/startup")
    parser.add_argument("--vdd", default="0.1")
    parser.add_argument("--horizon", help="coldstart bench's horizon in seconds, when a start takes longer than its own")
    parser.add_argument("--reuse", action="store_true", help="compare the runs already in --work and --out")
    arguments = parser.parse_args()
    out, work = ROOT / arguments.out, ROOT / arguments.work
    out.mkdir(parents=True, exist_ok=True)

    if arguments.reuse:
        log = out / "signoff_sim.log"
        if not log.is_file():
            print(f"error: {log} is missing, so there are no runs to reuse", file=sys.stderr)
            return 1
        printed, details = log.read_text(), ""
    else:
        with ThreadPoolExecutor(2) as pool:
            runs = list(pool.map(lambda bench: signoff_sim(bench, "tt", arguments.vdd, work / bench, arguments.horizon),
                                 ("coldstart", "model")))
        printed, details = runs[0][1] + runs[1][1], runs[0][2][-2000:] + runs[1][2][-2000:]
        (out / "signoff_sim.log").write_text(printed)
    print(printed, end="")

    # a missed row gives a non-zero exit at 60 mV, so a run counts as failed only when it printed no figures
    waves_files = sorted((work / "coldstart").glob("spec/coldstart/*/coldstart.txt"))
    parameter_files = sorted((work / "model").glob("spec/model/*/parameters.json"))
    if (not sim_figures(printed, "coldstart") or not sim_figures(printed, "model") or len(waves_files) != 1
            or len(parameter_files) != 1):
        print("error: a run printed no figures or left the wrong number of result files\n" + details, file=sys.stderr)
        return 1
    transistor = sim_figures(printed, "coldstart").get("t_trip_ms")
    predicted = model.start_up(model.Parameters.load(parameter_files[0]))
    waves = measure.read_table(waves_files[0])
    missing = [name for name in TRACES if name not in waves]
    if missing:
        print(f"error: the coldstart waveforms lack {', '.join(missing)}", file=sys.stderr)
        return 1

    if transistor is None or not predicted.started:
        reasons = (["the transistor chain did not trip within its run"] if transistor is None else []) + \
                  ([f"the model does not start, because {predicted.reason}"] if not predicted.started else [])
        verdict = "no comparison: " + " and ".join(reasons)
        difference = None
    else:
        difference = 100 * (predicted.t_startup * 1e3 - transistor) / transistor
        verdict = "within" if abs(difference) <= AGREEMENT_PCT else "MISSED:"
        verdict = f"{verdict} {AGREEMENT_PCT:g}%"

    # both chains at the end of the transistor run, or at the model's trip if that comes first
    end = float(waves["time"][-1])
    model_end = min(end, float(predicted.time[-1]))
    pulses = measure.crossings(waves["time"], waves["v(xchip.gate)"], 0.5 * max(float(waves["v(xchip.gate)"].max()), 0.2),
                               "rise").size
    ends = {"run_end_ms": end * 1e3,
            "transistor_vpump_end_v": float(waves["v(xchip.vpump)"][-1]),
            "model_vpump_end_v": float(np.interp(model_end, predicted.time, predicted.vpump)),
            "transistor_rail_end_v": float(waves["v(rail)"][-1]),
            "model_rail_end_v": float(np.interp(model_end, predicted.time, predicted.rail)),
            "transistor_gate_pulses": pulses}
    name = {"0.1": "make startup", "0.06": "make startup60"}.get(arguments.vdd, f"tools/startup.py --vdd {arguments.vdd}")
    with open(out / "comparison.csv", "w", newline="") as handle:
        handle.write(f"# generated by tools/startup.py ({name}): coldstart bench and start-up model at tt\n")
        writer = csv.writer(handle)
        writer.writerow(["vin_mv", "transistor_t_trip_ms", "model_t_startup_ms", "difference_pct", "verdict", *ends])
        writer.writerow([f"{float(arguments.vdd) * 1e3:g}", "" if transistor is None else transistor,
                         f"{predicted.t_startup * 1e3:.4g}" if predicted.started else "",
                         "" if difference is None else f"{difference:.3g}", verdict,
                         *(f"{value:.4g}" for value in ends.values())])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(4, 1, figsize=(8, 7), sharex=True)
    t = waves["time"] * 1e3
    for axis, (trace, label) in zip(axes, TRACES.items()):
        axis.plot(t, waves[trace], linewidth=0.8, label="transistors")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[1].plot(predicted.time * 1e3, predicted.vpump, "--", linewidth=1, label="model")
    axes[2].plot(predicted.time * 1e3, predicted.rail, "--", linewidth=1, label="model")
    axes[1].legend(fontsize=8, loc="lower right")
    axes[-1].set_xlabel("time (ms)")
    # the model runs on to its horizon when it does not start, so the plot keeps to the transistor run
    axes[-1].set_xlim(0, 1.05e3 * max(end, model_end))
    axes[0].set_title(f"Cold start from a {float(arguments.vdd) * 1e3:g} mV step at tt: coldstart bench (esro and dickson "
                      "extracted) and the start-up model", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=80)

    trip = "no trip within the run" if transistor is None else f"trip at {transistor:.4g} ms"
    text = (f"Generated by tools/startup.py ({name}). The coldstart bench and the model bench ran at tt with "
            f"{float(arguments.vdd) * 1e3:g} mV (signoff sim, esro and dickson extracted, the other cells schematic); "
            f"signoff_sim.log holds the figures they printed and comparison.csv the two start-up times.\n\n"
            f"transistors: {trip}; model: "
            f"{f'{predicted.t_startup * 1e3:.4g} ms' if predicted.started else 'no start'}; "
            f"difference {'' if difference is None else f'{difference:+.3g}% '}({verdict})\n\n"
            f"At {model_end * 1e3:.3g} ms (the end of the transistor run, or the model's trip if sooner): vpump "
            f"{ends['transistor_vpump_end_v']:.3g} V on transistors and {ends['model_vpump_end_v']:.3g} V in the model, "
            f"the rail {ends['transistor_rail_end_v']:.3g} V and {ends['model_rail_end_v']:.3g} V. Gate pulses on "
            f"transistors: {pulses}.\n")
    (out / "README").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
