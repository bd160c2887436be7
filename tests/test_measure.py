import struct

import numpy as np
import pytest

from piekick import measure
from piekick.measure import MeasureError


def sine(amplitude=0.35, frequency=500e3, cycles=60, offset=0.1, points=200, growth=0.0):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    envelope = amplitude * np.exp(growth * t * frequency)
    return t, offset + envelope * np.sin(2 * np.pi * frequency * t)


# crossings

def test_crossings_rise_and_fall_of_a_sine():
    t, v = sine(offset=0.0, cycles=3)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert rises == pytest.approx([0.0, 2e-6, 4e-6], abs=1e-9)
    assert falls == pytest.approx([1e-6, 3e-6, 5e-6], abs=1e-9)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx([0.25, 1.75])


@pytest.mark.parametrize("t, v", [([0, 1, 2], [0, 1]), ([0, 2, 1], [0, 1, 0]), ([0, 1], [0, np.nan])])
def test_crossings_refuse_garbled_input(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5)


def test_crossings_refuse_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# swing

def test_swing_of_a_steady_sine():
    t, v = sine(amplitude=0.35, frequency=480e3)
    result = measure.swing(t, v)
    assert result["vpp"] == pytest.approx(0.70, rel=0.01)
    assert result["frequency"] == pytest.approx(480e3, rel=0.005)
    assert result["steady"]


def test_swing_refuses_a_growing_envelope():
    t, v = sine(growth=0.01)
    result = measure.swing(t, v)
    assert not result["steady"]
    assert result["envelope_change"] > 0.05


def test_swing_needs_enough_cycles():
    t, v = sine(cycles=30)
    with pytest.raises(MeasureError):
        measure.swing(t, v, cycles=20)


# rail monitor

def monitor_ramp(rise=0.68, fall=0.58, top=0.9, bottom=0.4):
    t = np.linspace(0, 2e-3, 4001)
    rail = np.interp(t, [0, 1e-3, 2e-3], [0, top, bottom])
    stop = np.zeros_like(t)
    state = False
    for n, value in enumerate(rail):
        if not state and value >= rise:
            state = True
        elif state and value <= fall and t[n] > 1e-3:
            state = False
        stop[n] = value if state else 0.0
    return t, rail, stop


def test_trip_points_of_a_known_comparator():
    t, rail, stop = monitor_ramp(rise=0.68, fall=0.58)
    points = measure.trip_points(t, rail, stop)
    assert points["rise"] == pytest.approx(0.68, abs=2e-3)
    assert points["fall"] == pytest.approx(0.58, abs=2e-3)
    assert points["hysteresis"] == pytest.approx(0.10, abs=3e-3)


def test_trip_points_keep_rise_and_fall_apart():
    t, rail, stop = monitor_ramp(rise=0.62, fall=0.55)
    points = measure.trip_points(t, rail, stop)
    assert points["rise"] > points["fall"]
    assert points["hysteresis"] == pytest.approx(0.07, abs=3e-3)


def test_trip_points_fail_when_stop_never_rises():
    t, rail, _ = monitor_ramp()
    with pytest.raises(MeasureError):
        measure.trip_points(t, rail, np.zeros_like(t))


def test_trip_points_fail_when_stop_never_falls():
    t, rail, _ = monitor_ramp()
    with pytest.raises(MeasureError):
        measure.trip_points(t, rail, np.where(t > 0.5e-3, rail, 0.0))


def test_stop_low_below_trip_sees_a_glitch():
    t, rail, stop = monitor_ramp()
    glitch = stop.copy()
    glitch[(t > 0.2e-3) & (t < 0.21e-3)] = 0.15
    assert measure.stop_low_below(t, rail, stop, 0.67) == pytest.approx(0.0)
    assert measure.stop_low_below(t, rail, glitch, 0.67) == pytest.approx(0.15)


# packets

