"""Command bench of the start-up model: block runs at the corner, the fit, and the model's figures."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, post
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
BOARD = ROOT / "benches" / "board.spice"

# front end: falling vpump levels, then a rising ramp for the stage charge
PUMP_LEVELS = (1.7, 1.5, 1.3, 1.1, 0.9, 0.7, 0.5, 0.3, 0.1)
PUMP_FIRST = 300e-6
PUMP_LEVEL = 100e-6
PUMP_AVERAGE = 30e-6
PUMP_RAMP = (0.1, 1.1, 200e-6)
RAMP_FIT = (0.5, 1.0)
SWING_SHARE = 0.9

# starter: rising vpump levels, each with the rail at 400 and then 760 mV, at each input
STARTER_INPUTS = (0.06, 0.1)
STARTER_LEVELS = (0.2, 0.35, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 1.0, 1.2, 1.4, 1.6)
RAIL_LEVELS = (0.4, 0.76)
STARTER_SETTLE = 20e-6
STARTER_TAIL = 2e-6
# Each window must hold four periods of the slowest ring expected at its level, so three whole periods
# whatever the ring's phase. A starter that runs from a low vpump slows its ring there (23.5 kHz in 170 us),
# and from 1.0 V up the ring runs at 90 kHz or more (67 kHz in 60 us), which keeps the bench short.
RAIL_WINDOWS = ((0.4, 90e-6), (0.75, 170e-6), (1.0, 90e-6), (math.inf, 60e-6))
RING_PERIODS_MIN = 3
# a steady ring: periods within this ratio of each other, and no gap at either end of the window
RING_SPREAD = 1.5

# monitor: levels under the trip, then a 0.25 V/ms ramp through it
MONITOR_LEVELS = (0.2, 0.4, 0.55)
MONITOR_LEVEL = 100e-6
MONITOR_RAMP = (0.55, 0.85, 1.2e-3)

# agreement at typical: whole chain with the rail held at 600 mV
AGREEMENT_CORNER = ("tt", 27.0, 0.1)
AGREEMENT_RAIL = 0.6
AGREEMENT_TIME = 0.5e-3
AGREEMENT_PERIODS = 10

ERROR_LINE = re.compile(r"(?im)^.*(\berror\b|fatal|aborted|timestep too small|singular matrix).*$")


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e6:.4f}u {v:.4g}" for t, v in points) + ")"


# drives

def frontend_drive():
    points, t = [(0, 0), (20e-6, PUMP_LEVELS[0])], PUMP_FIRST
    windows = [(PUMP_LEVELS[0], t - PUMP_AVERAGE, t)]
    for level in PUMP_LEVELS[1:]:
        points += [(t + 1e-6, level)]
        t += PUMP_LEVEL
        points += [(t, level)]
        windows.append((level, t - PUMP_AVERAGE, t))
    start, stop, length = PUMP_RAMP
    points += [(t + 1e-6, start), (t + 40e-6, start)]
    ramp = (t + 40e-6, t + 40e-6 + length)
    points += [(ramp[1], stop)]
    return f"vforce vpump 0 {pwl(points)}\n", windows, ramp, ramp[1] + 5e-6


def starter_drive():
    low, high = RAIL_LEVELS
    pump, rail, windows, t = [(0, 0)], [(0, 0), (20e-6, low)], [], 40e-6
    for level in STARTER_LEVELS:
        window = next(length for below, length in RAIL_WINDOWS if level < below)
        pump += [(t + 1e-6, level)]
        start = t + STARTER_SETTLE
        middle = start + window
        rail += [(middle, low), (middle + 1e-6, high), (middle + window, high), (middle + window + 1e-6, low)]
        windows.append((level, (start, middle), (middle + 2e-6, middle + window)))
        t = middle + window
        pump += [(t, level)]
    text = f"vforce vpump 0 {pwl(pump)}\nvhold rail 0 {pwl(rail)}\n"
    # the run goes on past the last window, which the deck's rounded stop time could otherwise cut
    return text, windows, t + STARTER_TAIL


def monitor_drive():
    points, windows, t = [(0, 0)], [], 0.0
    for level in MONITOR_LEVELS:
        points += [(t + 20e-6, level)]
        t += MONITOR_LEVEL
        points += [(t, level)]
        windows.append((level, t - 50e-6, t))
    start, stop, length = MONITOR_RAMP
    points += [(t + length, stop)]
    return f"vrail rail 0 {pwl(points)}\n", windows, t + length


# runs

def run_deck(where, name, drive, t_end, header=None, netlist=None):
    """Write the deck with its drive into where, run ngspice and return the waveforms and the log."""
    if drive is not None:
        (where / f"{name}_drive.spice").write_text(drive)
    text = (DECKS / f"{name}.spice").read_text()
    values = {"SIGNOFF_HEADER": header or os.environ["SIGNOFF_HEADER"],
              "SIGNOFF_NETLIST": netlist or os.environ["SIGNOFF_NETLIST"], "SIGNOFF_DIR": str(where), "ROOT": str(ROOT)}
    for key, value in values.items():
        text = text.replace(f"${key}", value)
    text = text.replace("$&t_end", f"{t_end * 1e6:.4f}u")
    deck = where / f"{name}.sp"
    # one core a run, since signoff runs benches side by side
    (where / ".spiceinit").write_text("set num_threads=1\n")
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=where, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (where / f"{name}.log").write_text(log)
    bad = ERROR_LINE.search(log)
    if done.returncode != 0 or bad:
        raise MeasureError(f"{name}: ngspice failed ({bad[0].strip() if bad else f'exit {done.returncode}'})")
    return measure.read_table(where / f"{name}.txt"), log


def header_at(text, vin):
    """The corner's header with the generator set to vin."""
    text, count = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vin:g}", text)
    if count != 1:
        raise MeasureError(f"the header sets vdd {count} times, once expected")
    return text


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise MeasureError(f"the deck printed {name} {len(found)} times, once expected")
    return float(found[0])


