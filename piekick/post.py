"""Figures of the benches, from the waveforms each deck writes in its run folder."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

# budgets that a chain run must hold before its figures count
VPUMP_MIN = 0.9
PHASE_VPP_MIN = 0.7
GATE_LEVEL = 0.5
SETTLED_FRACTION = 0.02
SETTLED_WINDOW = 100e-6
SLOWEST_RING = 1 / 90e3


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(where)


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def deck_parameters(text):
    """Numeric .param values of a deck, last one winning."""
    found = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+[a-zA-Z]*)(?=\s|$)", line):
            found[name.lower()] = spice_number(value)
    return found


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", word.strip(), re.I)
    if not match:
        raise MeasureError(f"not a SPICE number: {word}")
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def run_sim(bench, corner, out, at=None, config="signoff/piekick.toml"):
    """One `signoff sim` of a bench into its own folder; its exit code and everything it printed."""
    import subprocess

    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    for setting in [at] if isinstance(at, str) else at or []:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def sim_figures(text, bench):
    """Figures of the first run that `signoff sim` prints as "BENCH CORNER: name=value, name=value"."""
    line = re.search(rf"(?m)^{re.escape(bench)} [^:]+: (.*)$", text)
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?:,|$)", line[1])} if line else {}


def release_time(waves, name="v(release)"):
    if name not in waves:
        raise MeasureError(f"the waveform has no {name}")
    times = measure.crossings(waves["time"], waves[name], 0.5, "fall")
    if times.size != 1:
        raise MeasureError(f"{name} must fall exactly once, fell {times.size} times")
    return float(times[0])


def cycle_heights(t, v, start):
    """Peak-to-peak of each full cycle of v after start."""
    keep = t >= start
    t, v = t[keep], v[keep]
    middle = 0.5 * (v.max() + v.min())
    edges = measure.crossings(t, v, middle, "rise")
    return np.array([np.ptp(v[(t >= a) & (t <= b)]) for a, b in zip(edges[:-1], edges[1:])])


# benches

def esro(where, table="esro.txt", vpump="v(xchip.vpump)"):
    waves = measure.read_table(where / table)
    text = (where / "run.log").read_text(errors="replace")
    found = re.search(r"(?m)^c2_pf\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError("the deck printed no c2_pf")
    c2 = float(found[1]) * 1e-12
    board = deck_parameters((where / "run.sp").read_text(errors="replace"))
    inductance = board["l_esro1"] + board["l_esro2"]
    result = measure.swing(waves["time"], waves["v(g1)"], cycles=20)
    emit("envelope_pct", 100 * result["envelope_change"])
    emit("f_khz", result["frequency"] / 1e3)
    emit("f0_khz", 1 / (2 * math.pi * math.sqrt(c2 * inductance)) / 1e3)
    emit("vpump_v", float(waves[vpump][-1]))
    start = waves["time"][-1] - 20 / result["frequency"]
    emit("i_in_ua", 1e6 * measure.average(waves["time"], waves["i_in"], start, waves["time"][-1]))
    if not result["steady"]:
        raise MeasureError(f"envelope still moves by {100 * result['envelope_change']:.3g}% over the last 40 cycles, "
                           "so no phi_vpp_mv")
    emit("phi_vpp_mv", 1e3 * result["vpp"])


def esro_block(where):
    """The drawn ESRO with its coils, loaded by the pump alone."""
    esro(where, "esro_block.txt", "v(vpump)")


def chain(where):
    waves = measure.read_table(where / "chain.txt")
    t = waves["time"]
    release = release_time(waves)
    after = t >= release
    low_pump = float(waves["v(xchip.vpump)"][after].min())
    heights = cycle_heights(t, waves["v(g1)"], release)
    emit("vpump_min_v", low_pump)
    emit("phi_vpp_min_v", float(heights.min()) if heights.size else 0.0)
    gate = waves["v(xchip.gate)"]
    edge, period = measure.last_edge(t, gate, GATE_LEVEL * gate.max(), periods=3, slowest=SLOWEST_RING)
    rail_peak = 1e3 * float(waves["v(rail)"][after].max())
    if low_pump < VPUMP_MIN or not heights.size or heights.min() < PHASE_VPP_MIN:
        print(f"* refused figures: t_stop {(edge - release) * 1e6:.4g} us, rail peak {rail_peak:.4g} mV")
        raise MeasureError(f"vpump fell to {low_pump:.3g} V or the phase swing to {heights.min() if heights.size else 0:.3g} V "
                           f"after the release, below {VPUMP_MIN} V and {PHASE_VPP_MIN} V, so no chain figure")
    emit("ring_period_us", period * 1e6)
    emit("t_stop_us", (edge - release) * 1e6)
    emit("v_rail_peak_mv", rail_peak)


def coldstart(where):
    waves = measure.read_table(where / "coldstart.txt")
    t, rail, stop, gate = waves["time"], waves["v(rail)"], waves["v(xchip.stop)"], waves["v(xchip.gate)"]
    horizon = deck_parameters((where / "run.sp").read_text(errors="replace")).get("horizon")
    if horizon is None:
        raise MeasureError("the deck sets no horizon")
    emit("cpu_s", measure.transient_seconds((where / "run.log").read_text(errors="replace")))
    emit("v_rail_peak_mv", 1e3 * float(rail.max()))
    emit("vpump_end_v", float(waves["v(xchip.vpump)"][-1]))
    rises = measure.trips(t, rail, stop)
    pulses = measure.pulses(t, gate, GATE_LEVEL)
    if not rises.size:
        if t[-1] < horizon * (1 - 1e-6):
            raise MeasureError(f"the run ended at {t[-1] * 1e3:.4g} ms, before its {horizon * 1e3:.4g} ms horizon, "
                               "with no trip")
        print(f"* no trip by the {horizon * 1e3:.4g} ms horizon: rail peak {1e3 * rail.max():.4g} mV, vpump "
              f"{waves['v(xchip.vpump)'].max():.3g} V at most, {len(pulses)} gate pulses, so there is no t_trip_ms")
        return
    trip = float(rises[0])
    after = [start for start, _ in pulses if start > trip]
    print(f"* trip at {trip * 1e3:.4g} ms with the rail at {np.interp(trip, t, rail):.3g} V after {len(pulses) - len(after)} "
          f"gate pulses; {len(after)} more in the {(t[-1] - trip) * 1e6:.3g} us kept after it")
    falls = measure.stop_falls(t, rail, stop, trip)
    if falls.size:
        print(f"* stop fell again {(falls[0] - trip) * 1e6:.3g} us after it rose, so that was no trip and there is "
              "no t_trip_ms")
        return
    emit("t_trip_ms", trip * 1e3)


def aux(where):
    waves = measure.read_table(where / "aux.txt")
    t, gate, current = waves["time"], waves["v(xchip.gate)"], waves["i_rail"]
    packets = measure.packets(t, current, gate, GATE_LEVEL * gate.max())
    if len(packets) < 11:
        raise MeasureError(f"only {len(packets)} gate periods, 11 needed")
    # the first packet starts from the bench's own set-up, so it is left out
    last = packets[-10:]
    end = last[-1]["start"] + (last[-1]["start"] - last[-2]["start"])
    # vpump must hold still across those packets, or the run was too short for the pump
    start, stop = last[0]["start"], min(end, t[-1])
    vpump = waves["v(xchip.vpump)"]
    halves = [measure.average(t, vpump, start, 0.5 * (start + stop)), measure.average(t, vpump, 0.5 * (start + stop), stop)]
    if abs(halves[1] - halves[0]) > SETTLED_FRACTION * abs(halves[1]):
        raise MeasureError("vpump moves by more than 2% across the last ten packets")
    emit("i_rail_ua", 1e6 * measure.average(t, current, last[0]["start"], min(end, t[-1])))
    emit("q_packet_nc", 1e9 * float(np.mean([packet["charge"] for packet in last])))
    emit("ring_khz", 1e-3 * (len(last) - 1) / (last[-1]["start"] - last[0]["start"]))
    inductor = waves["i_aux"]
    emit("i_peak_ma", 1e3 * float(inductor[t >= last[0]["start"]].max()))


def starter(where):
    waves = measure.read_table(where / "starter.txt")
    t, gate = waves["time"], waves["v(xchip.gate)"]
    hold = waves["v(hold)"]
    change = measure.crossings(t, hold, 0.58, "rise")
    if change.size != 1:
        raise MeasureError("the rail set-point must step up exactly once")
    switch = float(change[0])
    running = t < switch
    rises = measure.crossings(t[running], gate[running], GATE_LEVEL * gate.max(), "rise")
    if rises.size < 11:
        raise MeasureError(f"only {max(rises.size - 1, 0)} ring periods while running, 10 needed")
    emit("i_pump_ua", 1e6 * measure.average(t, waves["i_pump"], rises[-11], rises[-1]))
    window = (t[-1] - switch) / 2
    late_edges = measure.crossings(t, gate, GATE_LEVEL * gate.max(), "both")
    if late_edges.size and late_edges[-1] > t[-1] - window:
        raise MeasureError("the ring still runs in the stopped window")
    emit("i_rail_na", 1e9 * measure.average(t, waves["i_rail"], t[-1] - window, t[-1]))


def _netlist(where):
    text = (where / "run.sp").read_text(errors="replace")
    cells = where / "cells.spice"
    if not cells.is_file():
        raise MeasureError("the run folder has no cells.spice")
    return cells.read_text(errors="replace") + "\n" + text


STRESS_RUNS = ("cold", "warm", "step")


def stress(where):
    found = measure.devices(_netlist(where))
    for kind in measure.STRESS_CLASSES:
        if not any(device[0] == kind for device in found):
            raise MeasureError(f"the netlist has no {kind} device")
    worst, problems, widest = {}, [], 0.0
    for run in STRESS_RUNS:
        waves = measure.read_raw(where / f"stress_{run}.raw")
        t = waves["time"]
        gate, stop, rail = waves["v(xchip.gate)"], waves["v(xchip.stop)"], waves["v(rail)"]
        pulses = measure.pulses(t, gate, GATE_LEVEL)
        trips = measure.trips(t, rail, stop)
        if not pulses:
            problems.append(f"{run}: the gate never pulsed")
        if not trips.size:
            problems.append(f"{run}: the rail never tripped the monitor")
        else:
            try:
                measure.last_edge(t, gate, GATE_LEVEL, periods=3, slowest=SLOWEST_RING)
            except MeasureError as error:
                problems.append(f"{run}: the ring did not stop ({error})")
        # a held run must cross the trip from the hold with a packet of its own
        # The coil's energy reaches the rail once the gate falls, so a pulse that ends after the release counts.
        if run != "cold":
            release = release_time(waves)
            if trips.size and trips[0] < release:
                problems.append(f"{run}: stop rose at {trips[0] * 1e6:.4g} us, while the rail was still held")
            elif not any(end > release for _, end in pulses):
                problems.append(f"{run}: no gate pulse ended after the release")
            print(f"* {run}: rail {np.interp(release, t, rail):.4g} V at the release, {release * 1e6:.4g} us")
        if not measure.settled(t, waves["v(xchip.vpump)"], SETTLED_WINDOW, SETTLED_FRACTION):
            problems.append(f"{run}: vpump had not settled by the end")
        for kind, (peak, instance) in measure.stress(found, waves).items():
            if kind not in worst or peak > worst[kind][0]:
                worst[kind] = (peak, f"{run} {instance}")
        current = waves["i(vlx)"] if "i(vlx)" in waves else None
        if current is None:
            raise MeasureError("the raw file has no i(vlx)")
        peaks = [float(current[(t >= start) & (t <= stop_time + 5e-6)].max()) for start, stop_time in pulses]
        print(f"* {run}: {len(pulses)} packets, peak currents (mA) " + " ".join(f"{1e3 * peak:.3g}" for peak in peaks))
        width = max((stop_time - start for start, stop_time in pulses), default=0.0)
        widest = max(widest, width)
        emit(f"t_pulse_max_{run}_us", 1e6 * width)
        emit(f"i_packet_peak_{run}_ma", 1e3 * max(peaks) if peaks else 0.0)
        emit(f"rail_peak_{run}_v", float(rail.max()))
        emit(f"lx_peak_{run}_v", float(waves["v(lx)"].max()))
        emit(f"vpump_max_{run}_v", float(waves["v(xchip.vpump)"].max()))
    emit("t_pulse_max_us", 1e6 * widest)
    for kind, (peak, where_seen) in worst.items():
        print(f"* worst {kind}: {peak:.4g} V at {where_seen}")
    if problems:
        raise MeasureError("no stress figure, because the chain did not do its job: " + "; ".join(problems))
    emit("v1v8_max_v", worst["1v8"][0])
    emit("vnative_max_v", worst["native"][0])


def clamp_step(where, band=0.1):
    """Overshoot and ringing of vpump in the clamp's regulation, a load switched on and then off."""
    waves = measure.read_table(where / "clamp_step.txt")
    t, vpump, step = waves["time"], waves["v(vpump)"], waves["v(step)"]
    on = measure.crossings(t, step, 0.5, "rise")
    off = measure.crossings(t, step, 0.5, "fall")
    if on.size != 1 or off.size != 1 or not on[0] < off[0]:
        raise MeasureError("the load must switch on once and then off once")
    edges = measure.crossings(t[t < on[0]], waves["v(g1)"][t < on[0]], float(np.median(waves["v(g1)"][t < on[0]])), "rise")
    if edges.size < 20:
        raise MeasureError("the ESRO ran fewer than 20 periods before the step")
    # the pump's ripple, at the ESRO's period, is averaged away so that only the loop is seen
    period = float(np.median(np.diff(edges[-20:])))
    grid, smooth = measure.moving_average(t, vpump, period)
    window = off[0] - on[0]
    rings = []
    for name, start, stop, direction in (("on", on[0], off[0], -1), ("off", off[0], min(grid[-1], off[0] + window), 1)):
        # the average moves half a period ahead of an edge, so each window opens a period early
        before = measure.value_at(grid, smooth, start - period)
        response = measure.step_response(grid, smooth, start - period, stop - period, direction, band)
        print(f"* load {name}: vpump {before:.4g} V before, settles at {response['level']:.4g} V, band "
              f"{1e3 * response['band']:.3g} mV")
        emit(f"vpump_{name}_v", response["level"])
        emit(f"overshoot_{name}_mv", 1e3 * response["overshoot"])
        emit(f"rings_{name}", response["rings"])
        rings.append(response["rings"])
    emit("rings", max(rings))