def gate_and_current(peaks, period=10e-6, width=4e-6):
    t = np.linspace(0, period * len(peaks), 2000 * len(peaks) + 1)
    gate = np.zeros_like(t)
    current = np.zeros_like(t)
    for n, peak in enumerate(peaks):
        start = n * period
        if peak:
            gate[(t >= start + 1e-6) & (t < start + 1e-6 + width)] = 1.0
        # triangle of 1 us base after the pulse: charge = peak * 0.5 us
        phase = t - (start + 1e-6 + width)
        inside = (phase >= 0) & (phase < 1e-6)
        current[inside] = peak * (1 - np.abs(phase[inside] - 0.5e-6) / 0.5e-6)
    return t, gate, current


def test_packets_charge_and_peak():
    t, gate, current = gate_and_current([1e-3, 1e-3, 1e-3, 1e-3])
    found = measure.packets(t, current, gate, 0.5)
    assert len(found) == 3
    for packet in found:
        assert packet["charge"] == pytest.approx(0.5e-9, rel=0.01)
        assert packet["peak"] == pytest.approx(1e-3, rel=0.01)


@pytest.mark.parametrize("peaks", [[1e-3, 2e-3, 1e-3], [2e-3, 1e-3, 1e-3]])
def test_packets_keep_each_peak_in_its_own_period(peaks):
    t, gate, current = gate_and_current(peaks + [1e-3])
    found = measure.packets(t, current, gate, 0.5)
    assert [packet["peak"] for packet in found] == pytest.approx(peaks, rel=0.01)
    assert max(packet["peak"] for packet in found) == pytest.approx(2e-3, rel=0.01)


def test_packets_need_two_pulses():
    t, gate, current = gate_and_current([1e-3])
    with pytest.raises(MeasureError):
        measure.packets(t, current, gate, 0.5)


def test_average_of_a_known_current():
    t = np.linspace(0, 1e-3, 1001)
    current = np.where(t < 0.5e-3, 2e-6, 4e-6)
    assert measure.average(t, current, 0.0, 0.5e-3) == pytest.approx(2e-6, rel=0.01)
    assert measure.average(t, current, 0.25e-3, 0.75e-3) == pytest.approx(3e-6, rel=0.01)
    with pytest.raises(MeasureError):
        measure.average(t, current, 0.5e-3, 2e-3)


def test_last_edge_after_the_ring_stops():
    t, gate, _ = gate_and_current([1, 1, 1, 0, 0, 0, 0, 0])
    edge, period = measure.last_edge(t, gate, 0.5)
    assert edge == pytest.approx(25e-6, abs=0.05e-6)
    assert period == pytest.approx(10e-6, rel=0.01)


def test_last_edge_refuses_a_run_that_ends_too_soon():
    t, gate, _ = gate_and_current([1, 1, 1, 0, 0])
    with pytest.raises(MeasureError):
        measure.last_edge(t, gate, 0.5, periods=3)


# device stress

NETLIST = """
* test netlist
.subckt pair a b c vss
xm1 a b c vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29
xm2 c b a vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 $ native
.ends
.subckt top in out vss
xp in mid out vss pair
r1 mid vss 1k
.ends
xchip n1 n2 0 top
.control
tran 1n 1u
.endc
"""


def test_devices_flatten_to_top_level_nodes():
    found = measure.devices(NETLIST)
    assert ("1v8", "xchip.xp.xm1", ["n1", "xchip.mid", "n2", "0"]) in found
    assert ("native", "xchip.xp.xm2", ["n2", "xchip.mid", "n1", "0"]) in found


@pytest.mark.parametrize("high, low", [(1.9, 0.3), (0.3, 1.9)])
def test_stress_picks_the_worst_pair_in_either_order(high, low):
    found = measure.devices(NETLIST)
    t = np.linspace(0, 1, 5)
    waves = {"v(n1)": np.full_like(t, high), "v(n2)": np.full_like(t, low), "v(xchip.mid)": np.full_like(t, -0.2)}
    worst = measure.stress(found, waves)
    assert worst["1v8"][0] == pytest.approx(max(high, low) + 0.2)
    assert worst["native"][0] == pytest.approx(max(high, low) + 0.2)


