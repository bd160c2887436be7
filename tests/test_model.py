import json
import math
from dataclasses import replace

import pytest

from piekick import model
from piekick.model import ModelError, Parameters


STARTER_TABLES = ("starter_i", "ring_f", "packet_energy", "packet_offset")


def flat(**changes):
    """A chain with flat currents, so each step has a closed-form time.

    Starter figures given as one row are those at 100 mV, and the 60 mV row is made from them with E as
    the input squared and the same diode drop.
    """
    values = dict(vin=0.1, l_esro1=470e-6, l_esro2=2.2e-3, c_hold=1e-9, r_leak=1e30, c_stage=4e-12, c2=25e-12,
                  f_esro=500e3, v_phi=0.7, t_esro=10e-6,
                  pump_v=(0.0, 1.0, 2.0), pump_i=(1e-6, 1e-6, 1e-6), c_pump=10e-12, starter_vin=(0.06, 0.1),
                  starter_v=(0.2, 0.5, 1.5), starter_i=(0.5e-6, 0.5e-6, 0.5e-6), ring_f=(0.0, 100e3, 100e3),
                  packet_energy=(0.0, 100e-12, 100e-12), packet_offset=(0.0, 0.4, 0.4),
                  monitor_v=(0.2, 0.4, 0.6), monitor_i=(0.0, 0.0, 0.0), v_trip=0.68)
    values.update(changes)
    for name in STARTER_TABLES:
        row = values[name]
        if not isinstance(row[0], (tuple, list)):
            if name == "packet_energy":
                values[name] = tuple(tuple(e * (v / 0.1) ** 2 for e in row) for v in values["starter_vin"])
            elif name == "packet_offset":
                values[name] = tuple(tuple(x + 0.1 - v if x else 0.0 for x in row) for v in values["starter_vin"])
            else:
                values[name] = tuple(tuple(row) for _ in values["starter_vin"])
    return Parameters(**values)


# equations of the reference

def test_esro_frequency_of_equation_9():
    # K = 4.68, so f0 = 1 / (2 pi sqrt(25 pF x 470 uH x 5.68)) = 616 kHz
    assert model.esro_frequency(25e-12, 470e-6, 2.2e-3) == pytest.approx(616.0e3, rel=2e-3)


def test_thevenin_resistance_of_equation_12():
    # 12 x (1 / (4 pF x 500 kHz) + 1.5 x 25.85 mV / (2 x 0.3 uA)) = 6.0 + 0.776 Mohm
    assert model.thevenin_resistance(4e-12, 500e3, 0.3e-6) == pytest.approx(6.776e6, rel=1e-3)


def test_pump_gate_load_of_equation_14():
    assert model.pump_gate_load(4e-12) == pytest.approx(12e-12)


def test_stage_charge():
    assert model.stage_charge(2e-12, stages=1) == pytest.approx(1e-12)
    assert model.stage_charge(4e-12) == pytest.approx(4e-12 * 650 / 156)


# blocks

def test_packet_fit_recovers_energy_and_offset():
    energy, offset = 186e-12, 0.395
    low, high = energy / (0.4 + offset), energy / (0.76 + offset)
    assert model.packet_fit(0.4, low, 0.76, high) == pytest.approx((energy, offset), rel=1e-9)


def test_packet_fit_refuses_charge_that_rises_with_the_rail():
    with pytest.raises(ModelError):
        model.packet_fit(0.4, 0.16e-9, 0.76, 0.23e-9)
    with pytest.raises(ModelError):
        model.packet_fit(0.4, 0.23e-9, 0.76, -0.1e-9)


def test_packet_charge_and_rail_current():
    p = flat(monitor_i=(10e-9, 20e-9, 30e-9), r_leak=1e9)
    assert model.packet_charge(p, 1.0, 0.6) == pytest.approx(100e-12)
    # 100 pC x 100 kHz less 30 nA of monitor and 0.6 nA of leakage
    assert model.rail_current(p, 1.0, 0.6) == pytest.approx(10e-6 - 30e-9 - 0.6e-9)
    assert model.rail_current(p, 0.3, 0.6) == pytest.approx(-30.6e-9)


def test_release_is_the_lowest_running_level():
    assert model.release(flat()) == 0.5
    assert model.release(flat(ring_f=(0.0, 0.0, 100e3))) == 1.5
    assert model.release(flat(ring_f=(0.0, 0.0, 0.0))) == math.inf


