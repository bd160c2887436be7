#!/usr/bin/env python3
"""Sizing tables swept from the kit: gm/ID, the native's gms/gmd, and starved inverter delay."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 27), "slow_cold": ("ss", 0), "fast_hot": ("ff", 70)}
PREFIX = "sky130_fd_pr__"

# device, polarity, W, L (um), |Vds|, lowest |Vgs| of the gm/ID sweep
DEVICES = [
    ("nfet_01v8_lvt", 1, 5.0, 0.5, 0.5, 0.0),
    ("nfet_01v8", 1, 5.0, 0.5, 0.5, 0.0),
    ("pfet_01v8", -1, 5.0, 0.5, 0.5, 0.0),
    ("nfet_03v3_nvt", 1, 5.0, 0.5, 0.1, -0.5),
]
NATIVE = ("nfet_03v3_nvt", 8.0, 0.6)
SUPPLIES = [0.6, 0.8, 1.0, 1.2, 1.5]
STARVED = [1e-9, 3e-9, 1e-8, 3e-8, 1e-7]


def header(corner):
    section, temp = CORNERS[corner]
    return f"* sizing at {corner}\n.lib {LIBRARY} {section}\n.temp {temp}\n.option reltol=1e-4\n"


def run(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def columns(path):
    data = np.loadtxt(path, skiprows=1)
    return data.reshape(-1, data.shape[-1]) if data.ndim == 1 else data


def gmid(corner, device, polarity, width, length, vds, lowest, folder):
    sign = "" if polarity > 0 else "-"
    deck = header(corner) + f"""
xm d g 0 b {PREFIX}{device} w={width} l={length} ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)}
vd d 0 {sign}{vds}
vg g 0 0
vb b 0 0
.control
dc vg {polarity * lowest} {sign}1.2 {sign}0.005
let id = {'-' if polarity > 0 else ''}i(vd)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt id
.endc
.end
"""
    run(deck, folder)
    data = columns(Path(folder) / "sweep.txt")
    vgs, current = polarity * data[:, 0], np.abs(data[:, 1])
    gm = np.gradient(current, vgs)
    keep = current > 1e-12
    return [(device, corner, v, i / (width / length), g / i) for v, i, g in zip(vgs[keep], current[keep], gm[keep])]


def native(corner, folder):
    device, width, length = NATIVE
    step = 1e-3
    supplies = [round(0.01 * n, 3) for n in range(1, 21)]
    loop = []
    for vin in supplies:
        loop += [f"alter vd dc = {vin}", f"alter vg dc = {vin}", "alter vs dc = 0", "op", "print -i(vd)",
                 f"alter vd dc = {vin + step}", "op", "print -i(vd)",
                 f"alter vd dc = {vin}", f"alter vs dc = {step}", "op", "print -i(vd)"]
    deck = header(corner) + f"""
xm d g s 0 {PREFIX}{device} w={width} l={length} ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)}
vd d 0 0.1
vg g 0 0.1
vs s 0 0
.control
""" + "\n".join(loop) + "\n.endc\n.end\n"
    text = run(deck, folder)
    currents = [float(value) for value in re.findall(r"(?m)^-i\(vd\) = (\S+)", text)]
    if len(currents) != 3 * len(supplies):
        raise RuntimeError(f"native sweep at {corner} printed {len(currents)} of {3 * len(supplies)} currents")
    rows = []
    for n, vin in enumerate(supplies):
        base, drain, source = currents[3 * n:3 * n + 3]
        gmd = (drain - base) / step
        gms = (base - source) / step
        rows.append((corner, vin, base, gms, gmd, gms / gmd))
    return rows


def inverter_delay(corner, folder):
    """Fall delay of an inverter into 0.2 pF, its pull-down starved by a mirror of a fixed current."""
    rows = []
    for supply in SUPPLIES:
        for starve in STARVED:
            load = 0.2e-12
            period = max(20e-9, 8 * load * supply / starve)
            deck = header(corner) + f"""