def test_stress_fails_on_a_missing_node():
    found = measure.devices(NETLIST)
    with pytest.raises(MeasureError):
        measure.stress(found, {"v(n1)": np.zeros(3)})


def test_devices_refuse_an_unclosed_subcircuit():
    with pytest.raises(MeasureError):
        measure.devices(".subckt pair a b\nxm1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1\n")


# waveform files

def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) i_rail\n 0 1 2\n 1e-6 3 4\n")
    waves = measure.read_table(path)
    assert waves["v(a)"] == pytest.approx([1, 3])
    assert waves["i_rail"] == pytest.approx([2, 4])


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 0 1 2\n 1 2 3\n"])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def raw_file(path, values, cut=0):
    names = ["time", "v(a)", "i(vlx)"]
    head = ("Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(values)}\nVariables:\n"
            + "".join(f"\t{n}\t{name}\tvoltage\n" for n, name in enumerate(names)) + "Binary:\n")
    body = b"".join(struct.pack("<3d", *row) for row in values)
    path.write_bytes(head.encode() + body[:len(body) - cut])


def test_read_raw(tmp_path):
    path = tmp_path / "run.raw"
    raw_file(path, [(0, 0.5, 1e-3), (1e-6, 0.7, 2e-3)])
    waves = measure.read_raw(path)
    assert waves["v(a)"] == pytest.approx([0.5, 0.7])
    assert waves["i(vlx)"] == pytest.approx([1e-3, 2e-3])


def test_read_raw_refuses_a_cut_file(tmp_path):
    path = tmp_path / "run.raw"
    raw_file(path, [(0, 0.5, 1e-3), (1e-6, 0.7, 2e-3)], cut=8)
    with pytest.raises(MeasureError):
        measure.read_raw(path)


def test_last_edge_of_a_single_pulse_uses_the_slowest_period():
    t, gate, _ = gate_and_current([1, 0, 0, 0, 0])
    with pytest.raises(MeasureError):
        measure.last_edge(t, gate, 0.5)
    edge, period = measure.last_edge(t, gate, 0.5, slowest=11e-6)
    assert edge == pytest.approx(5e-6, abs=0.05e-6)
    assert period == pytest.approx(11e-6)


def test_settled_tells_a_drift_from_a_ripple():
    t = np.linspace(0, 1e-3, 10001)
    ripple = 1.5 + 0.05 * np.sin(2 * np.pi * 20e3 * t)
    drift = 1.0 + 0.5 * t / 1e-3
    assert measure.settled(t, ripple, 100e-6)
    assert not measure.settled(t, drift, 100e-6)
    with pytest.raises(MeasureError):
        measure.settled(t, ripple, 0.6e-3)


def test_trip_points_ignore_a_stop_that_follows_a_rail_near_zero():
    t, rail, stop = monitor_ramp(rise=0.68, fall=0.58)
    early = stop.copy()
    early[rail < 0.1] = rail[rail < 0.1]
    points = measure.trip_points(t, rail, early)
    assert points["rise"] == pytest.approx(0.68, abs=2e-3)


def test_trips_skip_a_stop_that_rises_with_a_low_rail():
    t, rail, stop = monitor_ramp(rise=0.68, fall=0.58)
    early = stop.copy()
    early[(rail > 0.3) & (rail < 0.35) & (t < 1e-3)] = 0.4
    assert measure.trips(t, rail, early) == pytest.approx(measure.trips(t, rail, stop))
    assert np.interp(measure.trips(t, rail, stop)[0], t, rail) == pytest.approx(0.68, abs=2e-3)


# ring figures