def test_load_line_extends_beyond_its_end_levels():
    p = flat(pump_v=(0.5, 1.0, 1.5), pump_i=(0.4e-6, 0.3e-6, 0.1e-6))
    assert model.pump_current(p, 0.0) == pytest.approx(0.5e-6)
    assert model.pump_current(p, 1.25) == pytest.approx(0.2e-6)
    assert model.pump_current(p, 2.0) == pytest.approx(-0.1e-6)


def test_running_vpump_where_pump_meets_starter():
    p = flat(pump_v=(0.0, 1.0, 2.0), pump_i=(1e-6, 0.5e-6, 0.0))
    # pump 1 uA - 0.5 uA/V x v against 0.5 uA
    assert model.running_vpump(p) == pytest.approx(1.0, abs=1e-5)
    assert model.running_vpump(flat(pump_i=(0.4e-6, 0.4e-6, 0.4e-6))) is None


# start-up

def test_vpump_charges_its_capacitor_against_the_starter():
    # 1 uA less 0.5 uA into 10 pF: 0.5 V in 10 us, after the ESRO's 10 us
    result = model.start_up(flat())
    assert result.started
    assert result.t_release == pytest.approx(20e-6, rel=0.02)


def test_rail_charges_to_the_trip_from_a_known_packet():
    # dv/dt = f E / (C (v + Vx)), so t = C ((Vt + Vx)^2 - Vx^2) / (2 f E) = 38.4 us with 0.68 V and 0.4 V
    p = flat(pump_i=(1e-3, 1e-3, 1e-3), c_pump=1e-12, starter_v=(0.01, 0.02, 1.5))
    result = model.start_up(p)
    expected = 1e-9 * ((0.68 + 0.4) ** 2 - 0.4 ** 2) / (2 * 100e3 * 100e-12)
    assert result.t_startup == pytest.approx(10e-6 + expected, rel=0.01)


def test_no_start_when_the_pump_cannot_beat_the_starter():
    result = model.start_up(flat(pump_i=(0.4e-6, 0.4e-6, 0.4e-6)), horizon=1e-3)
    assert not result.started
    assert "vpump" in result.reason


def test_no_start_when_the_esro_is_still():
    result = model.start_up(flat(t_esro=math.inf))
    assert not result.started and "ESRO" in result.reason


# the starter between and beyond its measured inputs

def test_energy_between_inputs_follows_the_measured_power_law():
    # 20 pJ at 60 mV and 100 pJ at 100 mV: k = ln 5 / ln(5/3) = 3.151, so 20 pJ (4/3)^k = 49.51 pJ at 80 mV
    inputs = (0.06, 0.1)
    assert model.energy_at_input(inputs, (20e-12, 100e-12), 0.08) == pytest.approx(49.51e-12, rel=1e-3)
    assert model.energy_at_input(inputs, (20e-12, 100e-12), 0.06) == pytest.approx(20e-12)
    assert model.energy_at_input(inputs, (20e-12, 100e-12), 0.1) == pytest.approx(100e-12)
    # a shallower measured law, k = ln 2 / ln(5/3) = 1.357
    assert model.energy_at_input(inputs, (50e-12, 100e-12), 0.08) == pytest.approx(73.87e-12, rel=1e-3)


def test_energy_above_the_inputs_goes_as_the_input_squared():
    assert model.energy_at_input((0.06, 0.1), (20e-12, 100e-12), 0.2) == pytest.approx(400e-12)
    assert model.energy_at_input((0.06, 0.1), (20e-12, 0.0), 0.2) == 0.0


def test_energy_below_the_inputs_falls_at_least_as_the_input_squared():
    # measured k = 3.151 is kept: 20 pJ (5/6)^3.151 = 11.26 pJ at 50 mV
    assert model.energy_at_input((0.06, 0.1), (20e-12, 100e-12), 0.05) == pytest.approx(11.26e-12, rel=1e-3)
    # measured k = 1.357 gives way to 2: 50 pJ (5/6)^2 = 34.72 pJ
    assert model.energy_at_input((0.06, 0.1), (50e-12, 100e-12), 0.05) == pytest.approx(34.72e-12, rel=1e-3)