def csro_startup(where):
    for run in ("fast", "slow"):
        waves = measure.read_table(where / f"startup_{run}.txt")
        t, gate, stop = waves["time"], waves["v(gate)"], waves["v(stop)"]
        asserted = measure.crossings(t, stop, 0.5 * stop.max(), "rise")
        if asserted.size != 1:
            raise MeasureError(f"{run}: stop must rise exactly once, rose {asserted.size} times")
        running = measure.ring_figures(t, gate, waves["i_supply"], float(asserted[0]))
        emit(f"t_on_{run}_us", 1e6 * running["on_time"])
        emit(f"f_ring_{run}_khz", 1e-3 * running["frequency"])
        emit(f"i_supply_{run}_ua", 1e6 * running["current"])
        emit(f"vpump_{run}_v", float(np.mean(waves["v(vpump)"][(t >= running["start"]) & (t <= running["end"])])))
        # every pulse from the ramp on, the first ones included
        widths = [stop - start for start, stop in measure.pulses(t, gate - 0.5 * waves["v(vpump)"], 0.0)
                  if start < asserted[0]]
        if not widths:
            raise MeasureError(f"{run}: no whole gate pulse before stop")
        emit(f"t_on_max_{run}_us", 1e6 * max(widths))
        stopped = t >= asserted[0]
        edges = measure.crossings(t, gate, GATE_LEVEL * gate.max(), "both")
        if edges.size and edges[-1] > asserted[0] + 1 / running["frequency"]:
            raise MeasureError(f"{run}: the gate still switches one ring period after stop")
        emit(f"r1_min_{run}_v", float(waves["v(xcsro.r1)"][stopped].min()))