# figures of each block

def board_values(text):
    found = post.deck_parameters(text)
    hold = re.search(r"(?im)^chold\s+\S+\s+\S+\s+(\S+)", text)
    leak = re.search(r"(?im)^rleak\s+\S+\s+\S+\s+(\S+)", text)
    if not hold or not leak or "l_esro1" not in found or "l_esro2" not in found:
        raise MeasureError("the board lacks chold, rleak, l_esro1 or l_esro2")
    return {"l_esro1": found["l_esro1"], "l_esro2": found["l_esro2"],
            "c_hold": post.spice_number(hold[1]), "r_leak": post.spice_number(leak[1])}


def stage_capacitor(netlist, density=2.0e-15):
    """Stage capacitor of the pump from the drawn MIM area on stage1, at the kit's typical density."""
    body = re.search(r"(?ims)^\.subckt\s+dickson\b(.*?)^\.ends", netlist)
    if not body:
        raise MeasureError("the netlist has no dickson")
    area = 0.0
    for line in body[1].splitlines():
        words = line.split()
        if len(words) >= 4 and words[3].lower() == "sky130_fd_pr__cap_mim_m3_1" and "stage1" in [w.lower() for w in words[1:3]]:
            sizes = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
            area += float(sizes["w"]) * float(sizes["l"]) * float(sizes.get("m", 1))
    if area <= 0:
        raise MeasureError("no MIM capacitor on stage1 of the pump")
    return area * density