def test_energy_where_the_ring_is_still_at_one_input():
    assert model.energy_at_input((0.06, 0.1), (0.0, 100e-12), 0.08) == 0.0
    assert model.energy_at_input((0.06, 0.1), (20e-12, 0.0), 0.08) == 0.0
    assert model.energy_at_input((0.06, 0.1), (0.0, 100e-12), 0.05) == 0.0


def test_offset_keeps_the_diode_drop_of_the_nearest_inputs():
    # diode drop 0.51 V at 60 mV and 0.53 V at 100 mV
    inputs, offsets = (0.06, 0.1), (0.45, 0.43)
    assert model.offset_at_input(inputs, offsets, 0.08) == pytest.approx(0.44)
    assert model.offset_at_input(inputs, offsets, 0.2) == pytest.approx(0.33)
    assert model.offset_at_input(inputs, offsets, 0.05) == pytest.approx(0.46)


def test_ring_runs_only_where_both_inputs_around_it_ran():
    inputs = (0.06, 0.1)
    assert not model.runs_at_input(inputs, (0.0, 100e3), 0.08)
    assert not model.runs_at_input(inputs, (100e3, 0.0), 0.08)
    assert model.runs_at_input(inputs, (0.0, 100e3), 0.1)
    assert model.runs_at_input(inputs, (0.0, 100e3), 0.2)
    assert not model.runs_at_input(inputs, (0.0, 100e3), 0.05)
    assert model.runs_at_input(inputs, (100e3, 0.0), 0.06)


def test_starter_at_an_input_between_the_measured_ones():
    p = flat(vin=0.08, starter_i=((0.2e-6, 0.3e-6, 0.4e-6), (0.4e-6, 0.5e-6, 0.6e-6)),
             ring_f=((0.0, 60e3, 80e3), (0.0, 100e3, 120e3)),
             packet_energy=((0.0, 20e-12, 50e-12), (0.0, 100e-12, 100e-12)))
    starter = model.starter_at(p)
    assert starter.current == pytest.approx((0.3e-6, 0.4e-6, 0.5e-6))
    assert starter.frequency == pytest.approx((0.0, 80e3, 100e3))
    assert starter.energy == pytest.approx((0.0, 49.51e-12, 73.87e-12), rel=1e-3)
    assert model.ring_frequency(p, 1.0) == pytest.approx(90e3)


def test_packets_at_60_mV_are_those_measured_there():
    p = flat(vin=0.06, packet_energy=((0.0, 30e-12, 30e-12), (0.0, 100e-12, 100e-12)),
             packet_offset=((0.0, 0.45, 0.45), (0.0, 0.41, 0.41)))
    assert model.packet_charge(p, 1.0, 0.6) == pytest.approx(30e-12 / 1.05)
    assert model.packet_charge(replace(p, vin=0.1), 1.0, 0.6) == pytest.approx(100e-12 / 1.01)


def test_release_needs_the_ring_at_every_level_above():
    assert model.release(flat(ring_f=(100e3, 0.0, 100e3))) == 1.5
    assert model.release(flat(ring_f=(100e3, 100e3, 0.0))) == math.inf
    # ring still at 60 mV at the middle level
    p = flat(vin=0.06, ring_f=((0.0, 0.0, 100e3), (0.0, 100e3, 100e3)))
    assert model.release(p) == 1.5
    assert model.release(replace(p, vin=0.1)) == 0.5


def test_no_start_at_60_mV_where_the_ring_is_still_there():
    still = ((0.0, 0.0, 0.0), (0.0, 100e3, 100e3))
    p = flat(vin=0.06, ring_f=still, packet_energy=((0.0, 0.0, 0.0), (0.0, 100e-12, 100e-12)))
    result = model.start_up(p, horizon=1e-3)
    assert not result.started and "no vpump level" in result.reason
    assert model.start_up(replace(p, vin=0.1), horizon=1e-3).started


