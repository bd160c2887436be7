"""Measurements on the waveforms that the benches write."""

import re
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


# waveform files

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: expected {len(names)} columns and at least two rows")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_raw(path):
    """Real vectors of an ngspice binary or ASCII raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    blob = path.read_bytes()
    names, points, count, at = [], None, None, 0
    while True:
        end = blob.find(b"\n", at)
        if end < 0:
            raise MeasureError(f"{path}: raw header has no data section")
        line = blob[at:end].decode(errors="replace")
        at = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise MeasureError(f"{path}: complex raw data is not a transient")
        if key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(count or 0):
                end = blob.find(b"\n", at)
                words = blob[at:end].decode().split()
                at = end + 1
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
    if not names or points is None or len(names) != count:
        raise MeasureError(f"{path}: raw header is incomplete")
    if key == "binary":
        if len(blob) - at < 8 * points * count:
            raise MeasureError(f"{path}: raw data is cut short")
        data = np.frombuffer(blob, dtype="<f8", count=points * count, offset=at).reshape(points, count)
    else:
        numbers = re.findall(rb"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?", blob[at:])
        values = [float(word) for word in numbers]
        # each point starts with its index
        if len(values) != points * (count + 1):
            raise MeasureError(f"{path}: raw data is cut short")
        data = np.array(values).reshape(points, count + 1)[:, 1:]
    return {name: data[:, column] for column, name in enumerate(names)}


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be one-dimensional and of equal length")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


# crossings

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _checked(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def value_at(t, v, when):
    t, v = _checked(t, v)
    if np.any((np.asarray(when) < t[0]) | (np.asarray(when) > t[-1])):
        raise MeasureError("asked for a value outside the run")
    return np.interp(when, t, v)


# ESRO swing

def swing(t, v, cycles=20, envelope=0.05):
    """Peak-to-peak of the last cycles, frequency, and the envelope's change across them.

    The last 2*cycles periods are split in halves; a change of the mean peak-to-peak between the
    halves larger than envelope (as a fraction) means the oscillation is still growing or dying.
    """
    t, v = _checked(t, v)
    tail = v[t >= t[-1] - 0.3 * (t[-1] - t[0])]
    middle = 0.5 * (tail.max() + tail.min())
    edges = crossings(t, v, middle, "rise")
    if edges.size < 2 * cycles + 1:
        raise MeasureError(f"only {max(edges.size - 1, 0)} cycles, {2 * cycles} needed")
    edges = edges[-(2 * cycles + 1):]
    heights = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= stop)
        heights.append(v[inside].max() - v[inside].min())
    heights = np.array(heights)
    early, late = heights[:cycles].mean(), heights[cycles:].mean()
    change = abs(late - early) / late if late > 0 else np.inf
    frequency = cycles / (edges[-1] - edges[cycles])
    return {"vpp": late, "frequency": frequency, "envelope_change": change, "steady": change <= envelope}


# rail monitor

STOP_FLOOR = 0.15


def stop_level(rail):
    """Level at which stop counts as asserted: half the rail, and never under an NMOS gate's dead zone."""
    return np.maximum(0.5 * rail, STOP_FLOOR)


def trips(t, rail, stop, lowest=0.5):
    """Times at which stop rises with the rail above lowest; a rise below it is the reference settling."""
    t, rail = _checked(t, rail)
    t, stop = _checked(t, stop)
    rises = crossings(t, stop - stop_level(rail), 0.0, "rise")
    return rises[np.interp(rises, t, rail) > lowest]


def trip_points(t, rail, stop):
    """Rail voltages at which stop rises (first) and then falls (first after that)."""
    t, rail = _checked(t, rail)
    t, stop = _checked(t, stop)
    relative = stop - stop_level(rail)
    rises = crossings(t, relative, 0.0, "rise")
    if rises.size == 0:
        raise MeasureError("stop never rose")
    falls = crossings(t, relative, 0.0, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("stop never fell after it rose")
    rise, fall = float(np.interp(rises[0], t, rail)), float(np.interp(falls[0], t, rail))
    return {"rise": rise, "fall": fall, "hysteresis": rise - fall, "t_rise": float(rises[0]), "t_fall": float(falls[0])}


def stop_low_below(t, rail, stop, trip):
    """Largest stop voltage seen while the rail is below trip, before the rail first reaches it."""
    t, rail = _checked(t, rail)
    t, stop = _checked(t, stop)
    reached = np.nonzero(rail >= trip)[0]
    end = t[reached[0]] if reached.size else t[-1]
    below = (rail < trip) & (t < end)
    return float(stop[below].max()) if below.any() else 0.0


# forced levels

def plateaus(t, v, tolerance=1e-3, shortest=20e-6):
    """(start, end, level) of every stretch of at least shortest over which v stays within tolerance of its first value."""
    t, v = _checked(t, v)
    found, start = [], 0
    for index in range(1, v.size + 1):
        if index == v.size or abs(v[index] - v[start]) > tolerance:
            if t[index - 1] - t[start] >= shortest:
                found.append((float(t[start]), float(t[index - 1]), float(np.median(v[start:index]))))
            start = index
    return found


# packets

def pulses(t, gate, level):
    """(start, stop) of every gate pulse above level; a pulse still high at the end is left out."""
    rises = crossings(t, gate, level, "rise")
    falls = crossings(t, gate, level, "fall")
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            found.append((float(rise), float(after[0])))
    return found


def packets(t, current, gate, level):
    """Charge and peak of current in each gate period, from one gate rise to the next."""
    t, current = _checked(t, current)
    edges = crossings(t, gate, level, "rise")
    if edges.size < 2:
        raise MeasureError("fewer than two gate pulses")
    found = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= stop)
        found.append({"start": float(start), "charge": float(trapezoid(current[inside], t[inside])),
                      "peak": float(current[inside].max())})
    return found


