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


def _bench(name, unit, what):
    return field(metadata={"bench": name, "unit": unit, "what": what})


@dataclass(frozen=True)
class Parameters:
    vin: float = _bench("board", "V", "generator open-circuit voltage at which the blocks ran")
    l_esro1: float = _bench("board", "H", "ESRO drain coil L1")
    l_esro2: float = _bench("board", "H", "ESRO coupling coil L2")
    c_hold: float = _bench("board", "F", "hold capacitor on the rail")
    r_leak: float = _bench("board", "ohm", "leakage of the hold capacitor")
    c_stage: float = _bench("netlist", "F", "pump stage capacitor, drawn area at the kit's typical density")
    c2: float = _bench("frontend", "F", "capacitance at each ESRO gate, pump included")
    f_esro: float = _bench("frontend", "Hz", "ESRO frequency, loaded by the pump")
    v_phi: float = _bench("frontend", "V", "phase swing, peak to peak")
    t_esro: float = _bench("frontend", "s", "input step to 90% of the phase swing, from the bench's 20 mV seed")
    pump_v: tuple = _bench("frontend", "V", "vpump levels of the load line")
    pump_i: tuple = _bench("frontend", "A", "pump output current at each level")
    c_pump: float = _bench("frontend", "F", "capacitance that vpump charges, output capacitor and stages")
    starter_v: tuple = _bench("starter", "V", "vpump levels of the starter")
    starter_i: tuple = _bench("starter", "A", "starter supply current at each level, held or running")
    ring_f: tuple = _bench("starter", "Hz", "ring frequency at each level, 0 where the hold keeps it still")
    packet_energy: tuple = _bench("starter", "J", "packet energy E at each level, from the charge at 400 and 760 mV")
    packet_offset: tuple = _bench("starter", "V", "packet offset Vx at each level, diode drop less the input")
    monitor_v: tuple = _bench("monitor", "V", "rail levels below the trip")
    monitor_i: tuple = _bench("monitor", "A", "monitor supply current at each level")
    v_trip: float = _bench("monitor", "V", "rising trip of the monitor")

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type is tuple:
                if not isinstance(value, (tuple, list)) or not value:
                    raise ModelError(f"parameter {item.name} must be a non-empty list")
                try:
                    value = tuple(float(entry) for entry in value)
                except (TypeError, ValueError):
                    raise ModelError(f"parameter {item.name} holds a value that is not a number") from None
                if not all(math.isfinite(entry) for entry in value):
                    raise ModelError(f"parameter {item.name} holds a value that is not finite")
            else:
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ModelError(f"parameter {item.name} must be a number, not {value!r}")
                value = float(value)
                if item.name != "t_esro" and not math.isfinite(value):
                    raise ModelError(f"parameter {item.name} is not finite")
            object.__setattr__(self, item.name, value)
        for levels, values in (("pump_v", "pump_i"), ("starter_v", "starter_i"), ("starter_v", "ring_f"),
                               ("starter_v", "packet_energy"), ("starter_v", "packet_offset"), ("monitor_v", "monitor_i")):
            if len(getattr(self, levels)) != len(getattr(self, values)):
                raise ModelError(f"{levels} and {values} differ in length")
        for levels in ("pump_v", "starter_v", "monitor_v"):
            if len(getattr(self, levels)) < 3:
                raise ModelError(f"{levels} needs at least three levels")
            if np.any(np.diff(getattr(self, levels)) <= 0):
                raise ModelError(f"{levels} must rise from level to level")
        for name in ("l_esro1", "l_esro2", "c_hold", "r_leak", "c_stage", "c2", "c_pump", "v_trip"):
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


def starter_current(p, vpump):
    return _line(p.starter_v, p.starter_i, vpump)


def release(p):
    """Lowest starter level at which the ring runs."""
    running = [v for v, f in zip(p.starter_v, p.ring_f) if f > 0]
    if not running:
        return math.inf
    return running[0]


def _running(p, values, vpump):
    levels = [(v, value) for v, f, value in zip(p.starter_v, p.ring_f, values) if f > 0]
    if not levels or vpump < levels[0][0]:
        return 0.0
    return float(np.interp(vpump, [v for v, _ in levels], [value for _, value in levels]))


def ring_frequency(p, vpump):
    return _running(p, p.ring_f, vpump)


def packet_charge(p, vpump, rail):
    """Charge per packet Q = E / (rail + Vx).

    The coil lets its current I down across the rail plus the diode less the input, so
    Q = L I^2 / (2 (rail + Vd - vin)) = E / (rail + Vx), with E and Vx fitted to the
    charges measured at 400 and 760 mV.
    """
    if ring_frequency(p, vpump) <= 0:
        return 0.0
    energy = _running(p, p.packet_energy, vpump)
    offset = _running(p, p.packet_offset, vpump)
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


def running_vpump(p):
    """vpump at which the pump feeds the running starter, or None if it cannot."""
    low = release(p)
    if not math.isfinite(low):
        return None
    high = max(p.pump_v[-1], p.starter_v[-1])

    def surplus(v):
        return pump_current(p, v) - starter_current(p, v)

    if surplus(low) < 0:
        return None
    if surplus(high) >= 0:
        return high
    return brentq(surplus, low, high, xtol=1e-6)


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


def scaled_to_input(p, vin, frontend):
    """Parameters at another input: the front end from its own run there, the packets scaled.

    The coil current grows with the input, so E goes as vin squared, and Vx = Vd - vin moves with it.
    """
    ratio = vin / p.vin
    return replace(p, vin=vin, **frontend,
                   packet_energy=tuple(energy * ratio * ratio for energy in p.packet_energy),
                   packet_offset=tuple(offset + p.vin - vin for offset in p.packet_offset))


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