RUN_PERIODS = 3
RUN_HIGH = 0.9
PUMP_WINDOW = 30e-6


def _level_figures(t, gate, i_pump, i_starter, start, end, level):
    """Whether the ring runs at one forced level, and the starter's and the pump's current there.

    The starter's current is taken over whole ring periods when it runs, else over the level's second half.
    """
    inside = (t >= start) & (t <= end)
    rises = measure.crossings(t[inside], gate[inside], 0.5 * level, "rise")
    runs = rises.size >= RUN_PERIODS + 1 and gate[inside].max() >= RUN_HIGH * level
    window = (rises[0], rises[-1]) if runs else (0.5 * (start + end), end)
    return {"level": level, "runs": runs, "frequency": (rises.size - 1) / (rises[-1] - rises[0]) if runs else 0.0,
            "i_starter": measure.average(t, i_starter, *window),
            "i_pump": measure.average(t, i_pump, end - PUMP_WINDOW, end)}


def starter_low(where):
    waves = measure.read_table(where / "starter_low.txt")
    t, vpump, gate = waves["time"], waves["v(vpump)"], waves["v(gate)"]
    levels = measure.plateaus(t, vpump)
    if len(levels) < 3:
        raise MeasureError(f"only {len(levels)} vpump levels found, 3 needed")
    if any(later[2] <= earlier[2] for earlier, later in zip(levels[:-1], levels[1:])):
        raise MeasureError("the vpump levels must rise one after the other")
    figures = [_level_figures(t, gate, waves["i_pump"], waves["i_starter"], *level) for level in levels]

    # lowest level from which the ring runs at every level above
    if not figures[-1]["runs"]:
        raise MeasureError(f"the ring does not run at the top level of {figures[-1]['level']:.3g} V")
    lowest = len(figures) - 1
    while lowest > 0 and figures[lowest - 1]["runs"]:
        lowest -= 1
    running = figures[lowest]
    if running["i_pump"] <= 0:
        raise MeasureError(f"the pump gives no current at {running['level']:.3g} V")
    emit("vpump_run_v", running["level"])
    emit("i_starter_run_na", 1e9 * running["i_starter"])
    emit("i_pump_run_na", 1e9 * running["i_pump"])
    emit("starter_share", running["i_starter"] / running["i_pump"])
    emit("f_ring_run_khz", 1e-3 * running["frequency"])

    # loaded level: where the pump's surplus over the starter first turns negative going up
    for below, above in zip(figures[:-1], figures[1:]):
        surplus = (below["i_pump"] - below["i_starter"], above["i_pump"] - above["i_starter"])
        if surplus[0] > 0 >= surplus[1]:
            loaded = below["level"] + surplus[0] / (surplus[0] - surplus[1]) * (above["level"] - below["level"])
            emit("vpump_loaded_v", loaded)
            emit("run_margin_mv", 1e3 * (loaded - running["level"]))
            break
    else:
        print("* the pump's surplus over the starter never turns negative between two levels, so no loaded level")

    # every pulse of the run against the pulses at the top level
    pulses = measure.pulses(t, gate - 0.5 * vpump, 0.0)
    top_start, top_end = levels[-1][:2]
    at_top = [stop - start for start, stop in pulses if top_start <= start <= top_end]
    if len(at_top) < RUN_PERIODS:
        raise MeasureError(f"only {len(at_top)} whole pulses at the top level, {RUN_PERIODS} needed")
    widest = max(stop - start for start, stop in pulses)
    clamp = float(np.median(at_top))
    emit("t_on_clamp_us", 1e6 * clamp)
    emit("t_on_max_us", 1e6 * widest)
    emit("width_ratio", widest / clamp)


def monitor(where):
    waves = measure.read_table(where / "monitor.txt")
    t, rail, stop = waves["time"], waves["v(rail)"], waves["v(stop)"]
    points = measure.trip_points(t, rail, stop)
    emit("trip_rise_mv", 1e3 * points["rise"])
    emit("trip_fall_mv", 1e3 * points["fall"])
    emit("hysteresis_mv", 1e3 * points["hysteresis"])
    emit("vref_mv", 1e3 * float(np.interp(points["t_rise"], t, waves["v(xdut.vref)"])))
    emit("stop_below_trip_mv", 1e3 * measure.stop_low_below(t, rail, stop, points["rise"] - 0.01))


BENCHES = {"esro": esro, "esro_block": esro_block, "chain": chain, "coldstart": coldstart, "aux": aux, "starter": starter,
           "stress": stress, "monitor": monitor, "csro_startup": csro_startup, "starter_low": starter_low,
           "clamp_step": clamp_step}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m piekick.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](folder())
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
