import json
import math
from dataclasses import replace

import pytest

from piekick import model
from piekick.model import ModelError, Parameters


def flat(**changes):
    """A chain with flat currents, so each step has a closed-form time."""
    values = dict(vin=0.1, l_esro1=470e-6, l_esro2=2.2e-3, c_hold=1e-9, r_leak=1e30, c_stage=4e-12, c2=25e-12,
                  f_esro=500e3, v_phi=0.7, t_esro=10e-6,
                  pump_v=(0.0, 1.0, 2.0), pump_i=(1e-6, 1e-6, 1e-6), c_pump=10e-12,
                  starter_v=(0.2, 0.5, 1.5), starter_i=(0.5e-6, 0.5e-6, 0.5e-6), ring_f=(0.0, 100e3, 100e3),
                  packet_energy=(0.0, 100e-12, 100e-12), packet_offset=(0.0, 0.4, 0.4),
                  monitor_v=(0.2, 0.4, 0.6), monitor_i=(0.0, 0.0, 0.0), v_trip=0.68)
    values.update(changes)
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


def test_scaled_to_input():
    p = flat(packet_energy=(0.0, 100e-12, 200e-12), packet_offset=(0.0, 0.4, 0.5))
    scaled = model.scaled_to_input(p, 0.2, {"v_phi": 0.9})
    assert scaled.packet_energy == pytest.approx((0.0, 400e-12, 800e-12))
    assert scaled.packet_offset == pytest.approx((-0.1, 0.3, 0.4))
    assert scaled.v_phi == 0.9 and scaled.vin == 0.2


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


def test_every_parameter_names_its_bench():
    benches = {"board", "netlist", "frontend", "starter", "monitor"}
    assert all(entry["bench"] in benches for entry in model.sources().values())