vs vdd 0 {supply}
vin in 0 pulse(0 {supply} {period/4} 1n 1n {period/2} {period})
xp out in vdd vdd {PREFIX}pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn out in tail 0 {PREFIX}nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstarve tail bias 0 0 {PREFIX}nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror bias bias 0 0 {PREFIX}nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vdd bias {starve}
xp2 out2 out vdd vdd {PREFIX}pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 out2 out 0 0 {PREFIX}nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cload out 0 {load}
.control
tran {period/400} {period*1.5}
meas tran tphl trig v(in) val={supply/2} rise=1 targ v(out) val={supply/2} fall=1
print tphl
.endc
.end
"""
            text = run(deck, folder)
            found = re.search(r"(?m)^tphl\s*=\s*(\S+)", text)
            value = float(found[1]) if found and "failed" not in text.lower() else float("nan")
            rows.append((corner, supply, starve, load, value))
    return rows


def write(path, head, rows):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by tools/sizing.py from {LIBRARY.name}; do not edit\n")
        writer = csv.writer(stream)
        writer.writerow(head)
        for row in rows:
            writer.writerow([f"{value:.5g}" if isinstance(value, float) else value for value in row])


def plot(out, gm_rows, native_rows, delay_rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(13, 4))
    for device, *_ in DEVICES:
        for corner, style in (("tt", "-"), ("slow_cold", "--"), ("fast_hot", ":")):
            picked = [(row[3], row[4]) for row in gm_rows if row[0] == device and row[1] == corner]
            if picked:
                x, y = zip(*picked)
                axes[0].semilogx(x, y, style, label=f"{device} {corner}" if corner == "tt" else None)
    axes[0].set(xlabel="ID/(W/L) (A)", ylabel="gm/ID (1/V)", title="gm/ID, tt solid, slow_cold dashed, fast_hot dotted", xlim=(1e-11, 1e-3))
    axes[0].legend(fontsize=7)
    for corner in CORNERS:
        picked = [(row[1] * 1e3, row[5]) for row in native_rows if row[0] == corner]
        axes[1].plot(*zip(*picked), label=corner)
    axes[1].set(xlabel="supply, Vg = Vd (mV)", ylabel="gms/gmd", title=f"{NATIVE[0]} W/L {NATIVE[1]}/{NATIVE[2]}")
    axes[1].legend(fontsize=7)
    for supply in SUPPLIES:
        picked = [(row[2], row[4] * 1e9) for row in delay_rows if row[0] == "tt" and row[1] == supply]
        axes[2].loglog(*zip(*picked), label=f"{supply} V")
    axes[2].set(xlabel="starved current (A)", ylabel="fall delay into 0.2 pF (ns)", title="starved inverter, tt")
    axes[2].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "sizing.png", dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(arguments.jobs) as pool:
        def folder(*names):
            path = Path(scratch, "_".join(names))
            path.mkdir()
            return path

        gm_jobs = [pool.submit(gmid, corner, *device, folder(device[0], corner)) for device in DEVICES for corner in CORNERS]
        native_jobs = [pool.submit(native, corner, folder("native", corner)) for corner in CORNERS]
        delay_jobs = [pool.submit(inverter_delay, corner, folder("delay", corner)) for corner in CORNERS]
        gm_rows = [row for job in gm_jobs for row in job.result()]
        native_rows = [row for job in native_jobs for row in job.result()]
        delay_rows = [row for job in delay_jobs for row in job.result()]

    # thin the gm/ID table to every fourth point to keep it small
    write(out / "gmid.csv", ["device", "corner", "vgs_v", "id_per_square_a", "gm_over_id_per_v"], gm_rows[::4])
    write(out / "native_gms_gmd.csv", ["corner", "vin_v", "id_a", "gms_s", "gmd_s", "gms_over_gmd"], native_rows)
    write(out / "inverter_delay.csv", ["corner", "supply_v", "starved_a", "load_f", "tphl_s"], delay_rows)
    plot(out, gm_rows, native_rows, delay_rows)
    if any(np.isnan(row[4]) for row in delay_rows):
        print("note: some starved inverters never switched; their delay is nan", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
