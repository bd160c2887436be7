"""Start-up model of the Piekick chain, with its parameters from block benches at one corner."""

import json
import math
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

THERMAL_VOLTAGE = 0.02585
PUMP_STAGES = 12
# slope factor of the lvt pump diode, 1 / (U_T gm/ID) with gm/ID = 26 /V at Vgs = 0 (tables/gmid.csv, tt)
DIODE_SLOPE = 1.5
HORIZON = 100e-3


class ModelError(ValueError):
    """Parameters that the model cannot use."""


def _bench(name, unit, what, shape="number"):
    return field(metadata={"bench": name, "unit": unit, "what": what, "shape": shape})


@dataclass(frozen=True)
class Parameters:
    vin: float = _bench("board", "V", "generator open-circuit voltage of the model's run and of its front end")
    l_esro1: float = _bench("board", "H", "ESRO drain coil L1")
    l_esro2: float = _bench("board", "H", "ESRO coupling coil L2")
    c_hold: float = _bench("board", "F", "hold capacitor on the rail")
    r_leak: float = _bench("board", "ohm", "leakage of the hold capacitor")
    c_stage: float = _bench("netlist", "F", "pump stage capacitor, drawn area at the kit's typical density")
    c2: float = _bench("frontend", "F", "capacitance at each ESRO gate, pump included")
    f_esro: float = _bench("frontend", "Hz", "ESRO frequency, loaded by the pump")
    v_phi: float = _bench("frontend", "V", "phase swing, peak to peak")
    t_esro: float = _bench("frontend", "s", "input step to 90% of the phase swing, from the bench's 20 mV seed")
    pump_v: tuple = _bench("frontend", "V", "vpump levels of the load line", "list")
    pump_i: tuple = _bench("frontend", "A", "pump output current at each level", "list")
    c_pump: float = _bench("frontend", "F", "capacitance that vpump charges, output capacitor and stages")
    starter_vin: tuple = _bench("starter", "V", "generator inputs at which the starter deck ran", "list")
    starter_v: tuple = _bench("starter", "V", "vpump levels of the starter", "list")
    starter_i: tuple = _bench("starter", "A", "starter supply current, held or running, a row for each input", "table")
    ring_f: tuple = _bench("starter", "Hz", "ring frequency, 0 where it does not run steadily, a row for each input",
                           "table")
    packet_energy: tuple = _bench("starter", "J", "packet energy E from the charge at 400 and 760 mV, a row for each input",
                                  "table")
    packet_offset: tuple = _bench("starter", "V", "packet offset Vx, diode drop less the input, a row for each input",
                                  "table")
    monitor_v: tuple = _bench("monitor", "V", "rail levels below the trip", "list")
    monitor_i: tuple = _bench("monitor", "A", "monitor supply current at each level", "list")
    v_trip: float = _bench("monitor", "V", "rising trip of the monitor")

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            shape = item.metadata["shape"]
            if shape == "list":
                value = _numbers(item.name, value)
            elif shape == "table":
                if not isinstance(value, (tuple, list)) or not value:
                    raise ModelError(f"parameter {item.name} must be a non-empty list of rows")
                value = tuple(_numbers(item.name, row) for row in value)
            else:
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ModelError(f"parameter {item.name} must be a number, not {value!r}")
                value = float(value)
                if item.name != "t_esro" and not math.isfinite(value):
                    raise ModelError(f"parameter {item.name} is not finite")
            object.__setattr__(self, item.name, value)
        for levels, values in (("pump_v", "pump_i"), ("monitor_v", "monitor_i")):
            if len(getattr(self, levels)) != len(getattr(self, values)):
                raise ModelError(f"{levels} and {values} differ in length")
        for table in ("starter_i", "ring_f", "packet_energy", "packet_offset"):
            rows = getattr(self, table)
            if len(rows) != len(self.starter_vin):
                raise ModelError(f"{table} has {len(rows)} rows for {len(self.starter_vin)} starter inputs")
            if any(len(row) != len(self.starter_v) for row in rows):
                raise ModelError(f"starter_v and a row of {table} differ in length")
        for levels in ("pump_v", "starter_v", "monitor_v"):
            if len(getattr(self, levels)) < 3:
                raise ModelError(f"{levels} needs at least three levels")
        for levels in ("pump_v", "starter_vin", "starter_v", "monitor_v"):
            if np.any(np.diff(getattr(self, levels)) <= 0):
                raise ModelError(f"{levels} must rise from level to level")
        if len(self.starter_vin) < 2 or self.starter_vin[0] <= 0:
            raise ModelError("starter_vin needs two or more positive inputs")
        for name in ("vin", "l_esro1", "l_esro2", "c_hold", "r_leak", "c_stage", "c2", "c_pump", "v_trip"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive")

    def to_json(self):
        return json.dumps({item.name: getattr(self, item.name) for item in fields(self)}, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            found = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"parameter file is not JSON ({error})") from None
        if not isinstance(found, dict):
            raise ModelError("parameter file must hold one object")
        names = {item.name for item in fields(cls)}
        missing, unknown = sorted(names - found.keys()), sorted(found.keys() - names)
        if missing:
            raise ModelError("parameter file lacks " + ", ".join(missing))
        if unknown:
            raise ModelError("parameter file has unknown " + ", ".join(unknown))
        found["t_esro"] = math.inf if found["t_esro"] is None else found["t_esro"]
        return cls(**found)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such parameter file")
        return cls.from_json(path.read_text())

    def save(self, path):
        text = self.to_json().replace("Infinity", "null")
        Path(path).write_text(text + "\n")


def _numbers(name, value):
    if not isinstance(value, (tuple, list)) or not value:
        raise ModelError(f"parameter {name} must be a non-empty list")
    try:
        value = tuple(float(entry) for entry in value)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} holds a value that is not a number") from None
    if not all(math.isfinite(entry) for entry in value):
        raise ModelError(f"parameter {name} holds a value that is not finite")
    return value