def ring_waves(period=10e-6, width=4e-6, periods=20, current=0.3e-6):
    t = np.linspace(0, periods * period, periods * 2000 + 1)
    phase = np.mod(t, period)
    gate = np.where((phase > 1e-6) & (phase <= 1e-6 + width), 1.1, 0.0)
    supply = np.where(gate > 0, 2 * current, 0.5 * current)
    return t, gate, supply


def test_ring_figures_of_a_known_pulse_train():
    t, gate, supply = ring_waves(period=10e-6, width=4e-6)
    found = measure.ring_figures(t, gate, supply, end=190e-6)
    assert found["on_time"] == pytest.approx(4e-6, rel=0.01)
    assert found["frequency"] == pytest.approx(100e3, rel=0.01)
    assert found["current"] == pytest.approx(0.3e-6 * (2 * 0.4 + 0.5 * 0.6), rel=0.01)


def test_ring_figures_keep_width_and_gap_apart():
    t, gate, supply = ring_waves(period=10e-6, width=7e-6)
    found = measure.ring_figures(t, gate, supply, end=190e-6)
    assert found["on_time"] == pytest.approx(7e-6, rel=0.01)
    assert found["frequency"] == pytest.approx(100e3, rel=0.01)


def test_ring_figures_look_only_before_the_end():
    t, gate, supply = ring_waves(period=10e-6, width=4e-6)
    gate = np.where(t > 150e-6, 0.0, gate)
    found = measure.ring_figures(t, gate, supply, end=150e-6)
    assert found["end"] <= 150e-6
    with pytest.raises(MeasureError):
        measure.ring_figures(t, gate, supply, end=50e-6)


def test_ring_figures_refuse_a_dead_gate():
    t, gate, supply = ring_waves()
    with pytest.raises(MeasureError):
        measure.ring_figures(t, np.zeros_like(t), supply, end=t[-1])
    with pytest.raises(MeasureError):
        measure.ring_figures(t, gate[:-1], supply, end=t[-1])


def test_plateaus_of_a_staircase():
    t = np.arange(0, 300e-6, 50e-9)
    v = np.where(t < 100e-6, 0.5, np.where(t < 101e-6, 0.5 + 0.1 * (t - 100e-6) / 1e-6, 0.6))
    v = np.where(t < 10e-6, 0.5 * t / 10e-6, v)
    found = measure.plateaus(t, v)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(10e-6, abs=0.1e-6)
    assert found[0][1] == pytest.approx(100e-6, abs=0.1e-6)
    assert found[0][2] == pytest.approx(0.5)
    assert found[1][0] == pytest.approx(101e-6, abs=0.1e-6)
    assert found[1][2] == pytest.approx(0.6)


def test_plateaus_skips_short_stretches():
    t = np.arange(0, 100e-6, 50e-9)
    v = np.floor(t / 10e-6) * 0.05
    assert measure.plateaus(t, v, shortest=20e-6) == []
    assert len(measure.plateaus(t, v, shortest=5e-6)) == 10


def test_plateaus_refuses_a_garbled_signal():
    with pytest.raises(MeasureError):
        measure.plateaus([0, 1e-6], [0.5, float("nan")])
# cold start

def test_stop_falls_only_after_the_trip():
    t = np.linspace(0, 100e-6, 1001)
    rail = np.full_like(t, 0.7)
    stop = np.where((t > 20e-6) & (t < 30e-6), 0.7, 0.0) + np.where(t > 60e-6, 0.7, 0.0)
    assert measure.stop_falls(t, rail, stop, 25e-6) == pytest.approx([30e-6], abs=0.2e-6)
    assert measure.stop_falls(t, rail, stop, 61e-6).size == 0


def test_transient_seconds_read_from_the_log():
    log = "No. of Data Rows : 12\n\nTransient analysis time = 412.5\n\nTransient analysis time = 431.25\n"
    assert measure.transient_seconds(log) == pytest.approx(431.25)
    with pytest.raises(MeasureError):
        measure.transient_seconds("Total elapsed time (seconds) = 3\n")