def frontend_figures(waves, windows, ramp, c2):
    t = waves["time"]
    current = waves["i_pump"]
    levels, currents = [], []
    for level, start, stop in sorted(windows):
        levels.append(level)
        currents.append(measure.average(t, current, start, stop))

    # stage charge: the rising ramp draws C dV/dt from the static line
    start, stop, length = PUMP_RAMP
    rate = (stop - start) / length
    low, high = (ramp[0] + (v - start) / rate for v in RAMP_FIT)
    ramped = measure.average(t, current, low, high)
    static = np.mean([np.interp(v, levels, currents) for v in np.linspace(*RAMP_FIT, 11)])
    found = {"c2": c2, "pump_v": tuple(levels), "pump_i": tuple(currents), "c_pump": (static - ramped) / rate}

    first = windows[0][2]
    early = t <= first
    heights = post.cycle_heights(t[early], waves["v(g1)"][early], 0.0)
    if heights.size < 20 or heights[-10:].mean() < 0.05:
        found.update(f_esro=0.0, v_phi=0.0, t_esro=math.inf)
        return found
    result = measure.swing(t[early], waves["v(g1)"][early], cycles=20)
    if not result["steady"]:
        raise MeasureError(f"the ESRO's envelope still moves by {100 * result['envelope_change']:.3g}% "
                           f"at {first * 1e6:.3g} us, so there is no build-up time")
    found.update(f_esro=result["frequency"], v_phi=result["vpp"])
    middle = 0.5 * (waves["v(g1)"][early].max() + waves["v(g1)"][early].min())
    edges = measure.crossings(t[early], waves["v(g1)"][early], middle, "rise")
    grown = np.nonzero(heights >= SWING_SHARE * result["vpp"])[0]
    found["t_esro"] = float(edges[grown[0] + 1]) if grown.size else math.inf
    return found


def steady_ring(edges, start, stop):
    """Whether the rising gate edges in a window show a ring that runs steadily through it.

    At least RING_PERIODS_MIN periods, none longer than RING_SPREAD times the shortest, and neither
    end of the window further from an edge than RING_SPREAD median periods.
    """
    if edges.size < RING_PERIODS_MIN + 1:
        return False
    periods = np.diff(edges)
    median = float(np.median(periods))
    return (periods.max() <= RING_SPREAD * periods.min() and edges[0] - start <= RING_SPREAD * median
            and stop - edges[-1] <= RING_SPREAD * median)


def starter_figures(waves, windows):
    t, gate = waves["time"], waves["v(gate)"]
    levels, supply, frequency, energy, offset = [], [], [], [], []
    for level, *rails in windows:
        charges, rates, currents = [], [], []
        for start, stop in rails:
            inside = (t >= start) & (t <= stop)
            edges = measure.crossings(t[inside], gate[inside], 0.5 * level, "rise")
            if steady_ring(edges, start, stop):
                span = (edges[0], edges[-1])
                periods = edges.size - 1
                charges.append(measure.average(t, waves["i_rail"], *span) * (span[1] - span[0]) / periods)
                rates.append(periods / (span[1] - span[0]))
                currents.append(measure.average(t, waves["i_starter"], *span))
            else:
                currents.append(measure.average(t, waves["i_starter"], start, stop))
        levels.append(level)
        supply.append(float(np.mean(currents)))
        fitted = None
        if len(charges) == len(rails):
            # A ring whose charge does not fall with the rail delivers no packet the model can use, so the
            # level counts as still. The planted starter fault rings at 4 MHz with a few fC a period.
            try:
                fitted = model.packet_fit(RAIL_LEVELS[0], charges[0], RAIL_LEVELS[1], charges[1])
            except model.ModelError as error:
                print(f"* starter at {level:g} V counted as still: {error}")
        frequency.append(float(np.mean(rates)) if fitted else 0.0)
        energy.append(fitted[0] if fitted else 0.0)
        offset.append(fitted[1] if fitted else 0.0)
    return {"starter_v": tuple(levels), "starter_i": tuple(supply), "ring_f": tuple(frequency),
            "packet_energy": tuple(energy), "packet_offset": tuple(offset)}