def test_running_level_where_two_lines_meet():
    # pump 1.1 uA - 0.5 uA/V v; starter 0.2 + 0.3 v at 60 mV and 0.4 + 0.3 v at 100 mV, so 0.3 + 0.3 v at 80 mV
    levels = (0.2, 0.5, 1.5)
    p = flat(vin=0.08, pump_v=(0.0, 1.0, 2.0), pump_i=(1.1e-6, 0.6e-6, 0.1e-6),
             starter_i=(tuple(0.2e-6 + 0.3e-6 * v for v in levels), tuple(0.4e-6 + 0.3e-6 * v for v in levels)))
    assert model.running_vpump(p) == pytest.approx(1.0, abs=1e-5)
    assert model.running_vpump(replace(p, vin=0.06)) == pytest.approx(1.125, abs=1e-5)
    assert model.meeting_level(lambda v: 1.0 - v, lambda v: v, 0.0, 1.0) == pytest.approx(0.5, abs=1e-5)
    assert model.meeting_level(lambda v: 0.1, lambda v: 0.2, 0.0, 1.0) is None
    assert model.meeting_level(lambda v: 0.3, lambda v: 0.2, 0.0, 1.0) == 1.0


def test_at_input_replaces_the_front_end():
    p = flat()
    front = {"c2": 30e-12, "f_esro": 520e3, "v_phi": 0.6, "t_esro": 30e-6, "pump_v": (0.4, 0.7, 1.0),
             "pump_i": (70e-9, 72e-9, 48e-9), "c_pump": 40e-12}
    moved = model.at_input(p, 0.06, front)
    assert moved.vin == 0.06 and moved.pump_i == pytest.approx(front["pump_i"]) and moved.c2 == 30e-12
    assert moved.packet_energy == p.packet_energy
    with pytest.raises(ModelError, match="lacks c_pump"):
        model.at_input(p, 0.06, {key: value for key, value in front.items() if key != "c_pump"})
    with pytest.raises(ModelError, match="unknown v_trip"):
        model.at_input(p, 0.06, {**front, "v_trip": 0.7})


def test_slowest_picks_the_longest_start_either_order():
    fast, slow = {"t_startup_ms": 0.2}, {"t_startup_ms": 0.9}
    assert model.slowest([fast, slow]) is slow
    assert model.slowest([slow, fast]) is slow
    never = {"t_startup_ms": None}
    assert model.slowest([slow, never]) is never
    assert model.slowest([never, fast]) is never


# parameter file

def test_parameter_file_round_trip(tmp_path):
    p = flat(t_esro=math.inf)
    p.save(tmp_path / "p.json")
    assert model.Parameters.load(tmp_path / "p.json") == p


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        model.Parameters.load(tmp_path / "none.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"vin": 0.1, "c_hold": ')
    with pytest.raises(ModelError, match="not JSON"):
        model.Parameters.load(path)


def test_parameter_file_lacking_a_value():
    text = json.loads(flat().to_json())
    del text["c_pump"]
    with pytest.raises(ModelError, match="lacks c_pump"):
        Parameters.from_json(json.dumps(text))


def test_parameter_that_is_not_a_number():
    text = json.loads(flat().to_json())
    text["pump_i"] = [1e-6, "lots", 1e-6]
    with pytest.raises(ModelError, match="pump_i"):
        Parameters.from_json(json.dumps(text))
    with pytest.raises(ModelError, match="c_hold"):
        replace(flat(), c_hold=-1e-9)
    with pytest.raises(ModelError, match="rise"):
        flat(pump_v=(1.0, 0.5, 2.0))


def test_starter_tables_that_do_not_fit():
    with pytest.raises(ModelError, match="rows"):
        flat(ring_f=((0.0, 100e3, 100e3),))
    with pytest.raises(ModelError, match="differ in length"):
        flat(ring_f=((0.0, 100e3), (0.0, 100e3, 100e3)))
    with pytest.raises(ModelError, match="two or more"):
        flat(starter_vin=(0.1,))
    with pytest.raises(ModelError, match="starter_vin must rise"):
        flat(starter_vin=(0.1, 0.06))
    with pytest.raises(ModelError, match="not a number"):
        flat(packet_energy=((0.0, "much", 1e-12), (0.0, 1e-12, 1e-12)))
    text = json.loads(flat().to_json())
    del text["starter_vin"]
    with pytest.raises(ModelError, match="lacks starter_vin"):
        Parameters.from_json(json.dumps(text))


def test_every_parameter_names_its_bench():
    benches = {"board", "netlist", "frontend", "starter", "monitor"}
    assert all(entry["bench"] in benches for entry in model.sources().values())