def sources():
    """Bench, unit and meaning of each parameter."""
    return {item.name: dict(item.metadata) for item in fields(Parameters)}


# ESRO and pump
# Equations 9, 12 and 14 of Sinha and Schneider, "Short startup, batteryless, self-starting thermal energy
# harvesting chip working in full clock cycle", Section 4. The pump's Thevenin form is only reported, because
# the built pump's output hardly follows vpump, so start-up uses the measured load line.

def esro_frequency(c2, l1, l2):
    """Equation 9: f0 = 1 / (2 pi sqrt(C2 L1 (K + 1))), K = L2 / L1."""
    k = l2 / l1
    return 1 / (2 * math.pi * math.sqrt(c2 * l1 * (k + 1)))


def thevenin_resistance(c, f0, load, slope=DIODE_SLOPE, stages=PUMP_STAGES):
    """Equation 12 with I_L >> I_S: R_T = N (1 / (C f0) + n U_T / (2 I_L))."""
    return stages * (1 / (c * f0) + slope * THERMAL_VOLTAGE / (2 * load))


def pump_gate_load(c, stages=PUMP_STAGES):
    """Equation 14: C_DE = (C / 2) (N / 2), the pump's share of C2."""
    return c / 2 * stages / 2


def stage_charge(c, stages=PUMP_STAGES):
    """Capacitance that the stages add at the output while vpump rises.

    Stage k rises by k/N of vpump, and the charge that lifts it passes every diode before it, so
    seen from the output the stages weigh C sum(k^2) / (N (N + 1)).
    """
    return c * sum(k * k for k in range(1, stages + 1)) / (stages * (stages + 1))


# blocks against vpump and the rail

def pump_current(p, vpump):
    """Measured load line, linear between levels and beyond the end levels."""
    return _line(p.pump_v, p.pump_i, vpump)


# starter between and beyond its measured inputs
# At a low input the switch's gate drive, which is vpump, limits the coil current. The starter deck
# therefore runs at 60 and 100 mV with each packet read at the vpump of its level, and vpump itself
# comes from the pump's line at the model's input.

def energy_at_input(inputs, energies, vin):
    """Packet energy E at input vin from the energies measured at one vpump level.

    Between two measured inputs a and b, E follows the power law through both,
    E = E_a (vin / v_a)^k with k = ln(E_b / E_a) / ln(v_b / v_a).
    Above the highest input the switch stays linear, so the coil current at the end of the on-time
    follows the input and E = E_top (vin / v_top)^2.
    Below the lowest input E = E_low (vin / v_low)^max(k, 2), with k from the two lowest inputs, so the
    packet falls at least as fast as measured and at least as fast as the input squared.
    A measured energy of 0 (the ring still at that input) gives 0.
    """
    inputs, energies = tuple(inputs), tuple(energies)
    if vin >= inputs[-1]:
        top = energies[-1]
        return top * (vin / inputs[-1]) ** 2 if top > 0 else 0.0
    a = max(0, int(np.searchsorted(inputs, vin, side="right")) - 1)
    low, high = energies[a], energies[a + 1]
    if low <= 0 or high <= 0:
        return 0.0
    k = math.log(high / low) / math.log(inputs[a + 1] / inputs[a])
    if vin < inputs[0]:
        k = max(k, 2.0)
    return low * (vin / inputs[a]) ** k