def starter_tables(runs):
    """The starter's figures at each input, runs given as (input, figures), as the model's tables."""
    runs = sorted(runs, key=lambda run: run[0])
    if not runs:
        raise MeasureError("no starter runs")
    levels = runs[0][1]["starter_v"]
    if any(found["starter_v"] != levels for _, found in runs):
        raise MeasureError("the starter runs differ in their vpump levels")
    tables = {name: tuple(found[name] for _, found in runs)
              for name in ("starter_i", "ring_f", "packet_energy", "packet_offset")}
    return {"starter_vin": tuple(vin for vin, _ in runs), "starter_v": levels, **tables}


def monitor_figures(waves, windows):
    t = waves["time"]
    levels = tuple(level for level, _, _ in windows)
    currents = tuple(measure.average(t, waves["i_monitor"], start, stop) for _, start, stop in windows)
    rises = measure.trips(t, waves["v(rail)"], waves["v(stop)"])
    if not rises.size:
        raise MeasureError("the monitor never tripped on the ramp")
    return {"monitor_v": levels, "monitor_i": currents, "v_trip": float(np.interp(rises[0], t, waves["v(rail)"]))}


def agreement_current(waves, end):
    """Rail current of the chain over the last whole ring periods before end."""
    t, gate = waves["time"], waves["v(xchip.gate)"]
    stop = waves["v(xchip.stop)"]
    if np.any(stop[t > end / 2] > 0.5 * AGREEMENT_RAIL):
        raise MeasureError("the monitor stopped the ring with the rail held at 600 mV")
    running = measure.ring_figures(t, gate, waves["i_rail"], end, periods=AGREEMENT_PERIODS)
    vpump = float(np.mean(waves["v(xchip.vpump)"][(t >= running["start"]) & (t <= running["end"])]))
    return running["current"], running["frequency"], vpump


# the bench

def frontend(where, header=None, netlist=None):
    drive, windows, ramp, t_end = frontend_drive()
    waves, log = run_deck(where, "frontend", drive, t_end, header, netlist)
    return frontend_figures(waves, windows, ramp, printed(log, "c2"))

def agreement_here():
    """Whether the run is the typical corner at its own temperature and input."""
    corner, temp, vin = AGREEMENT_CORNER
    return (os.environ.get("SIGNOFF_CORNER") == corner and float(os.environ.get("SIGNOFF_TEMP", "nan")) == temp
            and float(os.environ.get("SIGNOFF_VDD", "nan")) == vin)


def starter(where, vin, header=None, netlist=None):
    """The starter deck at input vin, in its own folder under where."""
    folder = where / f"starter_{round(vin * 1e3)}mv"
    folder.mkdir(exist_ok=True)
    header_text = Path(header or os.environ["SIGNOFF_HEADER"]).read_text()
    (folder / "header.spice").write_text(header_at(header_text, vin))
    drive, windows, t_end = starter_drive()
    waves, _ = run_deck(folder, "starter", drive, t_end, str(folder / "header.spice"), netlist)
    return starter_figures(waves, windows)


def parameters(where, vin):
    """Block runs at the corner in where, fitted into the model's parameters."""
    board = board_values(BOARD.read_text())
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    front = frontend(where)
    start = starter_tables([(level, starter(where, level)) for level in STARTER_INPUTS])
    drive, windows, t_end = monitor_drive()
    waves, _ = run_deck(where, "monitor", drive, t_end)
    watch = monitor_figures(waves, windows)
    return model.Parameters(vin=vin, c_stage=stage_capacitor(netlist), **board, **front, **start, **watch)