# loop response

def test_moving_average_removes_a_ripple_of_its_own_period():
    t = np.linspace(0, 100e-6, 20001)
    v = 1.5 + 0.03 * np.sin(2 * np.pi * 500e3 * t) + 0.1 * (t > 50e-6)
    grid, mean = measure.moving_average(t, v, 2e-6)
    assert np.abs(mean[grid < 45e-6] - 1.5).max() < 1e-3
    assert np.abs(mean[grid > 55e-6] - 1.6).max() < 1e-3
    assert measure.crossings(grid, mean, 1.55, "rise") == pytest.approx([50e-6], abs=0.1e-6)


def test_moving_average_refuses_a_window_longer_than_the_run():
    with pytest.raises(MeasureError):
        measure.moving_average([0, 1e-6], [0, 1], 2e-6)


def ringing(decay, sign=1.0, shift=-0.02, start=100e-6, period=10e-6):
    """A level that moves by shift at start, with a damped cosine of peak |shift| about its new level."""
    t = np.linspace(0, 400e-6, 40001)
    after = np.clip(t - start, 0, None)
    v = 1.7 + shift * (t >= start) + sign * abs(shift) * np.exp(-after / decay) * np.cos(2 * np.pi * after / period) * (t >= start)
    return t, v


@pytest.mark.parametrize("decay, rings", [(1e-9, 0), (7.2e-6, 3), (14.4e-6, 6)])
def test_step_response_counts_rings(decay, rings):
    # each half period scales a peak by exp(-5 us / decay): 0.5 at 7.2 us, so 1, 0.5, 0.25, 0.125 leave a 10% band
    t, v = ringing(decay)
    result = measure.step_response(t, v, 100e-6, 400e-6, -1)
    assert result["level"] == pytest.approx(1.68, abs=1e-4)
    assert result["rings"] == rings


@pytest.mark.parametrize("sign, overshoot", [(-1.0, 0.02), (1.0, 0.01)])
def test_step_response_overshoot_in_the_disturbance_direction(sign, overshoot):
    # sign -1: the load takes the level 20 mV past its new value; sign +1: it comes from above and swings 10 mV past
    t, v = ringing(7.2e-6, sign=sign)
    assert measure.step_response(t, v, 100e-6, 400e-6, -1)["overshoot"] == pytest.approx(overshoot, abs=0.5e-3)
    assert measure.step_response(t, 3.4 - v, 100e-6, 400e-6, 1)["overshoot"] == pytest.approx(overshoot, abs=0.5e-3)


def test_step_response_of_a_monotone_recovery_has_no_overshoot():
    t, v = ringing(1e-9, shift=0.02)
    v = np.where(t >= 100e-6, 1.72 - 0.02 * np.exp(-np.clip(t - 100e-6, 0, None) / 3e-6), v)
    result = measure.step_response(t, v, 100e-6, 400e-6, 1)
    assert result["overshoot"] == pytest.approx(0.0, abs=1e-6)
    assert result["rings"] == 0
    assert result["deviation"] == pytest.approx(0.02, rel=0.01)


def test_step_response_refuses_a_ring_that_lasts():
    t, v = ringing(1.0)
    with pytest.raises(MeasureError, match="undecided"):
        measure.step_response(t, v, 100e-6, 400e-6, -1)


def test_step_response_refuses_a_still_signal_and_a_bad_window():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError):
        measure.step_response(t, np.ones_like(t), 0.1e-3, 0.9e-3, 1)
    with pytest.raises(MeasureError):
        measure.step_response(t, t, 0.5e-3, 2e-3, 1)
    with pytest.raises(MeasureError):
        measure.step_response(t, t, 0.1e-3, 0.9e-3, 0)