def offset_at_input(inputs, offsets, vin):
    """Packet offset Vx = Vd - vin, with the diode drop Vd = Vx + v_i measured at each input v_i.

    Vd is linear in the input between measured inputs and held at the nearest one outside them.
    """
    drops = [offset + v for offset, v in zip(offsets, inputs)]
    return float(np.interp(vin, inputs, drops)) - vin


def runs_at_input(inputs, frequencies, vin):
    """Whether the ring runs at vin: it must run at both measured inputs around vin, or at the nearest one."""
    if vin <= inputs[0]:
        return frequencies[0] > 0
    if vin >= inputs[-1]:
        return frequencies[-1] > 0
    a = int(np.searchsorted(inputs, vin, side="right")) - 1
    return frequencies[a] > 0 and (vin == inputs[a] or frequencies[a + 1] > 0)


@dataclass(frozen=True)
class Starter:
    """The starter at one input, level by level: supply current, ring frequency, E and Vx."""
    levels: tuple
    current: tuple
    frequency: tuple
    energy: tuple
    offset: tuple


def starter_at(p, vin=None):
    """The starter's figures at input vin (the model's own input by default).

    Supply current and ring frequency are linear in the input between measured inputs and held at the
    nearest one outside them. A level counts as running only where runs_at_input says so, and below the
    lowest level from which the ring runs at every higher level it is held still.
    """
    vin = p.vin if vin is None else vin
    # kept on the parameters, since the integration asks for it at every step
    cache = p.__dict__.setdefault("_starter", {})
    if vin not in cache:
        cache[vin] = _starter(p, vin)
    return cache[vin]


def _starter(p, vin):
    inputs = p.starter_vin
    current, frequency, energy, offset = [], [], [], []
    for column in range(len(p.starter_v)):
        def at(table):
            return [row[column] for row in table]
        current.append(float(np.interp(vin, inputs, at(p.starter_i))))
        running = runs_at_input(inputs, at(p.ring_f), vin)
        frequency.append(float(np.interp(vin, inputs, at(p.ring_f))) if running else 0.0)
        energy.append(energy_at_input(inputs, at(p.packet_energy), vin) if running else 0.0)
        offset.append(offset_at_input(inputs, at(p.packet_offset), vin) if running else 0.0)
    # only the run of levels from the top down counts, since a ring that stops again higher up is not steady
    for column in range(len(frequency) - 1, -1, -1):
        if frequency[column] <= 0 or energy[column] <= 0:
            for lower in range(column + 1):
                frequency[lower] = energy[lower] = offset[lower] = 0.0
            break
    return Starter(p.starter_v, tuple(current), tuple(frequency), tuple(energy), tuple(offset))


def starter_current(p, vpump):
    return _line(p.starter_v, starter_at(p).current, vpump)


def release(p):
    """Lowest starter level from which the ring runs at every level above, at the model's input."""
    running = [v for v, f in zip(p.starter_v, starter_at(p).frequency) if f > 0]
    if not running:
        return math.inf
    return running[0]


def _running(p, values, vpump):
    levels = [(v, value) for v, f, value in zip(p.starter_v, starter_at(p).frequency, values) if f > 0]
    if not levels or vpump < levels[0][0]:
        return 0.0
    return float(np.interp(vpump, [v for v, _ in levels], [value for _, value in levels]))


def ring_frequency(p, vpump):
    return _running(p, starter_at(p).frequency, vpump)


def packet_charge(p, vpump, rail):
    """Charge per packet Q = E / (rail + Vx).

    The coil lets its current I down across the rail plus the diode less the input, so
    Q = L I^2 / (2 (rail + Vd - vin)) = E / (rail + Vx), with E and Vx fitted to the
    charges measured at 400 and 760 mV and carried to the model's input by starter_at.
    """
    if ring_frequency(p, vpump) <= 0:
        return 0.0
    starter = starter_at(p)
    energy = _running(p, starter.energy, vpump)
    offset = _running(p, starter.offset, vpump)
    return energy / (rail + offset)


def packet_fit(rail_low, charge_low, rail_high, charge_high):
    """E and Vx of Q = E / (rail + Vx) through two measured charges."""
    if not (charge_low > charge_high > 0 and rail_high > rail_low):
        raise ModelError(f"packet charges {charge_low:.4g} C at {rail_low} V and {charge_high:.4g} C at {rail_high} V "
                         "do not fall with the rail")
    offset = (charge_high * rail_high - charge_low * rail_low) / (charge_low - charge_high)
    return charge_low * (rail_low + offset), offset