def report(p, result):
    """Lines for the log: the ESRO against equation 9 and the pump against its Thevenin form."""
    print(f"* ESRO: {p.f_esro / 1e3:.4g} kHz simulated, {model.esro_frequency(p.c2, p.l_esro1, p.l_esro2) / 1e3:.4g} kHz "
          f"from equation 9 with C2 = {p.c2 * 1e12:.4g} pF; phase swing {p.v_phi:.3g} V")
    # the line's slope under the clamp's knee, where the pump still gives half its largest current
    under = np.array(p.pump_i) > 0.5 * max(p.pump_i)
    if under.sum() >= 2 and p.f_esro > 0:
        slope = -np.polyfit(np.array(p.pump_v)[under], np.array(p.pump_i)[under], 1)[0]
        load = float(np.mean(np.array(p.pump_i)[under]))
        print(f"* pump: load line {1 / slope / 1e6:.3g} Mohm up to {max(np.array(p.pump_v)[under]):.3g} V against R_T = "
              f"{model.thevenin_resistance(p.c_stage, p.f_esro, load) / 1e6:.3g} Mohm from equation 12; "
              f"charged capacitance {p.c_pump * 1e12:.3g} pF, the stages' share "
              f"{model.stage_charge(p.c_stage) * 1e12:.3g} pF by their charge")
    for vin in p.starter_vin:
        starter = model.starter_at(p, vin)
        running = [(v, f, e) for v, f, e in zip(starter.levels, starter.frequency, starter.energy) if f > 0]
        if running:
            v, f, e = running[0]
            print(f"* starter at {vin * 1e3:g} mV: ring runs steadily from {v:.3g} V, {f / 1e3:.4g} kHz and "
                  f"E = {e * 1e12:.3g} pJ there; E = {running[-1][2] * 1e12:.3g} pJ at {running[-1][0]:.3g} V")
        else:
            print(f"* starter at {vin * 1e3:g} mV: the ring runs steadily at no vpump level")
    running = model.running_vpump(p)
    top = max(p.pump_v[-1], p.starter_v[-1])
    where = "nowhere" if running is None else (f"at {top:.3g} V or above" if running >= top else f"at {running:.3g} V")
    if math.isfinite(model.release(p)):
        print(f"* model at {p.vin * 1e3:g} mV: ring runs from {model.release(p):.3g} V; vpump settles {where} "
              "while it runs")
    else:
        print(f"* model at {p.vin * 1e3:g} mV: the ring runs at no vpump level")
    if result.started:
        print(f"* start-up: ESRO {p.t_esro * 1e6:.3g} us, ring released at {result.t_release * 1e3:.3g} ms, "
              f"trip at {result.t_startup * 1e3:.3g} ms")
    else:
        print(f"* start-up: none within {model.HORIZON * 1e3:g} ms, because {result.reason}")


def main():
    where = post.folder()
    vin = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vin):
        raise MeasureError("SIGNOFF_VDD is not set")
    p = parameters(where, vin)
    p.save(where / "parameters.json")
    result = model.start_up(p)
    report(p, result)
    post.emit("model_started", 1.0 if result.started else 0.0)
    # a chain that never trips is given the horizon, with model_started = 0 beside it
    post.emit("t_startup_ms", 1e3 * (result.t_startup if result.started else model.HORIZON))
    if math.isfinite(model.release(p)):
        post.emit("vpump_release_v", model.release(p))

    if agreement_here():
        vpump = model.running_vpump(p)
        if vpump is None:
            print("* no rail_current_error_pct: the model's pump cannot feed the running starter")
            return
        predicted = model.rail_current(p, vpump, AGREEMENT_RAIL)
        waves, _ = run_deck(where, "rail600", None, AGREEMENT_TIME)
        measured, frequency, vpump_chain = agreement_current(waves, AGREEMENT_TIME)
        print(f"* agreement at {AGREEMENT_RAIL * 1e3:g} mV: model {predicted * 1e6:.4g} uA at vpump {vpump:.3g} V, "
              f"ring {model.ring_frequency(p, vpump) / 1e3:.4g} kHz; chain {measured * 1e6:.4g} uA at vpump "
              f"{vpump_chain:.3g} V, ring {frequency / 1e3:.4g} kHz")
        post.emit("rail_current_model_ua", predicted * 1e6)
        post.emit("rail_current_chain_ua", measured * 1e6)
        post.emit("rail_current_error_pct", 100 * abs(predicted - measured) / abs(measured))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