def ring_figures(t, gate, current, end, periods=10, fraction=0.5):
    """Mean gate on-time, ring frequency and mean current over the last whole periods before end.

    A period runs from one gate rise to the next, and the gate counts as high above fraction of
    its largest value before end.
    """
    t, gate = _checked(t, gate)
    t, current = _checked(t, current)
    before = t <= end
    if not before.any():
        raise MeasureError("the window ends before the run starts")
    level = fraction * float(gate[before].max())
    if level <= 0:
        raise MeasureError("the gate never rose")
    rises = crossings(t, gate, level, "rise")
    rises = rises[rises <= end]
    if rises.size < periods + 1:
        raise MeasureError(f"only {max(rises.size - 1, 0)} gate periods before the end, {periods} needed")
    rises = rises[-periods - 1:]
    falls = crossings(t, gate, level, "fall")
    widths = []
    for start, next_start in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < next_start)]
        if not inside.size:
            raise MeasureError(f"the gate pulse at {start * 1e6:.4g} us does not end within its period")
        widths.append(inside[0] - start)
    span = rises[-1] - rises[0]
    return {"on_time": float(np.mean(widths)), "frequency": periods / span,
            "current": average(t, current, rises[0], rises[-1]), "start": float(rises[0]), "end": float(rises[-1])}