def monitor_current(p, rail):
    """Monitor current, linear from 0 at 0 V to the first level, then between levels."""
    return float(np.interp(rail, (0.0,) + p.monitor_v, (0.0,) + p.monitor_i, right=None))


def rail_current(p, vpump, rail):
    """Current into the hold capacitor: packets times the ring frequency, less the monitor and the leakage."""
    return packet_charge(p, vpump, rail) * ring_frequency(p, vpump) - monitor_current(p, rail) - rail / p.r_leak


def meeting_level(first, second, low, high):
    """Level in [low, high] where the current first(v) falls to second(v).

    Returns None if first is already short of second at low, and high if first still covers second there.
    """
    def surplus(v):
        return first(v) - second(v)

    if surplus(low) < 0:
        return None
    if surplus(high) >= 0:
        return high
    return brentq(surplus, low, high, xtol=1e-6)


def running_vpump(p):
    """vpump at which the pump's line at the model's input meets the running starter's draw, or None."""
    low = release(p)
    if not math.isfinite(low):
        return None
    high = max(p.pump_v[-1], p.starter_v[-1])
    return meeting_level(lambda v: pump_current(p, v), lambda v: starter_current(p, v), low, high)


# start-up

@dataclass
class StartUp:
    started: bool
    t_startup: float
    t_release: float
    vpump_release: float
    time: np.ndarray
    vpump: np.ndarray
    rail: np.ndarray
    reason: str = ""


def start_up(p, horizon=HORIZON):
    """Start-up from an input step, to the rising trip or to the horizon.

    The ESRO first builds up for t_esro. Then vpump charges c_pump with the pump's current less the
    starter's, and once the ring runs its packets charge the hold capacitor up to the trip.
    """
    if not math.isfinite(p.t_esro):
        return StartUp(False, math.inf, math.inf, math.nan, np.zeros(1), np.zeros(1), np.zeros(1),
                       "the ESRO does not oscillate")
    v_release = release(p)

    def slope(_, state):
        vpump, rail = state
        charge = (pump_current(p, vpump) - starter_current(p, vpump)) / p.c_pump
        return [charge, rail_current(p, vpump, rail) / p.c_hold]

    def tripped(_, state):
        return state[1] - p.v_trip
    tripped.terminal = True
    tripped.direction = 1

    run = solve_ivp(slope, (0.0, horizon), [0.0, 0.0], events=tripped, max_step=2e-6, rtol=1e-6, atol=1e-9)
    if run.status < 0:
        raise ModelError(f"integration failed: {run.message}")
    time = run.t + p.t_esro
    vpump, rail = run.y
    above = np.nonzero(vpump >= v_release)[0]
    t_release = float(time[above[0]]) if above.size else math.inf
    if run.t_events[0].size:
        return StartUp(True, float(run.t_events[0][0] + p.t_esro), t_release, v_release, time, vpump, rail)
    if not math.isfinite(v_release):
        reason = "the ring runs at no vpump level of the starter bench"
    elif not above.size:
        reason = f"vpump stays at {vpump[-1]:.3g} V, under the {v_release:.3g} V at which the ring runs"
    else:
        reason = f"the rail stays at {rail[-1]:.3g} V, under the {p.v_trip:.3g} V trip"
    return StartUp(False, math.inf, t_release, v_release, time, vpump, rail, reason)


def at_input(p, vin, frontend):
    """The model at another input, with the front end's figures from its own run at that input.

    The starter's figures follow from its measured inputs (starter_at), so only the front end is replaced.
    """
    needed = {item.name for item in fields(Parameters) if item.metadata["bench"] == "frontend"}
    missing, unknown = sorted(needed - frontend.keys()), sorted(frontend.keys() - needed)
    if missing or unknown:
        raise ModelError("front end at the new input " + (f"lacks {', '.join(missing)}" if missing else
                                                           f"has unknown {', '.join(unknown)}"))
    return replace(p, vin=vin, **frontend)


def _line(levels, values, v):
    levels, values = np.asarray(levels), np.asarray(values)
    if v <= levels[0]:
        a, b = 0, 1
    elif v >= levels[-1]:
        a, b = -2, -1
    else:
        return float(np.interp(v, levels, values))
    return float(values[a] + (values[b] - values[a]) * (v - levels[a]) / (levels[b] - levels[a]))


def slowest(rows):
    """The row with the longest start-up; a row that never starts (None) is the slowest."""
    if not rows:
        raise ModelError("no rows to compare")
    return max(rows, key=lambda row: math.inf if row["t_startup_ms"] is None else row["t_startup_ms"])