def average(t, current, start, stop):
    """Mean of current from start to stop."""
    t, current = _checked(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("averaging window lies outside the run")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    return float(trapezoid(np.interp(grid, t, current), grid) / (stop - start))


def last_edge(t, gate, level, periods=3, slowest=None):
    """Time of the last gate edge, provided the run goes on for periods ring periods after it.

    The ring period is the median between rising edges; with a single pulse it is slowest, the longest
    period the ring may have, and with none the gate never pulsed.
    """
    edges = np.sort(crossings(t, gate, level, "both"))
    rises = crossings(t, gate, level, "rise")
    if rises.size >= 2:
        period = float(np.median(np.diff(rises)))
    elif rises.size == 1 and slowest:
        period = float(slowest)
    else:
        raise MeasureError("fewer than two gate pulses")
    if t[-1] - edges[-1] < periods * period:
        raise MeasureError(f"the run ends {(t[-1] - edges[-1]) * 1e6:.3g} us after the last gate edge, "
                           f"less than {periods} periods of {period * 1e6:.3g} us")
    return float(edges[-1]), period


def settled(t, v, window, fraction=0.02):
    """Whether the mean of v over the last window moved by less than fraction from the window before it."""
    t, v = _checked(t, v)
    if t[-1] - t[0] < 2 * window:
        raise MeasureError("the run is shorter than two settling windows")
    late = v[t >= t[-1] - window].mean()
    early = v[(t >= t[-1] - 2 * window) & (t < t[-1] - window)].mean()
    return abs(late - early) <= fraction * max(abs(late), 1e-9)


# device stress

STRESS_CLASSES = {
    "1v8": re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$"),
    "native": re.compile(r"sky130_fd_pr__nfet_03v3_nvt$"),
}


def _cards(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _nodes_and_model(words):
    """Nodes and subcircuit name of an x card (the first word with '=' ends the nodes)."""
    plain = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        plain.append(word.lower())
    if len(plain) < 2:
        raise MeasureError(f"x card with no nodes: {' '.join(words)}")
    return plain[:-1], plain[-1]


def devices(text, classes=STRESS_CLASSES):
    """(class, instance, [terminal nodes]) of every kit transistor in a netlist, flattened from its top level."""
    subcircuits, top, stack = {}, [], []
    for line in _cards(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            stack.append((words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], []))
        elif first == ".ends":
            if not stack:
                raise MeasureError(".ends with no .subckt")
            name, ports, body = stack.pop()
            subcircuits[name] = (ports, body)
        elif first.startswith("x"):
            (stack[-1][2] if stack else top).append(words)
        elif first == ".control":
            break
    if stack:
        raise MeasureError(f".subckt {stack[-1][0]} has no .ends")
    found = []

    def walk(cards, path, mapping):
        for words in cards:
            nodes, model = _nodes_and_model(words)
            nodes = [mapping.get(node, node if node == "0" or not path else f"{path}.{node}") for node in nodes]
            instance = f"{path}.{words[0].lower()}" if path else words[0].lower()
            kind = next((name for name, pattern in classes.items() if pattern.match(model)), None)
            if kind:
                found.append((kind, instance, nodes))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{instance} gives {len(nodes)} nodes to {model}, which has {len(ports)}")
                walk(body, instance, dict(zip(ports, nodes)))

    walk(top, "", {})
    return found


def stress(devices_found, waves):
    """Largest voltage between any two terminals of each class's devices, and the device that sees it."""
    worst = {}
    for kind, instance, nodes in devices_found:
        traces = []
        for node in nodes:
            if node in ("0", "gnd"):
                traces.append(0.0)
            elif f"v({node})" in waves:
                traces.append(waves[f"v({node})"])
            elif node in waves:
                traces.append(waves[node])
            else:
                raise MeasureError(f"no waveform for node {node} of {instance}")
        peak = 0.0
        for first in range(len(traces)):
            for second in range(first + 1, len(traces)):
                peak = max(peak, float(np.max(np.abs(np.asarray(traces[first]) - traces[second]))))
        if kind not in worst or peak > worst[kind][0]:
            worst[kind] = (peak, instance)
    return worst


# cold start

def stop_falls(t, rail, stop, after):
    """Times after a trip at which stop falls back under its asserted level."""
    t, rail = _checked(t, rail)
    t, stop = _checked(t, stop)
    falls = crossings(t, stop - stop_level(rail), 0.0, "fall")
    return falls[falls > after]


def transient_seconds(log):
    """Transient analysis time that ngspice's rusage printed into a run's log."""
    found = re.findall(r"(?im)^\s*transient analysis time\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise MeasureError("the log holds no transient analysis time")
    return float(found[-1])


# loop response

def moving_average(t, v, width, step=None):
    """v averaged over a centred window of width on a uniform grid; the ends, half a window each, are dropped."""
    t, v = _checked(t, v)
    step = step or width / 50
    if width <= 0 or step <= 0 or t[-1] - t[0] <= width:
        raise MeasureError("the averaging window must be positive and shorter than the run")
    grid = np.arange(t[0], t[-1], step)
    values = np.interp(grid, t, v)
    span = max(int(round(width / step)), 1)
    total = np.concatenate([[0.0], np.cumsum(values)])
    mean = (total[span:] - total[:-span]) / span
    return grid[:mean.size] + 0.5 * (span - 1) * step, mean


def step_response(t, v, start, stop, direction, band=0.1, settle=0.25):
    """Overshoot and ringing of v after a disturbance at start that pushes v in direction (+1 or -1).

    The settled level is the mean over the last settle fraction of the window. The deviation is v less
    that level, and the band is band times its largest magnitude after start. The overshoot is the largest
    deviation in the disturbance's direction, zero when v reaches its new level from the other side alone.
    An excursion is a stretch outside the band, and each change of side between excursions is one ring. A
    window whose last part leaves the band cannot say how it rings, and fails.
    """
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    t, v = _checked(t, v)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10 or t[0] > start or t[-1] < stop:
        raise MeasureError("the response window lies outside the run")
    t, v = t[inside], v[inside]
    tail = t >= stop - settle * (stop - start)
    level = float(v[tail].mean())
    deviation = v - level
    largest = float(np.abs(deviation).max())
    if largest == 0:
        raise MeasureError("the signal never moved, so its ringing cannot be told")
    limit = band * largest
    if np.abs(deviation[tail]).max() > limit:
        raise MeasureError(f"still {1e3 * np.abs(deviation[tail]).max():.3g} mV from its level at the end of the "
                           f"window, outside the {1e3 * limit:.3g} mV band, so the ringing is undecided")
    sides = np.where(deviation > limit, 1, np.where(deviation < -limit, -1, 0))
    excursions = []
    for side in sides[sides != 0]:
        if not excursions or side != excursions[-1]:
            excursions.append(int(side))
    return {"level": level, "deviation": largest, "overshoot": max(0.0, float((direction * deviation).max())),
            "rings": max(len(excursions) - 1, 0), "band": limit}
